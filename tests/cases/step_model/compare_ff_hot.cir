load step 0.1 to 10 mA in 100 ns at ff, 125 C, VIN 1.95 V, kit pass device and behavioural loop
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ff
.temp 125

.param gm_ea=100u i_limit=8u g_out=10n cc=10p c_out=40p
.param gain=0 standing=5u c_b=1e-18 c_source=50f c_mirror=1e-18 slope=1.3 specific=50u
.param g_clamp=100u v_clamp=0.05 thermal={8.617333262e-5*(125 + 273.15)}
.param rest={2*ln(exp(sqrt(standing/specific)) - 1)}

vin vin 0 1.95
xpass out gate vin vin sky130_fd_pr__pfet_01v8 w=5 l=0.18 nf=1 m=400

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
bmirror gate 0 i = gain*(specific*pow(ln(1 + exp(0.5*(rest + v(mirror)/(slope*thermal)))), 2) - standing)

.control
set num_threads=1
let gains = vector(8)
let standings = vector(8)
let couplings = vector(8)
let mirrors = vector(8)
compose gains values 0 30 30 30 100 30 100 30
compose standings values 5u 0.1u 1.5u 5u 5u 166.667n 50n 166.667n
compose couplings values 1e-18 2p 2p 2p 2p 2p 2p 2p
compose mirrors values 1e-18 1e-18 1e-18 1e-18 1e-18 1e-18 1e-18 155f
let index = 0
while index < 8
  let this_gain = gains[index]
  let this_standing = standings[index]
  let this_coupling = couplings[index]
  let this_mirror = mirrors[index]
  alterparam gain = $&this_gain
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
