gate current of the output cascodes during the step and the release
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
.temp 125
.param vdd=1.5
.include /work/main/tests/cases/study/bias_5/ldo.spice
Vin VIN 0 pwl(0 0 1u {vdd})
Vref VREF 0 1.2
xdut VIN VOUT VOUT VREF 0 ldo
Bload VOUT 0 I = (100u + 9.9m*min(max((time - 31u)/100n, 0), 1) - 10m*min(max((time - 40u)/100n, 0), 1))*min(1, max(0, V(VOUT)/0.6))
.control
set num_threads=1
save v(vout) v(xdut.gate) v(xdut.sink) @m.xdut.xamplifier.xmcascode_output.msky130_fd_pr__pfet_01v8[id] @m.xdut.xamplifier.xmcascode_sink.msky130_fd_pr__nfet_01v8[id]
tran 0.5n 40.1u 28u uic
* current that the amplifier pulls out of the gate
let amplifier = @m.xdut.xamplifier.xmcascode_sink.msky130_fd_pr__nfet_01v8[id] - @m.xdut.xamplifier.xmcascode_output.msky130_fd_pr__pfet_01v8[id]
* rise of VOUT above its level in the 3 us after the step
meas tran level find v(vout) at=30.99u
meas tran rebound_top max v(vout) from=31u to=34u
let rebound = rebound_top - level
print rebound
foreach delay 0 5n 10n 15n 20n
  let at_step = 31u + $delay
  let at_release = 40u + $delay
  meas tran step_amplifier find amplifier at=$&at_step
  meas tran step_vout find v(vout) at=$&at_step
  meas tran step_gate find v(xdut.gate) at=$&at_step
  meas tran step_sink find v(xdut.sink) at=$&at_step
  meas tran release_amplifier find amplifier at=$&at_release
  meas tran release_vout find v(vout) at=$&at_release
end
.endc
.end
