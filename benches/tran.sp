* tran.sp    Fretap from power-up, then a 10 GHz tone
.include $ROOT/spice/fretap.spice

.options method=gear reltol=1e-4

* ------------------------------------------------------------------------------
* Supply from a real source, 1 us ramp
* ------------------------------------------------------------------------------
vsup  raw 0 pwl(0 0 1u {vdd})
rsup  raw vdd 0.1

* ------------------------------------------------------------------------------
* Amplifier and output bias tee
* ------------------------------------------------------------------------------
xdut  in out vdd 0 fretap
ltee  vdd out 100n
ctee  out load 100p
rload load 0 50

* ------------------------------------------------------------------------------
* Tone, -20 dBm available from 50 ohm once the bias has settled at 4 us
* ------------------------------------------------------------------------------
vsrc  src 0 dc 0 sin(0 63.25m 10g 4u)
rsrc  src in 50

* A triangle with a corner every picosecond from 4 us forces the time step
* there without slowing the power-up
vtick tick 0 pwl(0 0 1p 1 2p 0) r=0 td=4u
rtick tick 0 1k

* ------------------------------------------------------------------------------
* Sense copies of Rs and R1
* ------------------------------------------------------------------------------
* The reference current and Ic1 are read as voltages across Rs and R1 over
* these copies' resistance at the same corner. Keep their geometry equal to
* Rs in cells/reference.sch and R1 in cells/gain_cell.sch.
vsrs  srs 0 0.14
xsrs  srs 0 0 rppd w=1e-6 l=10e-6 m=1 b=0
vsr1  sr1 0 0.3
xsr1  sr1 0 0 rppd w=12e-6 l=2.21e-6 m=1 b=0

.control
* The core is simulated as extracted, a flat netlist whose inner nets and
* devices take flat names (xref/rsource becomes xref_rsource)
save v(load) v(src) v(vdd) i(vsup) i(vsrs) i(vsr1) v(xdut.xcore.xref_rsource)
+ v(xdut.x1_1) v(xdut.x1_2) v(xdut.x1_3)
+ v(xdut.c2_1) v(xdut.c2_2) v(xdut.c2_3) v(xdut.xlc1.n) v(xdut.xlc2.n) v(xdut.xlc3.n)
tran 1n 4.004u 0 10n

* Idle values over the last 0.5 us before the tone
let rs = -0.14 / i(vsrs)
let r1 = -0.3 / i(vsr1)
let iref = v(xdut.xcore.xref_rsource) / rs
let supply = -v(vdd) * i(vsup)
let ic1_1 = (v(vdd) - v(xdut.x1_1)) / r1
let ic1_2 = (v(vdd) - v(xdut.x1_2)) / r1
let ic1_3 = (v(vdd) - v(xdut.x1_3)) / r1

* Collector currents from the DC drop of the line coils, 1 ohm a nH. Keep
* rcoil and rout equal to lcoll and lcoll_out in spice/fretap.spice.
let rcoil = 0.506
let rout = 0.118
let ic2_1 = (v(xdut.xlc1.n) - v(xdut.c2_1)) / rcoil
let ic2_2 = (v(xdut.xlc2.n) - v(xdut.c2_2)) / rcoil - ic2_1
let ic2_3 = (v(xdut.xlc3.n) - v(xdut.c2_3)) / rout - ic2_1 - ic2_2
meas tran idle_w  avg supply from=3.5u to=3.99u
meas tran iref_a  avg iref   from=3.5u to=3.99u
meas tran ic1_1_a avg ic1_1  from=3.5u to=3.99u
meas tran ic1_2_a avg ic1_2  from=3.5u to=3.99u
meas tran ic1_3_a avg ic1_3  from=3.5u to=3.99u
meas tran ic2_1_a avg ic2_1  from=3.5u to=3.99u
meas tran ic2_2_a avg ic2_2  from=3.5u to=3.99u
meas tran ic2_3_a avg ic2_3  from=3.5u to=3.99u
let idle_power_mw = idle_w * 1e3
let iref_ua = iref_a * 1e6
let ic1_1_ma = ic1_1_a * 1e3
let ic1_2_ma = ic1_2_a * 1e3
let ic1_3_ma = ic1_3_a * 1e3
let ic2_1_ma = ic2_1_a * 1e3
let ic2_2_ma = ic2_2_a * 1e3
let ic2_3_ma = ic2_3_a * 1e3
echo "idle_power_mw = $&idle_power_mw"
echo "iref_ua = $&iref_ua"
echo "ic1_1_ma = $&ic1_1_ma"
echo "ic1_2_ma = $&ic1_2_ma"
echo "ic1_3_ma = $&ic1_3_ma"
echo "ic2_1_ma = $&ic2_1_ma"
echo "ic2_2_ma = $&ic2_2_ma"
echo "ic2_3_ma = $&ic2_3_ma"

* Cell currents over the reference against their design ratios: Ic1 is five
* times Q1r's, fed with 23.75 Iref, and Ic2 ten times Q2r's, fed with 24.25 Iref,
* each less the base currents that the feed supplies at tt
let k1 = 5 * 23.75 / (1 + 16 / 580)
let k2 = 10 * 24.25 / (1 + 31 / 580)
compose bias_error values ic1_1_a/(k1*iref_a)-1 ic1_2_a/(k1*iref_a)-1 ic1_3_a/(k1*iref_a)-1 ic2_1_a/(k2*iref_a)-1 ic2_2_a/(k2*iref_a)-1 ic2_3_a/(k2*iref_a)-1
let bias_error_high_pct = 100 * vecmax(bias_error)
let bias_error_low_pct = 100 * vecmin(bias_error)
echo "bias_error_high_pct = $&bias_error_high_pct"
echo "bias_error_low_pct = $&bias_error_low_pct"

wrdata tone.txt v(load) v(src)
.endc
.end
