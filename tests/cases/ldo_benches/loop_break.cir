Vin VIN 0 dc {vdd} ac 0
Vref VREF 0 1.2
xdut VIN VOUT SENSE VREF 0 ldo
Bload VOUT 0 I = iload*min(1, max(0, V(VOUT)/0.6))
Cload VOUT 0 {cload}
* the loop opens at SENSE for ac and stays closed for the operating point
Lbreak VOUT SENSE 1T
Cinject SENSE DRIVE 1T
Vdrive DRIVE 0 dc 0 ac 1
* A second amplifier puts the real SENSE input back on VOUT, since the inductor hides it
* from VOUT at ac. Its output is held at the gate's level so that it sits at the same point.
xreplica VIN REPLICA_GATE VOUT VREF 0 ldo_amplifier
Ereplica REPLICA_GATE 0 xdut.gate 0 1
* 1 aF until the gate-held run below makes it 1 TF
Cgate_hold xdut.gate 0 1e-18
.control
set num_threads=1
set wr_singlescale
op
let vout_op = v(vout)
echo vout_op = $&vout_op
ac dec 100 10 1g
wrdata loop_gain.txt -v(vout)/v(sense)
ac lin 1 1k 1k
let loop_1k = -v(vout)/v(sense)
let loop_1k_real = real(loop_1k)
let loop_1k_imag = imag(loop_1k)
echo loop_1k_real = $&loop_1k_real
echo loop_1k_imag = $&loop_1k_imag
* supply gain with the amplifier's input held
alter vdrive ac = 0
alter vin ac = 1
ac lin 1 1k 1k
let open_real = real(v(vout)/v(vin))
let open_imag = imag(v(vout)/v(vin))
echo open_real = $&open_real
echo open_imag = $&open_imag
* supply gain with the gate held
alter cgate_hold c = 1e12
ac lin 1 1k 1k
let held_real = real(v(vout)/v(vin))
let held_imag = imag(v(vout)/v(vin))
let held_gate = mag(v(xdut.gate))
echo held_real = $&held_real
echo held_imag = $&held_imag
echo held_gate = $&held_gate
.endc
