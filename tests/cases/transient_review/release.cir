Vin VIN 0 pwl(0 0 1u {vdd})
Vref VREF 0 1.2
xdut VIN VOUT VOUT VREF 0 ldo
.param heavy=1 cload=1f
Bload VOUT 0 I = heavy*(100u + 9.9m*min(max((time - 31u)/100n, 0), 1) - 10m*min(max((time - 40u)/100n, 0), 1))*min(1, max(0, V(VOUT)/0.6))
Cload VOUT 0 {cload}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* no-load level from a power-up without load
alterparam heavy = 0
reset
tran 5n 30u uic
meas tran resting avg v(vout) from=28u to=30u
echo no_load = $&resting
* step at 31 us, release at 40 us
alterparam heavy = 1
foreach capacitance 1f 100p
  alterparam cload = $capacitance
  reset
  tran 1n 60u uic
  if $capacitance = 1f
    wrdata release_1f.txt v(vout) v(xdut.xamplifier.bx)
  else
    wrdata release_100p.txt v(vout) v(xdut.xamplifier.bx)
  end
end
.endc
