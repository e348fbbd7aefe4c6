* ratings.sp    Settled strip, rail and junction loads from power-up
.include $ROOT/spice/fretap.spice

.options method=gear reltol=1e-4

* ------------------------------------------------------------------------------
* Supply from a real source, 1 us ramp, as in the tran bench
* ------------------------------------------------------------------------------
vsup  raw 0 pwl(0 0 1u {vdd})
rsup  raw vdd 0.1

* ------------------------------------------------------------------------------
* Amplifier with its supply and ground currents sensed, output bias tee
* ------------------------------------------------------------------------------
vvdd  vdd vddcore 0
vvss  vsscore 0 0
xdut  in out vddcore vsscore fretap
rsrc  in 0 50
ltee  vdd out 100n
ctee  out load 100p
rload load 0 50

* ------------------------------------------------------------------------------
* Sense copies, one for each strip geometry
* ------------------------------------------------------------------------------
* Each strip's current is its voltage over a copy's resistance at the same
* corner. Keep the geometries equal to cells/gain_cell.sch, cells/reference.sch,
* cells/replica.sch and Rline in spice/fretap_core.spice.
vsr1   sr1 0 0.3
xsr1   sr1 0 0 rppd w=12e-6 l=2.21e-6 m=1 b=0
vsre1  sre1 0 0.05
xsre1  sre1 0 0 rsil w=3e-6 l=18.25e-6 m=1 b=0
vsre2  sre2 0 0.05
xsre2  sre2 0 0 rsil w=3e-6 l=20.18e-6 m=1 b=0
vsrt   srt 0 0.01
xsrt   srt 0 0 rppd w=4e-6 l=0.66e-6 m=1 b=0
vsrl   srl 0 0.01
xsrl   srl 0 0 rppd w=1e-6 l=1.46e-6 m=1 b=0
vsrs   srs 0 0.14
xsrs   srs 0 0 rppd w=1e-6 l=10e-6 m=1 b=0

.control
* The core is simulated as extracted, a flat netlist whose inner nets take
* flat names (xcell1/e1 becomes xcell1_e1)
save i(vsup) i(vvdd) i(vvss) i(vsr1) i(vsre1) i(vsre2) i(vsrt) i(vsrl) i(vsrs)
+ v(vddcore) v(xdut.vline) v(xdut.xcore.vb1) v(xdut.xcore.vb2)
+ v(xdut.xcore.xref_rsource) v(xdut.xcore.xrep_e1r) v(xdut.xcore.xrep_e2r)
+ v(xdut.xcore.xrep_b1r) v(xdut.xcore.xrep_b2r)
+ v(xdut.x1_1) v(xdut.x1_2) v(xdut.x1_3) v(xdut.c2_1) v(xdut.c2_2) v(xdut.c2_3)
+ v(xdut.xlc1.n) v(xdut.xlc2.n) v(xdut.xlc3.n)
+ v(xdut.xcore.xcell1_e1) v(xdut.xcore.xcell2_e1) v(xdut.xcore.xcell3_e1)
+ v(xdut.xcore.xcell1_e2) v(xdut.xcore.xcell2_e2) v(xdut.xcore.xcell3_e2)
+ v(xdut.xcore.xcell1_b2) v(xdut.xcore.xcell2_b2) v(xdut.xcore.xcell3_b2)
+ v(xdut.xcore.xcell1_bypass) v(xdut.xcore.xcell2_bypass) v(xdut.xcore.xcell3_bypass)
tran 1n 3.99u 0 10n

* Copies' resistances
let r1 = -0.3 / i(vsr1)
let re1 = -0.05 / i(vsre1)
let re2 = -0.05 / i(vsre2)
let rt = -0.01 / i(vsrt)
let rline = -0.01 / i(vsrl)
let rs = -0.14 / i(vsrs)

