ldo start-up over 5 us at tt, 27 C, VIN 1.5 V on an extracted netlist
* Run it from a folder that holds the project's .spiceinit, with LDO_NETLIST set to the
* netlist of cell ldo. The kit's models need the HSPICE mode that the .spiceinit sets.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.include $LDO_NETLIST

Vin VIN 0 pwl(0 0 1u 1.5)
Vref VREF 0 1.2
xdut VIN VOUT VOUT VREF 0 ldo

.control
set num_threads=1
echo "mode $ngbehavior"
* VIN ramps from 0, so the run starts from zero and not from a bias point
tran 5n 5u uic
meas tran vout_end find v(vout) at=5u
.endc
.end
