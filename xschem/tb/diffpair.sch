v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/vsource.sym} -400 0 0 0 {name=Vdd value=\{vdd\} savecurrent=false}
C {devices/lab_pin.sym} -400 -30 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -400 30 0 0 {name=l2 sig_type=std_logic lab=0}
C {devices/vsource.sym} -250 0 0 0 {name=Vcm value=1.2 savecurrent=false}
C {devices/lab_pin.sym} -250 -30 0 0 {name=l3 sig_type=std_logic lab=CM}
C {devices/lab_pin.sym} -250 30 0 0 {name=l4 sig_type=std_logic lab=0}
C {devices/vsource.sym} -100 0 0 0 {name=Vid value=0 savecurrent=false}
C {devices/lab_pin.sym} -100 -30 0 0 {name=l5 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} -100 30 0 0 {name=l6 sig_type=std_logic lab=CM}
C {diffpair_s.sym} 200 300 0 0 {name=xs}
C {devices/lab_pin.sym} 120 310 0 0 {name=l7 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 120 330 0 0 {name=l8 sig_type=std_logic lab=CM}
C {devices/lab_pin.sym} 120 350 0 0 {name=l9 sig_type=std_logic lab=DP_s}
C {devices/lab_pin.sym} 120 370 0 0 {name=l10 sig_type=std_logic lab=DN_s}
C {devices/lab_pin.sym} 120 390 0 0 {name=l11 sig_type=std_logic lab=TAIL_s}
C {devices/lab_pin.sym} 120 410 0 0 {name=l12 sig_type=std_logic lab=0}
C {devices/isource.sym} 0 0 0 0 {name=Itail_s value=8u}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l13 sig_type=std_logic lab=TAIL_s}
C {devices/lab_pin.sym} 0 30 0 0 {name=l14 sig_type=std_logic lab=0}
C {devices/ammeter.sym} 150 0 0 0 {name=Vloadp_s savecurrent=true}
C {devices/lab_pin.sym} 150 -30 0 0 {name=l15 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 150 30 0 0 {name=l16 sig_type=std_logic lab=DP_s}
C {devices/ammeter.sym} 300 0 0 0 {name=Vloadn_s savecurrent=true}
C {devices/lab_pin.sym} 300 -30 0 0 {name=l17 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 300 30 0 0 {name=l18 sig_type=std_logic lab=DN_s}
C {diffpair_m.sym} 700 300 0 0 {name=xm}
C {devices/lab_pin.sym} 620 310 0 0 {name=l19 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 620 330 0 0 {name=l20 sig_type=std_logic lab=CM}
C {devices/lab_pin.sym} 620 350 0 0 {name=l21 sig_type=std_logic lab=DP_m}
C {devices/lab_pin.sym} 620 370 0 0 {name=l22 sig_type=std_logic lab=DN_m}
C {devices/lab_pin.sym} 620 390 0 0 {name=l23 sig_type=std_logic lab=TAIL_m}
C {devices/lab_pin.sym} 620 410 0 0 {name=l24 sig_type=std_logic lab=0}
C {devices/isource.sym} 500 0 0 0 {name=Itail_m value=8u}
C {devices/lab_pin.sym} 500 -30 0 0 {name=l25 sig_type=std_logic lab=TAIL_m}
C {devices/lab_pin.sym} 500 30 0 0 {name=l26 sig_type=std_logic lab=0}
C {devices/ammeter.sym} 650 0 0 0 {name=Vloadp_m savecurrent=true}
C {devices/lab_pin.sym} 650 -30 0 0 {name=l27 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 650 30 0 0 {name=l28 sig_type=std_logic lab=DP_m}
C {devices/ammeter.sym} 800 0 0 0 {name=Vloadn_m savecurrent=true}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l29 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 800 30 0 0 {name=l30 sig_type=std_logic lab=DN_m}
C {diffpair_l.sym} 1200 300 0 0 {name=xl}
C {devices/lab_pin.sym} 1120 310 0 0 {name=l31 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 1120 330 0 0 {name=l32 sig_type=std_logic lab=CM}
C {devices/lab_pin.sym} 1120 350 0 0 {name=l33 sig_type=std_logic lab=DP_l}
C {devices/lab_pin.sym} 1120 370 0 0 {name=l34 sig_type=std_logic lab=DN_l}
C {devices/lab_pin.sym} 1120 390 0 0 {name=l35 sig_type=std_logic lab=TAIL_l}
C {devices/lab_pin.sym} 1120 410 0 0 {name=l36 sig_type=std_logic lab=0}
C {devices/isource.sym} 1000 0 0 0 {name=Itail_l value=16u}
C {devices/lab_pin.sym} 1000 -30 0 0 {name=l37 sig_type=std_logic lab=TAIL_l}
C {devices/lab_pin.sym} 1000 30 0 0 {name=l38 sig_type=std_logic lab=0}
C {devices/ammeter.sym} 1150 0 0 0 {name=Vloadp_l savecurrent=true}
C {devices/lab_pin.sym} 1150 -30 0 0 {name=l39 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1150 30 0 0 {name=l40 sig_type=std_logic lab=DP_l}
C {devices/ammeter.sym} 1300 0 0 0 {name=Vloadn_l savecurrent=true}
C {devices/lab_pin.sym} 1300 -30 0 0 {name=l41 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1300 30 0 0 {name=l42 sig_type=std_logic lab=DN_l}
C {devices/code_shown.sym} -400 500 0 0 {name=control only_toplevel=false value="
.control
set num_threads=1
op
let unbalance_s = i(vloadp_s) - i(vloadn_s)
let unbalance_m = i(vloadp_m) - i(vloadn_m)
let unbalance_l = i(vloadp_l) - i(vloadn_l)
set balance_s = $&unbalance_s
set balance_m = $&unbalance_m
set balance_l = $&unbalance_l
alter vid dc = 1e-3
op
let gm_s = (i(vloadp_s) - i(vloadn_s) - $balance_s) / 1e-3
let gm_m = (i(vloadp_m) - i(vloadn_m) - $balance_m) / 1e-3
let gm_l = (i(vloadp_l) - i(vloadn_l) - $balance_l) / 1e-3
let offset_s = 1000 * abs($balance_s / gm_s)
let offset_m = 1000 * abs($balance_m / gm_m)
let offset_l = 1000 * abs($balance_l / gm_l)
let worst = offset_s
if offset_m > worst
  let worst = offset_m
end
if offset_l > worst
  let worst = offset_l
end
echo offset_mv = $&worst
.endc
"}
C {sky130_fd_pr/corner.sym} -600 500 0 0 {name=CORNER only_toplevel=true corner=tt}