* Settled values over the last 0.5 us
meas tran vdd_v   avg v(vddcore) from=3.5u to=3.99u
meas tran vdd_a   avg i(vvdd) from=3.5u to=3.99u
meas tran vss_a   avg i(vvss) from=3.5u to=3.99u
meas tran r1_ohm  avg r1 from=3.5u to=3.99u
meas tran re1_ohm avg re1 from=3.5u to=3.99u
meas tran re2_ohm avg re2 from=3.5u to=3.99u
meas tran rt_ohm  avg rt from=3.5u to=3.99u
meas tran rl_ohm  avg rline from=3.5u to=3.99u
meas tran rs_ohm  avg rs from=3.5u to=3.99u
meas tran vb1_v   avg v(xdut.xcore.vb1) from=3.5u to=3.99u
meas tran vb2_v   avg v(xdut.xcore.vb2) from=3.5u to=3.99u
meas tran vline_v avg v(xdut.vline) from=3.5u to=3.99u
meas tran rsrc_v  avg v(xdut.xcore.xref_rsource) from=3.5u to=3.99u
meas tran e1r_v   avg v(xdut.xcore.xrep_e1r) from=3.5u to=3.99u
meas tran e2r_v   avg v(xdut.xcore.xrep_e2r) from=3.5u to=3.99u
meas tran b1r_v   avg v(xdut.xcore.xrep_b1r) from=3.5u to=3.99u
meas tran b2r_v   avg v(xdut.xcore.xrep_b2r) from=3.5u to=3.99u
meas tran x1_1_v  avg v(xdut.x1_1) from=3.5u to=3.99u
meas tran x1_2_v  avg v(xdut.x1_2) from=3.5u to=3.99u
meas tran x1_3_v  avg v(xdut.x1_3) from=3.5u to=3.99u
meas tran c2_1_v  avg v(xdut.c2_1) from=3.5u to=3.99u
meas tran c2_2_v  avg v(xdut.c2_2) from=3.5u to=3.99u
meas tran c2_3_v  avg v(xdut.c2_3) from=3.5u to=3.99u
meas tran lc1_v   avg v(xdut.xlc1.n) from=3.5u to=3.99u
meas tran lc2_v   avg v(xdut.xlc2.n) from=3.5u to=3.99u
meas tran lc3_v   avg v(xdut.xlc3.n) from=3.5u to=3.99u
meas tran e1_1_v  avg v(xdut.xcore.xcell1_e1) from=3.5u to=3.99u
meas tran e1_2_v  avg v(xdut.xcore.xcell2_e1) from=3.5u to=3.99u
meas tran e1_3_v  avg v(xdut.xcore.xcell3_e1) from=3.5u to=3.99u
meas tran e2_1_v  avg v(xdut.xcore.xcell1_e2) from=3.5u to=3.99u
meas tran e2_2_v  avg v(xdut.xcore.xcell2_e2) from=3.5u to=3.99u
meas tran e2_3_v  avg v(xdut.xcore.xcell3_e2) from=3.5u to=3.99u
meas tran b2_1_v  avg v(xdut.xcore.xcell1_b2) from=3.5u to=3.99u
meas tran b2_2_v  avg v(xdut.xcore.xcell2_b2) from=3.5u to=3.99u
meas tran b2_3_v  avg v(xdut.xcore.xcell3_b2) from=3.5u to=3.99u
meas tran bp_1_v  avg v(xdut.xcore.xcell1_bypass) from=3.5u to=3.99u
meas tran bp_2_v  avg v(xdut.xcore.xcell2_bypass) from=3.5u to=3.99u
meas tran bp_3_v  avg v(xdut.xcore.xcell3_bypass) from=3.5u to=3.99u

* Collector currents from the DC drop of the line coils, 1 ohm a nH. Keep
* rcoil and rout equal to lcoll and lcoll_out in spice/fretap.spice.
let rcoil = 0.506
let rout = 0.118
let ic2_1 = (lc1_v - c2_1_v) / rcoil
let ic2_2 = (lc2_v - c2_2_v) / rcoil - ic2_1
let ic2_3 = (lc3_v - c2_3_v) / rout - ic2_1 - ic2_2

