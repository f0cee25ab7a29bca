load step 0.1 to 10 mA in 100 ns at ff, 125 C, VIN 1.95 V, kit pass device and behavioural loop
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ff
.temp 125

.param gm_ea=100u i_limit=8u g_out=10n cc=10p c_out=40p
.param balanced_gain=0 dead_gain=0 ratio=2 standing=5u c_b=1e-18 c_source=50f c_mirror=1e-18
.param slope=1.3 specific=50u g_clamp=100u v_clamp=0.05 thermal={8.617333262e-5*(125 + 273.15)}
.param rest={2*ln(exp(sqrt(standing/specific)) - 1)}

vin vin 0 1.95
xpass out gate vin vin sky130_fd_pr__pfet_01v8 w=5.745 l=0.2 nf=1 m=400

* error amplifier, tanh-limited transconductance with output conductance to a centred level
bea 0 gate i = i_limit*tanh(gm_ea*(v(out) - 1.2)/i_limit)
rea gate mid {1/g_out}
vmid mid 0 1.6

ccomp out gate {cc}
cout out 0 {c_out}
rstring out 0 80k
iload out 0 pwl(0 100u 200n 100u 300n 10m)

* booster, nodes s and mirror hold the deviation of the detector source and mirror input
* from their rest levels
cb out s {c_b}
cs s 0 {c_source}
ibias s 0 {standing}
bdetector 0 s i = specific*pow(ln(1 + exp(0.5*(rest - v(s)/(slope*thermal)))), 2)
bclamp s 0 i = g_clamp*uramp(v(s) - v_clamp)
bfeed 0 mirror i = specific*pow(ln(1 + exp(0.5*(rest - v(s)/(slope*thermal)))), 2)
bdiode mirror 0 i = specific*pow(ln(1 + exp(0.5*(rest + v(mirror)/(slope*thermal)))), 2)
cm mirror 0 {c_mirror}

* balanced mirror, the standing part returned by a matched pull-up
bmirror gate 0 i = balanced_gain*(specific*pow(ln(1 + exp(0.5*(rest + v(mirror)/(slope*thermal)))), 2) - standing)

* dead-zone mirror, ratio times the standing current removed ahead of the gain
bdead gate 0 i = dead_gain*uramp(specific*pow(ln(1 + exp(0.5*(rest + v(mirror)/(slope*thermal)))), 2) - ratio*standing)

.control
set num_threads=1
echo "mode $ngbehavior"
let gains = vector(11)
let ratios = vector(11)
let standings = vector(11)
let couplings = vector(11)
let mirrors = vector(11)
compose gains values 0 30 30 30 100 30 100 30 30 16 16
compose ratios values 1 1 1 1 1 1 1 1 2 2 2
compose standings values 5u 0.1u 1.5u 5u 5u 166.667n 50n 166.667n 5u 3u 3u
compose couplings values 1e-18 2p 2p 2p 2p 2p 2p 2p 2p 5.4684p 5.4684p
compose mirrors values 1e-18 1e-18 1e-18 1e-18 1e-18 1e-18 1e-18 155f 1e-18 1e-18 85f
let index = 0
while index < 11
  let this_gain = gains[index]
  let this_ratio = ratios[index]
  let this_standing = standings[index]
  let this_coupling = couplings[index]
  let this_mirror = mirrors[index]
  if this_ratio > 1
    alterparam balanced_gain = 0
    alterparam dead_gain = $&this_gain
  else
    alterparam balanced_gain = $&this_gain
    alterparam dead_gain = 0
  end
  alterparam ratio = $&this_ratio
  alterparam standing = $&this_standing
  alterparam c_b = $&this_coupling
  alterparam c_mirror = $&this_mirror
  reset

  * centre the amplifier's rest level on the gate level at 0.1 mA
  op
  let level = v(gate)
  alter vmid dc = $&level
  tran 0.05n 1.5u
  meas tran v_start find v(out) at=199n
  meas tran v_low min v(out) from=200n to=1.5u
  meas tran t_low min_at v(out) from=200n to=1.5u
  let undershoot_mv = 1000*(v_start - v_low)
  let minimum_ns = 1e9*(t_low - 200n)
  echo "figures case $&index undershoot_mv $&undershoot_mv minimum_ns $&minimum_ns"
  let index = index + 1
end
.endc
.end
