v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -10 60 -10 {}
L 4 -60 210 60 210 {}
L 4 -60 -10 -60 210 {}
L 4 60 -10 60 210 {}
T {@symname} -50 220 0 0 0.2 0.2 {}
T {@name} -50 -30 0 0 0.2 0.2 {}
L 7 -80 10 -60 10 {}
B 5 -82.5 7.5 -77.5 12.5 {name=TOP dir=inout}
T {TOP} -55 4 0 0 0.15 0.15 {}
L 7 -80 30 -60 30 {}
B 5 -82.5 27.5 -77.5 32.5 {name=T1 dir=inout}
T {T1} -55 24 0 0 0.15 0.15 {}
L 7 -80 50 -60 50 {}
B 5 -82.5 47.5 -77.5 52.5 {name=T2 dir=inout}
T {T2} -55 44 0 0 0.15 0.15 {}
L 7 -80 70 -60 70 {}
B 5 -82.5 67.5 -77.5 72.5 {name=T3 dir=inout}
T {T3} -55 64 0 0 0.15 0.15 {}
L 7 -80 90 -60 90 {}
B 5 -82.5 87.5 -77.5 92.5 {name=T4 dir=inout}
T {T4} -55 84 0 0 0.15 0.15 {}
L 7 -80 110 -60 110 {}
B 5 -82.5 107.5 -77.5 112.5 {name=T5 dir=inout}
T {T5} -55 104 0 0 0.15 0.15 {}
L 7 -80 130 -60 130 {}
B 5 -82.5 127.5 -77.5 132.5 {name=T6 dir=inout}
T {T6} -55 124 0 0 0.15 0.15 {}
L 7 -80 150 -60 150 {}
B 5 -82.5 147.5 -77.5 152.5 {name=T7 dir=inout}
T {T7} -55 144 0 0 0.15 0.15 {}
L 7 -80 170 -60 170 {}
B 5 -82.5 167.5 -77.5 172.5 {name=BOT dir=inout}
T {BOT} -55 164 0 0 0.15 0.15 {}
L 7 -80 190 -60 190 {}
B 5 -82.5 187.5 -77.5 192.5 {name=VSS dir=inout}
T {VSS} -55 184 0 0 0.15 0.15 {}
