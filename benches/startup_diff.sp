Differential Fretap power-up from a slow and a fast supply ramp
* ------------------------------------------------------------------------------
* startup_diff.sp    Shared bias start-up of six cells and supply peak
* ------------------------------------------------------------------------------
.include $ROOT/spice/fretap_diff.spice

* The default reltol: at 1e-4 the slow ramp at ss_hot took steps of 1 ns after
* the reference started, and the run over 30 minutes
.options method=gear

* ------------------------------------------------------------------------------
* Amplifier on a ramped supply
* ------------------------------------------------------------------------------
* One copy is run twice, on the fast ramp and then on the 100 us ramp, because
* with both copies in one run the step after the slow ramp's corner can stay
* near 1 ns at ss_hot, for well over 30 minutes.
.param tramp=100n
vramp    rawramp 0 pwl(0 0 {tramp} {vdd})
rramp    rawramp vddramp 0.1
xdut     inp inn outp outn vddramp 0 fretap_diff
rinp     inp 0 50
rinn     inn 0 50
vtee     vddramp tee 0
lteep    tee outp 100n
cteep    outp loadp 100p
rldp     loadp 0 50
lteen    tee outn 100n
cteen    outn loadn 100p
rldn     loadn 0 50

* ------------------------------------------------------------------------------
* Sense resistor copy
* ------------------------------------------------------------------------------
* The reference current is read as the voltage across its source resistor
* (rppd, 1 x 10 um) over this copy's resistance at the same corner. Keep the
* geometry equal to the resistor in cells/reference.sch.
vsense   sense 0 0.14
xrsense  sense 0 0 rppd w=1e-6 l=10e-6 m=1 b=0

.control
* The core is simulated as extracted, a flat netlist whose inner nets and
* devices take flat names (xref/rsource becomes xref_rsource)
save i(vramp) i(vsense) i(vtee) v(xdut.xcore.xref_rsource)
+ v(xdut.xcore.vb1) v(xdut.xcore.vb2)

* Fast ramp: settled values over the last 10 us, peak over the whole run
tran 10n 150u 0 500n uic
let rsense = -0.14 / i(vsense)
let iref = v(xdut.xcore.xref_rsource) / rsense
let supply = -i(vramp)
meas tran iref_fast      avg iref   from=140u to=150u
meas tran supply_peak    max supply from=0 to=150u
meas tran supply_settled avg supply from=140u to=150u
meas tran vb1_fast avg v(xdut.xcore.vb1) from=140u to=150u
meas tran vb2_fast avg v(xdut.xcore.vb2) from=140u to=150u
meas tran itee_fast avg i(vtee) from=140u to=150u
set iref_fast = $&iref_fast
set supply_peak = $&supply_peak
set supply_settled = $&supply_settled
set vb1_fast = $&vb1_fast
set vb2_fast = $&vb2_fast
set itee_fast = $&itee_fast

* Slow ramp: settled values over the last 10 us
alterparam tramp=100u
reset
tran 10n 150u 0 500n uic
let rsense = -0.14 / i(vsense)
let iref = v(xdut.xcore.xref_rsource) / rsense
meas tran iref_slow avg iref from=140u to=150u
meas tran vb1_slow avg v(xdut.xcore.vb1) from=140u to=150u
meas tran vb2_slow avg v(xdut.xcore.vb2) from=140u to=150u
meas tran itee_slow avg i(vtee) from=140u to=150u
let iref_fast = $iref_fast
let supply_peak = $supply_peak
let supply_settled = $supply_settled
let vb1_fast = $vb1_fast
let vb2_fast = $vb2_fast
let itee_fast = $itee_fast

* Design values at tt. Ic2 is a sixth of the two bias tees' current, against
* ten times Q2r's feed of 24.25 Iref less the base currents it supplies at tt.
let iref_design = 52e-6
let vb1_design = 0.96
let vb2_design = 0.95
let ic2_ratio = 10 * 24.25 / (1 + 31 / 580)
let ic2_slow = itee_slow / 6
let ic2_fast = itee_fast / 6

echo "iref_slow $&iref_slow"                > startup.txt
echo "iref_fast $&iref_fast"               >> startup.txt
echo "iref_design $&iref_design"           >> startup.txt
echo "supply_peak $&supply_peak"           >> startup.txt
echo "supply_settled $&supply_settled"     >> startup.txt
echo "vb1_slow $&vb1_slow"                 >> startup.txt
echo "vb1_fast $&vb1_fast"                 >> startup.txt
echo "vb1_design $&vb1_design"             >> startup.txt
echo "vb2_slow $&vb2_slow"                 >> startup.txt
echo "vb2_fast $&vb2_fast"                 >> startup.txt
echo "vb2_design $&vb2_design"             >> startup.txt
echo "ic2_slow $&ic2_slow"                 >> startup.txt
echo "ic2_fast $&ic2_fast"                 >> startup.txt
echo "ic2_ratio $&ic2_ratio"               >> startup.txt

let iref_slow_ua = iref_slow * 1e6
let iref_fast_ua = iref_fast * 1e6
let supply_peak_ma = supply_peak * 1e3
let supply_settled_ma = supply_settled * 1e3
echo "iref_slow_ua = $&iref_slow_ua"
echo "iref_fast_ua = $&iref_fast_ua"
echo "supply_peak_ma = $&supply_peak_ma"
echo "supply_settled_ma = $&supply_settled_ma"
.endc
.end
