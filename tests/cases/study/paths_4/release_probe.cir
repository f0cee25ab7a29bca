step and release of the step bench at ss, 125 C, VIN 1.5 V, without load capacitance
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
.temp 125
.param vdd=1.5
.include ldo.spice
Vin VIN 0 pwl(0 0 1u {vdd})
Vref VREF 0 1.2
xdut VIN VOUT VOUT VREF 0 ldo
* 0.1 mA, 10 mA from 31 us, none from 40 us, with 100 ns ramps
Bload VOUT 0 I = (100u + 9.9m*min(max((time - 31u)/100n, 0), 1) - 10m*min(max((time - 40u)/100n, 0), 1))*min(1, max(0, V(VOUT)/0.6))
.control
set num_threads=1
tran 0.5n 46u 0 uic
meas tran before find v(vout) at=30.99u
meas tran lowest min v(vout) from=31u to=34u
meas tran heavy_level find v(vout) at=39.99u
meas tran highest max v(vout) from=40u to=46u
wrdata release_probe.txt v(vout) v(xdut.gate) v(xdut.xamplifier.bx) v(xdut.xamplifier.ux) v(xdut.xamplifier.sp) v(xdut.xamplifier.du) v(xdut.xamplifier.pout)
.endc
.end
