Vin VIN 0 pwl(0 0 1u {vdd})
Vref VREF 0 1.2
xdut VIN VOUT VOUT VREF 0 ldo
.param low=0 period=5e-7
.func trapezoid(t, p) {max(0, min(1, min(t/100n, (p/2 + 100n - t)/100n)))}
Bload VOUT 0 I = (low + (10m - low)*u(time - 31u)*u(31u + 10*period - time)*trapezoid(time - 31u - period*floor((time - 31u)/period), period))*min(1, max(0, V(VOUT)/0.6))
Cload VOUT 0 100p
.control
set num_threads=1
tran 1n 36.2u uic
wrdata train.txt v(vout)
.endc
