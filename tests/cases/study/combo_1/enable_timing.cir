first edge of the 1 MHz load train from no load at ss, 125 C, VIN 1.5 V, 100 pF
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
.temp 125
.param vdd=1.5
.func trapezoid(t, p) {max(0, min(1, min(t/100n, (p/2 + 100n - t)/100n)))}
.include ldo.spice
Vin VIN 0 pwl(0 0 1u {vdd})
Vref VREF 0 1.2
xdut VIN VOUT VOUT VREF 0 ldo
Bload VOUT 0 I = (10m*u(time - 31u)*trapezoid(time - 31u - 1u*floor((time - 31u)/1u), 1u))*min(1, max(0, V(VOUT)/0.6))
Cload VOUT 0 100p
.control
set num_threads=1
tran 0.5n 31.5u 28u uic
meas tran vout_before find v(vout) at=30.99u
meas tran gate_before find v(xdut.gate) at=30.99u
meas tran en_before find v(xdut.xamplifier.en) at=30.99u
meas tran vout_lowest min v(vout) from=31u to=31.5u
meas tran below_threshold when v(vout)=1.175 fall=1 from=31u
meas tran en_highest max v(xdut.xamplifier.en) from=31u to=31.5u
meas tran bx_highest max v(xdut.xamplifier.bx) from=31u to=31.1u
foreach at 10n 20n 30n 40n 60n 80n
  meas tran en_$at find v(xdut.xamplifier.en) at={31u + $at}
end
.endc
.end
