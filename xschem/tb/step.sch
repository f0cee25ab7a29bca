v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/vsource.sym} -400 0 0 0 {name=Vin value="pwl(0 0 1u \{vdd\})" savecurrent=false}
C {devices/lab_pin.sym} -400 -30 0 0 {name=l1 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} -400 30 0 0 {name=l2 sig_type=std_logic lab=0}
C {devices/vsource.sym} -300 0 0 0 {name=Vref value=1.2 savecurrent=false}
C {devices/lab_pin.sym} -300 -30 0 0 {name=l3 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} -300 30 0 0 {name=l4 sig_type=std_logic lab=0}
C {ldo.sym} 0 0 0 0 {name=xdut}
C {devices/lab_pin.sym} -100 -40 0 0 {name=l5 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 100 -40 0 1 {name=l6 sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} -100 40 0 0 {name=l7 sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} -100 0 0 0 {name=l8 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 0 80 0 0 {name=l9 sig_type=std_logic lab=0}
C {devices/bsource.sym} 300 0 0 0 {name=Bload VAR=I FUNC="(heavy*(100u + 9.9m*min(max((time - 31u)/100n, 0), 1)) + light*100u*(hold + (1 - hold)*min(max((time - 31u)/100n, 0), 1)))*min(1, max(0, V(VOUT)/0.6))" m=1}
C {devices/lab_pin.sym} 300 -30 0 0 {name=l10 sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} 300 30 0 0 {name=l11 sig_type=std_logic lab=0}
C {devices/capa.sym} 400 0 0 0 {name=Cload value=\{cload\} m=1}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l12 sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} 400 30 0 0 {name=l13 sig_type=std_logic lab=0}
C {devices/code_shown.sym} -400 200 0 0 {name=control only_toplevel=false value="
* the load tapers below 0.6 V so that no solution far below ground can carry it
.param cload=1f heavy=1 light=0 hold=0
.control
set num_threads=1
* power-up, 30 us at 0.1 mA, step at 31 us
foreach capacitance 1f 100p
  alterparam cload = $capacitance
  reset
  tran 1n 34u uic
  meas tran before find v(vout) at=30.99u
  if before < 0.6 | before > 2
    echo operating point off the rails before the step
    * an unknown vector is an ngspice error, which voids the run
    let stop = operating_point_off_the_rails
  end
  meas tran lowest min v(vout) from=31u to=34u
  let undershoot = 1000*(before - lowest)
  if $capacitance = 1f
    echo undershoot_mv = $&undershoot
  else
    echo undershoot_cmax_mv = $&undershoot
  end
end
* settling, 0 to 0.1 mA with 100 pF
* final value from a power-up held at 0.1 mA
alterparam heavy = 0
alterparam light = 1
alterparam hold = 1
alterparam cload = 100p
reset
tran 5n 30u uic
meas tran final avg v(vout) from=28u to=30u
if final < 0.6 | final > 2
  echo operating point off the rails at 0.1 mA
  * an unknown vector is an ngspice error, which voids the run
  let stop = operating_point_off_the_rails
end
echo $&final > settling_final.txt
alterparam hold = 0
reset
tran 5n 47u uic
wrdata settling.txt v(vout)
.endc
"}
