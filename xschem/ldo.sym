v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 -80 60 80 60 {}
L 4 -80 -60 -80 60 {}
L 4 80 -60 80 60 {}
L 7 -100 -40 -80 -40 {}
L 7 80 -40 100 -40 {}
L 7 -100 40 -80 40 {}
L 7 -100 0 -80 0 {}
L 7 0 60 0 80 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=VIN dir=inout}
B 5 97.5 -42.5 102.5 -37.5 {name=VOUT dir=inout}
B 5 -102.5 37.5 -97.5 42.5 {name=SENSE dir=inout}
B 5 -102.5 -2.5 -97.5 2.5 {name=VREF dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
T {VIN} -75 -46 0 0 0.2 0.2 {}
T {VOUT} 75 -46 0 1 0.2 0.2 {}
T {SENSE} -75 34 0 0 0.2 0.2 {}
T {VREF} -75 -6 0 0 0.2 0.2 {}
T {VSS} -10 40 0 0 0.2 0.2 {}
T {LDO 1.2 V} -30 -20 0 0 0.25 0.25 {}
T {@name} 85 -80 0 0 0.2 0.2 {}
T {@symname} -80 -80 0 0 0.2 0.2 {}