* Loads for the post, one line each: kind, name, cell, value in A or W.
* Rb1r and Rb2r are chains of 15 Rline and 20 Rt strips, each strip carrying
* the whole replica base current.
let rb1_n = 15
let rb2_n = 20
let ir1_1 = (vdd_v - x1_1_v) / r1_ohm
let ir1_2 = (vdd_v - x1_2_v) / r1_ohm
let ir1_3 = (vdd_v - x1_3_v) / r1_ohm
let ib2_1 = (bp_1_v - b2_1_v) / rt_ohm
let ib2_2 = (bp_2_v - b2_2_v) / rt_ohm
let ib2_3 = (bp_3_v - b2_3_v) / rt_ohm
let ire1_1 = e1_1_v / re1_ohm
let ire1_2 = e1_2_v / re1_ohm
let ire1_3 = e1_3_v / re1_ohm
let ire2_1 = e2_1_v / re2_ohm
let ire2_2 = e2_2_v / re2_ohm
let ire2_3 = e2_3_v / re2_ohm
let iriso_1 = (vb2_v - bp_1_v) / rt_ohm
let iriso_2 = (vb2_v - bp_2_v) / rt_ohm
let iriso_3 = (vb2_v - bp_3_v) / rt_ohm
let ire1r = e1r_v / re1_ohm
let ire2r = e2r_v / re2_ohm
let irb1r = (vb1_v - b1r_v) / (rb1_n * rl_ohm)
let irb2r = (vb2_v - b2r_v) / (rb2_n * rt_ohm)
let irline = (vb1_v - vline_v) / rl_ohm
let irs = rsrc_v / rs_ohm
let pq1_1 = ir1_1 * (x1_1_v - e1_1_v)
let pq1_2 = ir1_2 * (x1_2_v - e1_2_v)
let pq1_3 = ir1_3 * (x1_3_v - e1_3_v)
let pq2_1 = ic2_1 * (c2_1_v - e2_1_v) + ib2_1 * (b2_1_v - e2_1_v)
let pq2_2 = ic2_2 * (c2_2_v - e2_2_v) + ib2_2 * (b2_2_v - e2_2_v)
let pq2_3 = ic2_3 * (c2_3_v - e2_3_v) + ib2_3 * (b2_3_v - e2_3_v)

* Replicas are diodes, collector on vb1 or vb2; the emitter current times Vce
* overstates their dissipation by the base current's share, a few percent
let pq1r = ire1r * (vb1_v - e1r_v)
let pq2r = ire2r * (vb2_v - e2r_v)

echo "strip r1 1 $&ir1_1"          > loads.txt
echo "strip r1 2 $&ir1_2"         >> loads.txt
echo "strip r1 3 $&ir1_3"         >> loads.txt
echo "strip re1 1 $&ire1_1"       >> loads.txt
echo "strip re1 2 $&ire1_2"       >> loads.txt
echo "strip re1 3 $&ire1_3"       >> loads.txt
echo "strip re2 1 $&ire2_1"       >> loads.txt
echo "strip re2 2 $&ire2_2"       >> loads.txt
echo "strip re2 3 $&ire2_3"       >> loads.txt
echo "strip rt 1 $&ib2_1"         >> loads.txt
echo "strip rt 2 $&ib2_2"         >> loads.txt
echo "strip rt 3 $&ib2_3"         >> loads.txt
echo "strip riso 1 $&iriso_1"     >> loads.txt
echo "strip riso 2 $&iriso_2"     >> loads.txt
echo "strip riso 3 $&iriso_3"     >> loads.txt
echo "strip re1r 0 $&ire1r"       >> loads.txt
echo "strip re2r 0 $&ire2r"       >> loads.txt
echo "strip rb1r 0 $&irb1r"       >> loads.txt
echo "strip rb2r 0 $&irb2r"       >> loads.txt
echo "strip rline 0 $&irline"     >> loads.txt
echo "strip rs 0 $&irs"           >> loads.txt
echo "collector q1 1 $&ir1_1"     >> loads.txt
echo "collector q1 2 $&ir1_2"     >> loads.txt
echo "collector q1 3 $&ir1_3"     >> loads.txt
echo "collector q2 1 $&ic2_1"     >> loads.txt
echo "collector q2 2 $&ic2_2"     >> loads.txt
echo "collector q2 3 $&ic2_3"     >> loads.txt
echo "power q1 1 $&pq1_1"         >> loads.txt
echo "power q1 2 $&pq1_2"         >> loads.txt
echo "power q1 3 $&pq1_3"         >> loads.txt
echo "power q2 1 $&pq2_1"         >> loads.txt
echo "power q2 2 $&pq2_2"         >> loads.txt
echo "power q2 3 $&pq2_3"         >> loads.txt
echo "power q1r 0 $&pq1r"         >> loads.txt
echo "power q2r 0 $&pq2r"         >> loads.txt
echo "rail vdd 0 $&vdd_a"         >> loads.txt
echo "rail vss 0 $&vss_a"         >> loads.txt
.endc
.end
