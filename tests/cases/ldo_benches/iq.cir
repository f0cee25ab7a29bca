Vin VIN 0 pwl(0 0 1u {vdd})
Vref VREF 0 1.2
xdut VIN VOUT VOUT VREF 0 ldo
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 20n 30u uic
wrdata iq.txt all
.endc
