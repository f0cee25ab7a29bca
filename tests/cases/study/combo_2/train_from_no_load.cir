load train from no load at 1 MHz, first two edges, ss, 125 C, VIN 1.5 V, 100 pF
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
save v(vout) v(xdut.gate) v(xdut.release) v(xdut.xamplifier.bx) @m.xdut.xamplifier.xmbias_master.msky130_fd_pr__nfet_01v8[id] @m.xdut.xamplifier.xmcascode_sink.msky130_fd_pr__nfet_01v8[id]
tran 0.5n 33u 28u uic
foreach edge 31u 32u
  let before = $edge - 10n
  let after = $edge + 500n
  meas tran vout_before find v(vout) at=$&before
  meas tran gate_before find v(xdut.gate) at=$&before
  meas tran release_before find v(xdut.release) at=$&before
  meas tran master_before find @m.xdut.xamplifier.xmbias_master.msky130_fd_pr__nfet_01v8[id] at=$&before
  meas tran sink_before find @m.xdut.xamplifier.xmcascode_sink.msky130_fd_pr__nfet_01v8[id] at=$&before
  meas tran vout_lowest min v(vout) from=$edge to=$&after
  meas tran bx_highest max v(xdut.xamplifier.bx) from=$edge to=$&after
  meas tran vout_highest max v(vout) from=$&after to={$edge + 1u - 10n}
  meas tran gate_highest max v(xdut.gate) from=$&after to={$edge + 1u - 10n}
end
.endc
.end
