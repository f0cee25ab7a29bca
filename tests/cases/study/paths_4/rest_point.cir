rest point of both paths after power-up, ff, 125 C, VIN 1.95 V, no load
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ff
.temp 125
.param vdd=1.95 load=0
.include ldo.spice
Vin VIN 0 pwl(0 0 1u {vdd})
Vref VREF 0 1.2
xdut VIN VOUT VOUT VREF 0 ldo
Bload VOUT 0 I = load*min(1, max(0, V(VOUT)/0.6))
.control
set num_threads=1
save all @m.xdut.xamplifier.xmbooster_output.msky130_fd_pr__nfet_01v8[id] @m.xdut.xamplifier.xmbooster_diode.msky130_fd_pr__nfet_01v8[id] @m.xdut.xamplifier.xmbooster_catch.msky130_fd_pr__nfet_01v8[id] @m.xdut.xamplifier.xmdetector.msky130_fd_pr__nfet_01v8[id] @m.xdut.xamplifier.xmpullup_output.msky130_fd_pr__pfet_01v8[id] @m.xdut.xamplifier.xmpullup_diode.msky130_fd_pr__pfet_01v8[id] @m.xdut.xamplifier.xmpullup_catch.msky130_fd_pr__pfet_01v8[id] @m.xdut.xamplifier.xmpullup_detector.msky130_fd_pr__pfet_01v8[id]
* power-up from zero, since an op can land on the string's second solution
tran 20n 30u 0 uic
meas tran vout find v(vout) at=29.9u
foreach node bx ux vbu
  meas tran $node find v(xdut.xamplifier.$node) at=29.9u
end
foreach device booster_output booster_diode booster_catch detector
  meas tran $device find @m.xdut.xamplifier.xm{$device}.msky130_fd_pr__nfet_01v8[id] at=29.9u
end
foreach device pullup_output pullup_diode pullup_catch pullup_detector
  meas tran $device find @m.xdut.xamplifier.xm{$device}.msky130_fd_pr__pfet_01v8[id] at=29.9u
end
.endc
.end
