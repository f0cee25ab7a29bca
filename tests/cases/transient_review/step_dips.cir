Vin VIN 0 pwl(0 0 1u {vdd})
Vref VREF 0 1.2
xdut VIN VOUT VOUT VREF 0 ldo
Bload VOUT 0 I = (100u + 9.9m*min(max((time - 31u)/100n, 0), 1))*min(1, max(0, V(VOUT)/0.6))
Cload VOUT 0 100p
.control
set num_threads=1
tran 1n 40u uic
wrdata step_dips.txt v(vout)
.endc
