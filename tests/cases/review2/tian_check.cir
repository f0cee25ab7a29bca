tian probe arithmetic on a loop of known gain
* forward input of 1k at sense, return of -10 v(sense) behind 1k, so the loop gain is 10 * 1k / 2k = 5
rforward sense 0 1k
ereturn source 0 sense 0 -10
rreturn source out 1k

* tian probe
vprobe sense out dc 0 ac 1
iprobe 0 sense dc 0 ac 0

.control
set num_threads=1
ac lin 1 1k 1k
set voltage_run = $curplot
alter vprobe ac = 0
alter iprobe ac = 1
ac lin 1 1k 1k
let tv = -{$voltage_run}.v(out)/{$voltage_run}.v(sense)
let ir = i(vprobe)
let loop_gain = (ir*(tv + 1) - 1)/(tv*(1 - ir) + 2 - ir)
print loop_gain
.endc
.end
