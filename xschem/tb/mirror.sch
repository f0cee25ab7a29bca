v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/vsource.sym} -200 0 0 0 {name=Vdd value=\{vdd\} savecurrent=false}
C {devices/lab_pin.sym} -200 -30 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -200 30 0 0 {name=l2 sig_type=std_logic lab=0}
C {mirror_s.sym} 200 300 0 0 {name=xs}
C {devices/lab_pin.sym} 120 310 0 0 {name=l3 sig_type=std_logic lab=IN_s}
C {devices/lab_pin.sym} 120 330 0 0 {name=l4 sig_type=std_logic lab=OUT_s}
C {devices/lab_pin.sym} 120 350 0 0 {name=l5 sig_type=std_logic lab=0}
C {devices/isource.sym} 0 0 0 0 {name=Iin_s value=2u}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l6 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 0 30 0 0 {name=l7 sig_type=std_logic lab=IN_s}
C {devices/vcvs.sym} 150 0 0 0 {name=Ehold_s value=1}
C {devices/lab_pin.sym} 150 -30 0 0 {name=l8 sig_type=std_logic lab=HOLD_s}
C {devices/lab_pin.sym} 150 30 0 0 {name=l9 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 110 -20 0 0 {name=l10 sig_type=std_logic lab=IN_s}
C {devices/lab_pin.sym} 110 20 0 0 {name=l11 sig_type=std_logic lab=0}
C {devices/ammeter.sym} 250 0 0 0 {name=Vsense_s savecurrent=true}
C {devices/lab_pin.sym} 250 -30 0 0 {name=l12 sig_type=std_logic lab=HOLD_s}
C {devices/lab_pin.sym} 250 30 0 0 {name=l13 sig_type=std_logic lab=OUT_s}
C {mirror_m.sym} 600 300 0 0 {name=xm}
C {devices/lab_pin.sym} 520 310 0 0 {name=l14 sig_type=std_logic lab=IN_m}
C {devices/lab_pin.sym} 520 330 0 0 {name=l15 sig_type=std_logic lab=OUT_m}
C {devices/lab_pin.sym} 520 350 0 0 {name=l16 sig_type=std_logic lab=0}
C {devices/isource.sym} 400 0 0 0 {name=Iin_m value=4u}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l17 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 400 30 0 0 {name=l18 sig_type=std_logic lab=IN_m}
C {devices/vcvs.sym} 550 0 0 0 {name=Ehold_m value=1}
C {devices/lab_pin.sym} 550 -30 0 0 {name=l19 sig_type=std_logic lab=HOLD_m}
C {devices/lab_pin.sym} 550 30 0 0 {name=l20 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 510 -20 0 0 {name=l21 sig_type=std_logic lab=IN_m}
C {devices/lab_pin.sym} 510 20 0 0 {name=l22 sig_type=std_logic lab=0}
C {devices/ammeter.sym} 650 0 0 0 {name=Vsense_m savecurrent=true}
C {devices/lab_pin.sym} 650 -30 0 0 {name=l23 sig_type=std_logic lab=HOLD_m}
C {devices/lab_pin.sym} 650 30 0 0 {name=l24 sig_type=std_logic lab=OUT_m}
C {mirror_l.sym} 1000 300 0 0 {name=xl}
C {devices/lab_pin.sym} 920 310 0 0 {name=l25 sig_type=std_logic lab=IN_l}
C {devices/lab_pin.sym} 920 330 0 0 {name=l26 sig_type=std_logic lab=OUT_l}
C {devices/lab_pin.sym} 920 350 0 0 {name=l27 sig_type=std_logic lab=VDD}
C {devices/isource.sym} 800 0 0 0 {name=Iin_l value=4u}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l28 sig_type=std_logic lab=IN_l}
C {devices/lab_pin.sym} 800 30 0 0 {name=l29 sig_type=std_logic lab=0}
C {devices/vcvs.sym} 950 0 0 0 {name=Ehold_l value=1}
C {devices/lab_pin.sym} 950 -30 0 0 {name=l30 sig_type=std_logic lab=HOLD_l}
C {devices/lab_pin.sym} 950 30 0 0 {name=l31 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 910 -20 0 0 {name=l32 sig_type=std_logic lab=IN_l}
C {devices/lab_pin.sym} 910 20 0 0 {name=l33 sig_type=std_logic lab=0}
C {devices/ammeter.sym} 1050 0 0 0 {name=Vsense_l savecurrent=true}
C {devices/lab_pin.sym} 1050 -30 0 0 {name=l34 sig_type=std_logic lab=HOLD_l}
C {devices/lab_pin.sym} 1050 30 0 0 {name=l35 sig_type=std_logic lab=OUT_l}
C {devices/code_shown.sym} -200 500 0 0 {name=control only_toplevel=false value="
.control
set num_threads=1
op
let ratio_s = abs(i(vsense_s)) / (1 * 2e-6)
let ratio_m = abs(i(vsense_m)) / (5 * 4e-6)
let ratio_l = abs(i(vsense_l)) / (2 * 4e-6)
let error_s = 100 * abs(ratio_s - 1)
let error_m = 100 * abs(ratio_m - 1)
let error_l = 100 * abs(ratio_l - 1)
let worst = error_s
if error_m > worst
  let worst = error_m
end
if error_l > worst
  let worst = error_l
end
echo ratio_err_pct = $&worst
.endc
"}
C {sky130_fd_pr/corner.sym} -400 500 0 0 {name=CORNER only_toplevel=true corner=tt}
