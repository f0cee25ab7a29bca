v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/vsource.sym} -300 0 0 0 {name=Vin value=\{vdd\} savecurrent=false}
C {devices/lab_pin.sym} -300 -30 0 0 {name=l1 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} -300 30 0 0 {name=l2 sig_type=std_logic lab=0}
C {pass_s.sym} 200 300 0 0 {name=xs}
C {devices/lab_pin.sym} 120 310 0 0 {name=l3 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 120 330 0 0 {name=l4 sig_type=std_logic lab=D_s}
C {devices/lab_pin.sym} 120 350 0 0 {name=l5 sig_type=std_logic lab=VIN}
C {devices/isource.sym} 0 0 0 0 {name=Iload_s value=0.5m}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l6 sig_type=std_logic lab=D_s}
C {devices/lab_pin.sym} 0 30 0 0 {name=l7 sig_type=std_logic lab=0}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=Mref_s L=0.18 W=5 nf=1 mult=20 model=pfet_01v8 spiceprefix=X ad=0.75 as=0.75 pd=5.3 ps=5.3 nrd=0 nrs=0}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l8 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 180 0 0 0 {name=l9 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 220 30 0 0 {name=l10 sig_type=std_logic lab=REF_s}
C {devices/lab_pin.sym} 220 0 0 0 {name=l11 sig_type=std_logic lab=VIN}
C {devices/isource.sym} 400 0 0 0 {name=Iref_s value=0.5m}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l12 sig_type=std_logic lab=REF_s}
C {devices/lab_pin.sym} 400 30 0 0 {name=l13 sig_type=std_logic lab=0}
C {pass_m.sym} 800 300 0 0 {name=xm}
C {devices/lab_pin.sym} 720 310 0 0 {name=l14 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 720 330 0 0 {name=l15 sig_type=std_logic lab=D_m}
C {devices/lab_pin.sym} 720 350 0 0 {name=l16 sig_type=std_logic lab=VIN}
C {devices/isource.sym} 600 0 0 0 {name=Iload_m value=2m}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l17 sig_type=std_logic lab=D_m}
C {devices/lab_pin.sym} 600 30 0 0 {name=l18 sig_type=std_logic lab=0}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=Mref_m L=0.18 W=5 nf=1 mult=80 model=pfet_01v8 spiceprefix=X ad=0.75 as=0.75 pd=5.3 ps=5.3 nrd=0 nrs=0}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l19 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 780 0 0 0 {name=l20 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 820 30 0 0 {name=l21 sig_type=std_logic lab=REF_m}
C {devices/lab_pin.sym} 820 0 0 0 {name=l22 sig_type=std_logic lab=VIN}
C {devices/isource.sym} 1000 0 0 0 {name=Iref_m value=2m}
C {devices/lab_pin.sym} 1000 -30 0 0 {name=l23 sig_type=std_logic lab=REF_m}
C {devices/lab_pin.sym} 1000 30 0 0 {name=l24 sig_type=std_logic lab=0}
C {pass_l.sym} 1400 300 0 0 {name=xl}
C {devices/lab_pin.sym} 1320 310 0 0 {name=l25 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 1320 330 0 0 {name=l26 sig_type=std_logic lab=D_l}
C {devices/lab_pin.sym} 1320 350 0 0 {name=l27 sig_type=std_logic lab=VIN}
C {devices/isource.sym} 1200 0 0 0 {name=Iload_l value=10m}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l28 sig_type=std_logic lab=D_l}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l29 sig_type=std_logic lab=0}
C {sky130_fd_pr/pfet_01v8.sym} 1400 0 0 0 {name=Mref_l L=0.18 W=5 nf=1 mult=400 model=pfet_01v8 spiceprefix=X ad=0.75 as=0.75 pd=5.3 ps=5.3 nrd=0 nrs=0}
C {devices/lab_pin.sym} 1420 -30 0 0 {name=l30 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l31 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 1420 30 0 0 {name=l32 sig_type=std_logic lab=REF_l}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l33 sig_type=std_logic lab=VIN}
C {devices/isource.sym} 1600 0 0 0 {name=Iref_l value=10m}
C {devices/lab_pin.sym} 1600 -30 0 0 {name=l34 sig_type=std_logic lab=REF_l}
C {devices/lab_pin.sym} 1600 30 0 0 {name=l35 sig_type=std_logic lab=0}
C {devices/code_shown.sym} -300 500 0 0 {name=control only_toplevel=false value="
.control
set num_threads=1
op
let extra_s = 1000 * (v(ref_s) - v(d_s))
let extra_m = 1000 * (v(ref_m) - v(d_m))
let extra_l = 1000 * (v(ref_l) - v(d_l))
let worst = extra_s
if extra_m > worst
  let worst = extra_m
end
if extra_l > worst
  let worst = extra_l
end
echo wiring_drop_mv = $&worst
.endc
"}
C {sky130_fd_pr/corner.sym} -500 500 0 0 {name=CORNER only_toplevel=true corner=tt}
