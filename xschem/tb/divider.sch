v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/vsource.sym} -200 0 0 0 {name=Vdd value=\{vdd\} savecurrent=false}
C {devices/lab_pin.sym} -200 -30 0 0 {name=l1 sig_type=std_logic lab=TOP}
C {devices/lab_pin.sym} -200 30 0 0 {name=l2 sig_type=std_logic lab=0}
C {devices/ammeter.sym} 200 0 0 0 {name=Vsense_s savecurrent=false}
C {devices/lab_pin.sym} 200 -30 0 0 {name=l3 sig_type=std_logic lab=TOP}
C {devices/lab_pin.sym} 200 30 0 0 {name=l4 sig_type=std_logic lab=TOP_s}
C {divider_s.sym} 200 300 0 0 {name=xs}
C {devices/lab_pin.sym} 120 310 0 0 {name=l5 sig_type=std_logic lab=TOP_s}
C {devices/lab_pin.sym} 120 330 0 0 {name=l6 sig_type=std_logic lab=T1_s}
C {devices/lab_pin.sym} 120 350 0 0 {name=l7 sig_type=std_logic lab=T2_s}
C {devices/lab_pin.sym} 120 370 0 0 {name=l8 sig_type=std_logic lab=T3_s}
C {devices/lab_pin.sym} 120 390 0 0 {name=l9 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 120 410 0 0 {name=l10 sig_type=std_logic lab=0}
C {devices/ammeter.sym} 600 0 0 0 {name=Vsense_m savecurrent=false}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l11 sig_type=std_logic lab=TOP}
C {devices/lab_pin.sym} 600 30 0 0 {name=l12 sig_type=std_logic lab=TOP_m}
C {divider_m.sym} 600 300 0 0 {name=xm}
C {devices/lab_pin.sym} 520 310 0 0 {name=l13 sig_type=std_logic lab=TOP_m}
C {devices/lab_pin.sym} 520 330 0 0 {name=l14 sig_type=std_logic lab=T1_m}
C {devices/lab_pin.sym} 520 350 0 0 {name=l15 sig_type=std_logic lab=T2_m}
C {devices/lab_pin.sym} 520 370 0 0 {name=l16 sig_type=std_logic lab=T3_m}
C {devices/lab_pin.sym} 520 390 0 0 {name=l17 sig_type=std_logic lab=T4_m}
C {devices/lab_pin.sym} 520 410 0 0 {name=l18 sig_type=std_logic lab=T5_m}
C {devices/lab_pin.sym} 520 430 0 0 {name=l19 sig_type=std_logic lab=T6_m}
C {devices/lab_pin.sym} 520 450 0 0 {name=l20 sig_type=std_logic lab=T7_m}
C {devices/lab_pin.sym} 520 470 0 0 {name=l21 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 520 490 0 0 {name=l22 sig_type=std_logic lab=0}
C {devices/ammeter.sym} 1000 0 0 0 {name=Vsense_l savecurrent=false}
C {devices/lab_pin.sym} 1000 -30 0 0 {name=l23 sig_type=std_logic lab=TOP}
C {devices/lab_pin.sym} 1000 30 0 0 {name=l24 sig_type=std_logic lab=TOP_l}
C {divider_l.sym} 1000 300 0 0 {name=xl}
C {devices/lab_pin.sym} 920 310 0 0 {name=l25 sig_type=std_logic lab=TOP_l}
C {devices/lab_pin.sym} 920 330 0 0 {name=l26 sig_type=std_logic lab=T1_l}
C {devices/lab_pin.sym} 920 350 0 0 {name=l27 sig_type=std_logic lab=T2_l}
C {devices/lab_pin.sym} 920 370 0 0 {name=l28 sig_type=std_logic lab=T3_l}
C {devices/lab_pin.sym} 920 390 0 0 {name=l29 sig_type=std_logic lab=T4_l}
C {devices/lab_pin.sym} 920 410 0 0 {name=l30 sig_type=std_logic lab=T5_l}
C {devices/lab_pin.sym} 920 430 0 0 {name=l31 sig_type=std_logic lab=T6_l}
C {devices/lab_pin.sym} 920 450 0 0 {name=l32 sig_type=std_logic lab=T7_l}
C {devices/lab_pin.sym} 920 470 0 0 {name=l33 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 920 490 0 0 {name=l34 sig_type=std_logic lab=0}
C {devices/code_shown.sym} -200 600 0 0 {name=control only_toplevel=false value="
.control
set num_threads=1
op
let error = vector(17)
let error[0] = 100 * abs(v(t1_s) / v(top) - 1/4) / (1/4)
let error[1] = 100 * abs(v(t2_s) / v(top) - 2/4) / (2/4)
let error[2] = 100 * abs(v(t3_s) / v(top) - 3/4) / (3/4)
let error[3] = 100 * abs(v(t1_m) / v(top) - 1/8) / (1/8)
let error[4] = 100 * abs(v(t2_m) / v(top) - 2/8) / (2/8)
let error[5] = 100 * abs(v(t3_m) / v(top) - 3/8) / (3/8)
let error[6] = 100 * abs(v(t4_m) / v(top) - 4/8) / (4/8)
let error[7] = 100 * abs(v(t5_m) / v(top) - 5/8) / (5/8)
let error[8] = 100 * abs(v(t6_m) / v(top) - 6/8) / (6/8)
let error[9] = 100 * abs(v(t7_m) / v(top) - 7/8) / (7/8)
let error[10] = 100 * abs(v(t1_l) / v(top) - 1/8) / (1/8)
let error[11] = 100 * abs(v(t2_l) / v(top) - 2/8) / (2/8)
let error[12] = 100 * abs(v(t3_l) / v(top) - 3/8) / (3/8)
let error[13] = 100 * abs(v(t4_l) / v(top) - 4/8) / (4/8)
let error[14] = 100 * abs(v(t5_l) / v(top) - 5/8) / (5/8)
let error[15] = 100 * abs(v(t6_l) / v(top) - 6/8) / (6/8)
let error[16] = 100 * abs(v(t7_l) / v(top) - 7/8) / (7/8)
let worst = vecmax(error)
echo ratio_err_pct = $&worst
let string_s = 1e6 * i(vsense_s)
echo string_ua_s = $&string_s
let string_m = 1e6 * i(vsense_m)
echo string_ua_m = $&string_m
let string_l = 1e6 * i(vsense_l)
echo string_ua_l = $&string_l
.endc
"}
C {sky130_fd_pr/corner.sym} -400 600 0 0 {name=CORNER only_toplevel=true corner=tt}
