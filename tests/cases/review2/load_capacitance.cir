load capacitance and phase margin at 0.1 mA, ff, 125 C, VIN 1.95 V
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ff
.temp 125

.param gm_ea=100u cc=10p c_out=40p i_load=100u c_load=0

vin vin 0 1.95
vref ref 0 1.2

xpass out gate vin vin sky130_fd_pr__pfet_01v8 w=10 l=0.18 nf=1 m=200 ad=2.9 as=2.9 pd=20.58 ps=20.58

* behavioural error amplifier
gea 0 gate sense ref {gm_ea}
rea gate mid {100/gm_ea}
vmid mid 0 1.75

ccomp out gate {cc}
cout out 0 {c_out}
rstring out 0 80k
iload out 0 {i_load}
cload out 0 {c_load + 1e-18}

* tian probe
vprobe sense out dc 0 ac 0
iprobe 0 sense dc 0 ac 0

.control
set num_threads=1

foreach load_capacitance 0 200p
  alterparam c_load = $load_capacitance
  reset

  * centre the amplifier output on the operating gate level
  op
  let gate_level = v(gate)
  alter vmid dc = $&gate_level
  op

  * two-pole estimate from the operating point
  let i_pass = -i(vin)
  let gm_pass = @m.xpass.msky130_fd_pr__pfet_01v8[gm]
  let c_gate = @m.xpass.msky130_fd_pr__pfet_01v8[cgg]
  let c_comp = @ccomp[capacitance]
  let c_output = @cout[capacitance] + @cload[capacitance]
  let p2 = gm_pass*c_comp/(c_comp*c_output + c_gate*(c_comp + c_output))
  let rhp_zero = gm_pass/c_comp
  echo "load capacitance $load_capacitance F beside c_out"
  print v(out) v(gate) i_pass gm_pass c_gate c_output p2 rhp_zero

  alter vprobe ac = 1
  alter iprobe ac = 0
  ac dec 10 10 1g
  set voltage_run = $curplot
  alter vprobe ac = 0
  alter iprobe ac = 1
  ac dec 10 10 1g

  * The tian formula is multiplied through by the forward current, because
  * that current is exactly zero while sense draws none.
  let tv = -{$voltage_run}.v(out)/{$voltage_run}.v(sense)
  let ir = i(vprobe)
  let loop_gain = (ir*(tv + 1) - 1)/(tv*(1 - ir) + 2 - ir)
  let loop_db = db(loop_gain)
  let loop_phase = 180/pi*cph(loop_gain)
  meas ac crossover when loop_db=0
  meas ac phase_at_crossover find loop_phase when loop_db=0
  let gain_10hz_db = loop_db[0]
  let margin = 180 + phase_at_crossover
  print gain_10hz_db crossover margin
end
.endc
.end
