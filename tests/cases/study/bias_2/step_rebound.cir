rebound of VOUT after the step and the booster's peak current
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ff
.temp 125
.param vdd=1.95
.include /work/main/tests/cases/study/bias_2/ldo.spice
Vin VIN 0 pwl(0 0 1u {vdd})
Vref VREF 0 1.2
xdut VIN VOUT VOUT VREF 0 ldo
Bload VOUT 0 I = (100u + 9.9m*min(max((time - 31u)/100n, 0), 1))*min(1, max(0, V(VOUT)/0.6))
.control
set num_threads=1
save v(vout) @m.xdut.xamplifier.xmbooster_output.msky130_fd_pr__nfet_01v8[id]
tran 0.5n 34u 28u uic
meas tran level find v(vout) at=30.99u
meas tran lowest min v(vout) from=31u to=34u
meas tran rebound_top max v(vout) from=31u to=34u
meas tran booster_peak max @m.xdut.xamplifier.xmbooster_output.msky130_fd_pr__nfet_01v8[id] from=31u to=34u
let undershoot = level - lowest
let rebound = rebound_top - level
print undershoot rebound
.endc
.end
