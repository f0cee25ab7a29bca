v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {mimcap_s.sym} 200 300 0 0 {name=xs}
C {devices/lab_pin.sym} 120 310 0 0 {name=l1 sig_type=std_logic lab=TOP_s}
C {devices/lab_pin.sym} 120 330 0 0 {name=l2 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 120 350 0 0 {name=l3 sig_type=std_logic lab=0}
C {devices/vsource.sym} 0 0 0 0 {name=Vtop_s value="dc \{vdd\} ac 1" savecurrent=true}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l4 sig_type=std_logic lab=TOP_s}
C {devices/lab_pin.sym} 0 30 0 0 {name=l5 sig_type=std_logic lab=0}
C {devices/vsource.sym} 150 0 0 0 {name=Vref_s value="dc \{vdd\} ac 1" savecurrent=true}
C {devices/lab_pin.sym} 150 -30 0 0 {name=l6 sig_type=std_logic lab=REF_s}
C {devices/lab_pin.sym} 150 30 0 0 {name=l7 sig_type=std_logic lab=0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 0 0 0 {name=Cref_s model=cap_mim_m3_1 W=10 L=10 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 300 -30 0 0 {name=l8 sig_type=std_logic lab=REF_s}
C {devices/lab_pin.sym} 300 30 0 0 {name=l9 sig_type=std_logic lab=0}
C {mimcap_m.sym} 700 300 0 0 {name=xm}
C {devices/lab_pin.sym} 620 310 0 0 {name=l10 sig_type=std_logic lab=TOP_m}
C {devices/lab_pin.sym} 620 330 0 0 {name=l11 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 620 350 0 0 {name=l12 sig_type=std_logic lab=0}
C {devices/vsource.sym} 500 0 0 0 {name=Vtop_m value="dc \{vdd\} ac 1" savecurrent=true}
C {devices/lab_pin.sym} 500 -30 0 0 {name=l13 sig_type=std_logic lab=TOP_m}
C {devices/lab_pin.sym} 500 30 0 0 {name=l14 sig_type=std_logic lab=0}
C {devices/vsource.sym} 650 0 0 0 {name=Vref_m value="dc \{vdd\} ac 1" savecurrent=true}
C {devices/lab_pin.sym} 650 -30 0 0 {name=l15 sig_type=std_logic lab=REF_m}
C {devices/lab_pin.sym} 650 30 0 0 {name=l16 sig_type=std_logic lab=0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 0 0 0 {name=Cref_m model=cap_mim_m3_1 W=20 L=20 MF=9 spiceprefix=X}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l17 sig_type=std_logic lab=REF_m}
C {devices/lab_pin.sym} 800 30 0 0 {name=l18 sig_type=std_logic lab=0}
C {mimcap_l.sym} 1200 300 0 0 {name=xl}
C {devices/lab_pin.sym} 1120 310 0 0 {name=l19 sig_type=std_logic lab=TOP_l}
C {devices/lab_pin.sym} 1120 330 0 0 {name=l20 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 1120 350 0 0 {name=l21 sig_type=std_logic lab=0}
C {devices/vsource.sym} 1000 0 0 0 {name=Vtop_l value="dc \{vdd\} ac 1" savecurrent=true}
C {devices/lab_pin.sym} 1000 -30 0 0 {name=l22 sig_type=std_logic lab=TOP_l}
C {devices/lab_pin.sym} 1000 30 0 0 {name=l23 sig_type=std_logic lab=0}
C {devices/vsource.sym} 1150 0 0 0 {name=Vref_l value="dc \{vdd\} ac 1" savecurrent=true}
C {devices/lab_pin.sym} 1150 -30 0 0 {name=l24 sig_type=std_logic lab=REF_l}
C {devices/lab_pin.sym} 1150 30 0 0 {name=l25 sig_type=std_logic lab=0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 0 0 0 {name=Cref_l model=cap_mim_m3_1 W=28 L=28 MF=25 spiceprefix=X}
C {devices/lab_pin.sym} 1300 -30 0 0 {name=l26 sig_type=std_logic lab=REF_l}
C {devices/lab_pin.sym} 1300 30 0 0 {name=l27 sig_type=std_logic lab=0}
C {devices/code_shown.sym} -200 500 0 0 {name=control only_toplevel=false value="
.control
set num_threads=1
ac lin 1 1e6 1e6
let omega = 2 * pi * 1e6
let cell_s = abs(imag(i(vtop_s))) / omega
let cell_m = abs(imag(i(vtop_m))) / omega
let cell_l = abs(imag(i(vtop_l))) / omega
let reference_s = abs(imag(i(vref_s))) / omega
let reference_m = abs(imag(i(vref_m))) / omega
let reference_l = abs(imag(i(vref_l))) / omega
let over_s = 100 * (cell_s / reference_s - 1)
let over_m = 100 * (cell_m / reference_m - 1)
let over_l = 100 * (cell_l / reference_l - 1)
let worst = over_s
if over_m > worst
  let worst = over_m
end
if over_l > worst
  let worst = over_l
end
let reference_s_ff = 1e15 * reference_s
let reference_m_ff = 1e15 * reference_m
let reference_l_ff = 1e15 * reference_l
echo reference_s_ff = $&reference_s_ff
echo reference_m_ff = $&reference_m_ff
echo reference_l_ff = $&reference_l_ff
echo overhead_pct = $&worst
.endc
"}
C {sky130_fd_pr/corner.sym} -400 500 0 0 {name=CORNER only_toplevel=true corner=tt}
