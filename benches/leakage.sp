* leakage.sp    Supply current of the decoupling alone
.include $ROOT/build/netlist/fretap_core.spice

.options method=gear reltol=1e-4 abstol=1e-14

* ------------------------------------------------------------------------------
* Decoupling leaf on a ramped supply, current from the source
* ------------------------------------------------------------------------------
* The leaf is the core's own schematic, which lvs holds equal to the drawing.
* Gate current is a property of the devices, so no extracted wiring is needed.
vsup   vdd 0 pwl(0 0 1u {vdd})
xdecap vdd 0 decap

.control
save i(vsup) i(vsense)
tran 2n 3u 0 5n
* The thick oxide leaks femtoamps, under the solver's noise, so the current's
* magnitude is printed
meas tran supply_a avg i(vsup) from=2.5u to=3u
let decap_leakage_ua = 1e6 * abs(supply_a)
print decap_leakage_ua
.endc
.end
