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
C {devices/code_shown.sym} -400 200 0 0 {name=control only_toplevel=false value="
.control
set num_threads=1
* power-up from zero
tran 5n 31u uic
wrdata startup.txt v(vout)
.endc
"}
