Differential Fretap power-up from a slow and a fast supply ramp
* ------------------------------------------------------------------------------
* startup_diff.sp    Shared bias start-up of six cells and supply peak
* ------------------------------------------------------------------------------
.include $ROOT/spice/fretap_diff.spice

* The default reltol: at 1e-4 the slow ramp at ss_hot took steps of 1 ns after
* the reference started, and the run over 30 minutes
.options method=gear

* ------------------------------------------------------------------------------
* Slow copy, 100 us supply ramp
* ------------------------------------------------------------------------------
vslow      rawslow 0 pwl(0 0 100u {vdd})
rslow      rawslow vddslow 0.1
xslow      inpslow innslow outpslow outnslow vddslow 0 fretap_diff
rinpslow   inpslow 0 50
rinnslow   innslow 0 50
vteeslow   vddslow teeslow 0
lteepslow  teeslow outpslow 100n
cteepslow  outpslow loadpslow 100p
rldpslow   loadpslow 0 50
lteenslow  teeslow outnslow 100n
cteenslow  outnslow loadnslow 100p
rldnslow   loadnslow 0 50

* ------------------------------------------------------------------------------
* Fast copy, 100 ns supply ramp
* ------------------------------------------------------------------------------
vfast      rawfast 0 pwl(0 0 100n {vdd})
rfast      rawfast vddfast 0.1
xfast      inpfast innfast outpfast outnfast vddfast 0 fretap_diff
rinpfast   inpfast 0 50
rinnfast   innfast 0 50
vteefast   vddfast teefast 0
lteepfast  teefast outpfast 100n
cteepfast  outpfast loadpfast 100p
rldpfast   loadpfast 0 50
lteenfast  teefast outnfast 100n
cteenfast  outnfast loadnfast 100p
rldnfast   loadnfast 0 50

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
save i(vslow) i(vfast) i(vsense) i(vteeslow) i(vteefast)
+ v(xslow.xcore.xref_rsource) v(xfast.xcore.xref_rsource)
+ v(xslow.xcore.vb1) v(xfast.xcore.vb1) v(xslow.xcore.vb2) v(xfast.xcore.vb2)
tran 10n 150u 0 500n uic

* Settled values over the last 10 us, peak over the whole run
let rsense = -0.14 / i(vsense)
let islow = v(xslow.xcore.xref_rsource) / rsense
let ifast = v(xfast.xcore.xref_rsource) / rsense
let supply = -i(vfast)
meas tran iref_slow      avg islow  from=140u to=150u
meas tran iref_fast      avg ifast  from=140u to=150u
meas tran supply_peak    max supply from=0 to=150u
meas tran supply_settled avg supply from=140u to=150u
meas tran vb1_slow avg v(xslow.xcore.vb1) from=140u to=150u
meas tran vb1_fast avg v(xfast.xcore.vb1) from=140u to=150u
meas tran vb2_slow avg v(xslow.xcore.vb2) from=140u to=150u
meas tran vb2_fast avg v(xfast.xcore.vb2) from=140u to=150u
meas tran itee_slow avg i(vteeslow) from=140u to=150u
meas tran itee_fast avg i(vteefast) from=140u to=150u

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
