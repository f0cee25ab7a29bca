ldo load step 0.1 to 10 mA at ss, 125 C, VIN 1.5 V on an extracted netlist
* Run it from a folder that holds the project's .spiceinit, with LDO_NETLIST set to the
* netlist of cell ldo. This is the step bench's first event, shortened to a 12 us power-up.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
.temp 125
.options klu
.include $LDO_NETLIST

Vin VIN 0 pwl(0 0 1u 1.5)
Vref VREF 0 1.2
xdut VIN VOUT VOUT VREF 0 ldo
Bload VOUT 0 I=(100u + 9.9m*min(max((time - 12u)/100n, 0), 1))*min(1, max(0, V(VOUT)/0.6))

.control
set num_threads=1
echo "mode $ngbehavior"
tran 1n 15u uic
meas tran before find v(vout) at=11.99u
meas tran lowest min v(vout) from=12u to=15u
let undershoot_mv = 1000*(before - lowest)
if before < 1.15 | before > 1.25
  echo operating point off the rails before the step
else
  echo undershoot_mv = $&undershoot_mv
end
.endc
.end
