step and release of the step bench at ff, 125 C, VIN 1.95 V, 100 pF
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ff
.temp 125
.param vdd=1.95
.include ldo.spice
Vin VIN 0 pwl(0 0 1u {vdd})
Vref VREF 0 1.2
xdut VIN VOUT VOUT VREF 0 ldo
* 0.1 mA, 10 mA from 31 us, none from 40 us, with 100 ns ramps
Bload VOUT 0 I = (100u + 9.9m*min(max((time - 31u)/100n, 0), 1) - 10m*min(max((time - 40u)/100n, 0), 1))*min(1, max(0, V(VOUT)/0.6))
Cload VOUT 0 100p
.control
set num_threads=1
* power-up from zero, since an op can land on the string's second solution
tran 0.5n 46u 0 uic
wrdata step_probe.txt v(vout) v(xdut.gate) v(xdut.xamplifier.bx) v(xdut.release) v(xdut.xamplifier.cz)
.endc
.end
