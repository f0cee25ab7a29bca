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
L 4 -60 70 60 70 {}
L 4 -60 -10 -60 70 {}
L 4 60 -10 60 70 {}
T {@symname} -50 80 0 0 0.2 0.2 {}
T {@name} -50 -30 0 0 0.2 0.2 {}
L 7 -80 10 -60 10 {}
B 5 -82.5 7.5 -77.5 12.5 {name=G dir=inout}
T {G} -55 4 0 0 0.15 0.15 {}
L 7 -80 30 -60 30 {}
B 5 -82.5 27.5 -77.5 32.5 {name=D dir=inout}
T {D} -55 24 0 0 0.15 0.15 {}
L 7 -80 50 -60 50 {}
B 5 -82.5 47.5 -77.5 52.5 {name=S dir=inout}
T {S} -55 44 0 0 0.15 0.15 {}
