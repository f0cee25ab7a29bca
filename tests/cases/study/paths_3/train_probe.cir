train from no load at 2 MHz without load capacitance, ff, 125 C, VIN 1.95 V
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ff
.temp 125
.param vdd=1.95 low=0 period=500n
.func trapezoid(t, p) {max(0, min(1, min(t/100n, (p/2 + 100n - t)/100n)))}
.include ldo.spice
Vin VIN 0 pwl(0 0 1u {vdd})
Vref VREF 0 1.2
xdut VIN VOUT VOUT VREF 0 ldo
* ten periods between the low current and 10 mA from 31 us, as in the step bench
Bload VOUT 0 I = (low + (10m - low)*u(time - 31u)*u(31u + 10*period - time)*trapezoid(time - 31u - period*floor((time - 31u)/period), period))*min(1, max(0, V(VOUT)/0.6))
.control
set num_threads=1
tran 0.5n 36.2u 0 uic
meas tran level find v(vout) at=30.99u
meas tran train_high max v(vout) from=31u to=36u
meas tran train_low min v(vout) from=31u to=36u
wrdata train_probe.txt v(vout) v(xdut.gate) v(xdut.xamplifier.bx) v(xdut.xamplifier.ux) v(xdut.xamplifier.aout) v(xdut.xamplifier.pout) v(xdut.xamplifier.sp) v(xdut.xamplifier.sb)
.endc
.end
