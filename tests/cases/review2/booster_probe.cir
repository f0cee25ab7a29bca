booster path and the loop probe at ff, 125 C, VIN 1.95 V
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ff
.temp 125

.param gm_ea=100u cc=10p c_out=40p i_load=100u
.param mirror=30 gm_boost=0.12m c_boost=2p booster_at_out=1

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

* linear booster
* The detector source sits at 1/gm_detector, so the coupling is a high-pass at gm_boost/(mirror c_boost).
cboost_out out detector {c_boost*booster_at_out + 1e-18}
cboost_sense sense detector {c_boost*(1 - booster_at_out) + 1e-18}
rdetector detector 0 {mirror/gm_boost}
gboost 0 gate detector 0 {gm_boost}

* tian probe
vprobe sense out dc 0 ac 0
iprobe 0 sense dc 0 ac 0

.control
set num_threads=1

foreach load 100u 0
  foreach at_out 1 0
    alterparam i_load = $load
    alterparam booster_at_out = $at_out
    reset

    * centre the amplifier output on the operating gate level
    op
    let gate_level = v(gate)
    alter vmid dc = $&gate_level
    op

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
    let margin = 180 + phase_at_crossover
    if $at_out = 1
      echo "load $load A, booster on out, probe opens the amplifier path only"
    else
      echo "load $load A, booster on sense, probe opens both paths"
    end
    print crossover margin

    * closed-loop poles of the plan's wiring
    if $at_out = 1
      alter vprobe ac = 0
      alter iprobe ac = 0
      pz out 0 out 0 cur pol
      print all
    end
  end
end
.endc
.end
