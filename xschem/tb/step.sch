v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/vsource.sym} -400 0 0 0 {name=Vin value="pwl(0 0 1u \{vdd\})" savecurrent=false}
C {devices/lab_pin.sym} -400 -30 0 0 {name=l1 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} -400 30 0 0 {name=l2 sig_type=std_logic lab=0}
C {devices/vsource.sym} -300 0 0 0 {name=Vref value=1.2 savecurrent=false}
C {devices/lab_pin.sym} -300 -30 0 0 {name=l3 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} -300 30 0 0 {name=l4 sig_type=std_logic lab=0}
C {ldo.sym} 0 0 0 0 {name=xdut}
C {devices/lab_pin.sym} -100 -40 0 0 {name=l5 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 100 -40 0 1 {name=l6 sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} -100 40 0 0 {name=l7 sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} -100 0 0 0 {name=l8 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 0 80 0 0 {name=l9 sig_type=std_logic lab=0}
C {devices/bsource.sym} 300 0 0 0 {name=Bload VAR=I FUNC="(heavy*(100u + 9.9m*min(max((time - 31u)/100n, 0), 1) - 10m*min(max((time - 40u)/100n, 0), 1)) + light*100u*(hold + (1 - hold)*min(max((time - 31u)/100n, 0), 1)) + train*(low + (10m - low)*u(time - 31u)*u(31u + 10*period - time)*trapezoid(time - 31u - period*floor((time - 31u)/period), period)))*min(1, max(0, V(VOUT)/0.6))" m=1}
C {devices/lab_pin.sym} 300 -30 0 0 {name=l10 sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} 300 30 0 0 {name=l11 sig_type=std_logic lab=0}
C {devices/capa.sym} 400 0 0 0 {name=Cload value=\{cload\} m=1}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l12 sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} 400 30 0 0 {name=l13 sig_type=std_logic lab=0}
C {devices/code_shown.sym} -400 200 0 0 {name=control only_toplevel=false value="
* the load tapers below 0.6 V so that no solution far below ground can carry it
.param cload=1f heavy=1 light=0 hold=0 train=0 low=0 period=1u
* one period of a train, 100 ns edges, high for the first half
.func trapezoid(t, p) \{max(0, min(1, min(t/100n, (p/2 + 100n - t)/100n)))\}
.control
set num_threads=1
* power-up, 30 us at 0.1 mA, step at 31 us, release at 40 us
foreach capacitance 1f 100p
  alterparam cload = $capacitance
  reset
  tran 1n 46u uic
  meas tran before find v(vout) at=30.99u
  if before < 0.6 | before > 2
    echo operating point off the rails before the step
    * an unknown vector is an ngspice error, which voids the run
    let stop = operating_point_off_the_rails
  end
  meas tran lowest min v(vout) from=31u to=34u
  let undershoot = 1000*(before - lowest)
  * level at 10 mA, settled within 1 mV over the last 1 us
  meas tran heavy_level find v(vout) at=39.99u
  meas tran heavy_earlier find v(vout) at=38.99u
  if abs(heavy_level - heavy_earlier) > 1m
    echo VOUT has not settled at 10 mA before the release
    let stop = not_settled_before_the_release
  end
  meas tran highest max v(vout) from=40u to=46u
  meas tran highest_late max v(vout) from=45.5u to=46u
  if highest_late > highest - 0.1m
    echo VOUT still rises at the end of the release run
    let stop = still_rising_after_the_release
  end
  let overshoot = 1000*(highest - heavy_level)
  if $capacitance = 1f
    echo undershoot_mv = $&undershoot
    echo overshoot_mv = $&overshoot
  else
    echo undershoot_cmax_mv = $&undershoot
    echo overshoot_cmax_mv = $&overshoot
  end
end
* load trains, ten periods from 31 us after a power-up at the low current
alterparam heavy = 0
alterparam train = 1
* the worst is a variable, since a vector stays behind in the plot that made it
set train_worst = 0
foreach capacitance 1f 100p
  foreach low 0 100u
    foreach period 1e-6 5e-7
      alterparam cload = $capacitance
      alterparam low = $low
      alterparam period = $period
      reset
      let run_end = 31.2e-6 + 10*$period
      tran 1n $&run_end uic
      let train_end = 31e-6 + 10*$period
      meas tran level find v(vout) at=30.99u
      if level < 0.6 | level > 2
        echo operating point off the rails before the train
        let stop = operating_point_off_the_rails
      end
      meas tran train_high max v(vout) from=31u to=$&train_end
      meas tran train_low min v(vout) from=31u to=$&train_end
      let deviation = 1000*(train_high - level)
      if level - train_low > train_high - level
        let deviation = 1000*(level - train_low)
      end
      echo train at $low A, period $period s, $capacitance: $&deviation mV
      if deviation > $train_worst
        set train_worst = $&deviation
      end
    end
  end
end
echo train_mv = $train_worst
* settling, 0 to 0.1 mA with 100 pF
* final value from a power-up held at 0.1 mA
alterparam train = 0
alterparam light = 1
alterparam hold = 1
alterparam cload = 100p
reset
tran 5n 30u uic
meas tran final avg v(vout) from=28u to=30u
if final < 0.6 | final > 2
  echo operating point off the rails at 0.1 mA
  * an unknown vector is an ngspice error, which voids the run
  let stop = operating_point_off_the_rails
end
echo $&final > settling_final.txt
alterparam hold = 0
reset
tran 5n 47u uic
wrdata settling.txt v(vout)
.endc
"}
