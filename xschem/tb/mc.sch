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
C {devices/bsource.sym} 300 0 0 0 {name=Bload VAR=I FUNC="10m*min(max((time - 30u)/1u, 0), 1)*min(1, max(0, V(VOUT)/0.6))" m=1}
C {devices/lab_pin.sym} 300 -30 0 0 {name=l10 sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} 300 30 0 0 {name=l11 sig_type=std_logic lab=0}
C {devices/code_shown.sym} -400 200 0 0 {name=control only_toplevel=false value="
.control
set num_threads=1
* power-up at no load, then 10 mA in 1 us
tran 10n 50u uic
meas tran no_load find v(vout) at=29.9u
meas tran full_load find v(vout) at=49.9u
meas tran supply avg i(vin) from=28u to=29.9u
let iq_ua = -1e6 * supply
let vout_ok = 0
if no_load >= 1.164 & no_load <= 1.236 & full_load >= 1.164 & full_load <= 1.236
  let vout_ok = 1
end
echo vout_no_load = $&no_load
echo vout_full_load = $&full_load
echo vout_ok = $&vout_ok
echo iq_ua = $&iq_ua
.endc
"}
