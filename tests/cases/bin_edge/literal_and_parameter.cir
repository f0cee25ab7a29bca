pfet_01v8 finger on and off a length bin edge, written as a literal and as a parameter
.lib LIBRARY ff
.temp 125
.param edge=0.18 inside=0.2 width=5.305
vin vin 0 1.95
vg g 0 1.75
vd1 d1 0 1.2
vd2 d2 0 1.2
vd3 d3 0 1.2
vd4 d4 0 1.2
x1 d1 g vin vin sky130_fd_pr__pfet_01v8 w=5.305 l=0.18 nf=1 m=1
x2 d2 g vin vin sky130_fd_pr__pfet_01v8 w={width} l={edge} nf=1 m=1
x3 d3 g vin vin sky130_fd_pr__pfet_01v8 w=5.305 l=0.2 nf=1 m=1
x4 d4 g vin vin sky130_fd_pr__pfet_01v8 w={width} l={inside} nf=1 m=1
.control
op
let edge_literal = i(vd1)
let edge_parameter = i(vd2)
let inside_literal = i(vd3)
let inside_parameter = i(vd4)
echo edge_literal = $&edge_literal
echo edge_parameter = $&edge_parameter
echo inside_literal = $&inside_literal
echo inside_parameter = $&inside_parameter
.endc
.end
