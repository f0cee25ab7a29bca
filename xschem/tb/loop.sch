v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/vsource.sym} -400 0 0 0 {name=Vin value="dc \{vdd\} ac 0" savecurrent=false}
C {devices/lab_pin.sym} -400 -30 0 0 {name=l1 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} -400 30 0 0 {name=l2 sig_type=std_logic lab=0}
C {devices/vsource.sym} -300 0 0 0 {name=Vref value=1.2 savecurrent=false}
C {devices/lab_pin.sym} -300 -30 0 0 {name=l3 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} -300 30 0 0 {name=l4 sig_type=std_logic lab=0}
C {ldo.sym} 0 0 0 0 {name=xdut}
C {devices/lab_pin.sym} -100 -40 0 0 {name=l5 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 100 -40 0 1 {name=l6 sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} -100 40 0 0 {name=l7 sig_type=std_logic lab=SENSE}
C {devices/lab_pin.sym} -100 0 0 0 {name=l8 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 0 80 0 0 {name=l9 sig_type=std_logic lab=0}
C {devices/bsource.sym} 300 0 0 0 {name=Bload VAR=I FUNC="iload*min(1, max(0, V(VOUT)/0.6))" m=1}
C {devices/lab_pin.sym} 300 -30 0 0 {name=l10 sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} 300 30 0 0 {name=l11 sig_type=std_logic lab=0}
C {devices/capa.sym} 400 0 0 0 {name=Cload value=\{cload\} m=1}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l12 sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} 400 30 0 0 {name=l13 sig_type=std_logic lab=0}
C {devices/vsource.sym} 200 200 0 0 {name=Vprobe value="dc 0 ac 0" savecurrent=false}
C {devices/lab_pin.sym} 200 170 0 0 {name=l14 sig_type=std_logic lab=SENSE}
C {devices/lab_pin.sym} 200 230 0 0 {name=l15 sig_type=std_logic lab=VOUT}
C {devices/isource.sym} 300 200 0 0 {name=Iprobe value="dc 0 ac 0"}
C {devices/lab_pin.sym} 300 170 0 0 {name=l16 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 300 230 0 0 {name=l17 sig_type=std_logic lab=SENSE}
C {devices/code_shown.sym} -400 300 0 0 {name=control only_toplevel=false value="
* the load tapers below 0.6 V so that no solution far below ground can carry it
.param iload=0 cload=1f
.control
set num_threads=1
foreach capacitance 1f 100p
  if $capacitance = 1f
    set figure = deg
  else
    set figure = cmax_deg
  end
  foreach load 0 100u 10m
    if $load = 0
      set row = pm_no_load
    end
    if $load = 100u
      set row = pm_light
    end
    if $load = 10m
      set row = pm_heavy
    end
    alterparam iload = $load
    alterparam cload = $capacitance
    * operating point by iteration, else by power-up
    let level = 0
    foreach search 1 2
      reset
      if $search = 1
        optran 1 1 1 100n 10u 0
      else
        optran 0 0 0 50n 60u 20u
      end
      op
      let level = v(vout)
      if level > 1.1 & level < 1.3
        break
      end
      echo no regulating operating point by search $search at load $load with VOUT $&level
    end
    if level < 1.1 | level > 1.3
      * an unknown vector is an ngspice error, which voids the run
      let stop = operating_point_off_the_rails
    end
    alter vin ac = 0
    alter vprobe ac = 1
    alter iprobe ac = 0
    ac dec 10 10 1g
    set voltage_run = $curplot
    alter vprobe ac = 0
    alter iprobe ac = 1
    ac dec 10 10 1g
    * Tian's formula multiplied through by the forward current, which is zero into SENSE
    let tv = -\{$voltage_run\}.v(vout)/\{$voltage_run\}.v(sense)
    let ir = i(vprobe)
    let loop_gain = (ir*(tv + 1) - 1)/(tv*(1 - ir) + 2 - ir)
    let loop_db = db(loop_gain)
    let loop_phase = 180/pi*cph(loop_gain)
    * unwrap so that the phase starts within one half turn of zero
    let turns = floor((loop_phase[0] + 180)/360)
    let loop_phase = loop_phase - 360*turns
    meas ac crossover when loop_db=0 fall=1
    meas ac phase_at_crossover find loop_phase at=crossover
    let margin = 180 + phase_at_crossover
    echo \{$row\}_\{$figure\} = $&margin
    if $load = 10m
      if $capacitance = 1f
        let gain_low = loop_db[0]
        echo gain_heavy_db = $&gain_low
      end
    end
    * supply rejection from VIN with the loop closed
    if $capacitance = 1f
      if $load > 0
        alter iprobe ac = 0
        alter vin ac = 1
        ac dec 10 100 10k
        meas ac rejection find vdb(vout) at=1k
        let psrr = -rejection
        echo psrr_1k_db = $&psrr
      end
    end
  end
end
.endc
"}
