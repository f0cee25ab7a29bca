load train from no load as in the step bench, ss, 125 C, VIN 1.5 V
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
.temp 125
.param vdd=1.5 period=1u cload=1f
.func trapezoid(t, p) {max(0, min(1, min(t/100n, (p/2 + 100n - t)/100n)))}
.include ldo.spice
Vin VIN 0 pwl(0 0 1u {vdd})
Vref VREF 0 1.2
xdut VIN VOUT VOUT VREF 0 ldo
Cload VOUT 0 {cload}
Bload VOUT 0 I = (10m*u(time - 31u)*u(31u + 10*period - time)*trapezoid(time - 31u - period*floor((time - 31u)/period), period))*min(1, max(0, V(VOUT)/0.6))
.control
set num_threads=1
tran 1n 41.2u uic
wrdata train_probe.txt v(vout) v(xdut.gate) v(xdut.release)
meas tran level find v(vout) at=30.99u
meas tran train_high max v(vout) from=31u to=41u
meas tran train_low min v(vout) from=31u to=41u
let deviation = 1000*max(train_high - level, level - train_low)
echo train_mv = $&deviation
.endc
.end
