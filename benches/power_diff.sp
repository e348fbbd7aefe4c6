* power_diff.sp    Settled currents and strip loads of differential Fretap from power-up
.include $ROOT/spice/fretap_diff.spice

.options method=gear

* ------------------------------------------------------------------------------
* Supply from a real source, 1 us ramp, as in the ratings bench
* ------------------------------------------------------------------------------
vsup  raw 0 pwl(0 0 1u {vdd})
rsup  raw vdd 0.1

* ------------------------------------------------------------------------------
* Amplifier with its supply and ground currents sensed, output bias tees
* ------------------------------------------------------------------------------
vvdd   vdd vddcore 0
vvss   vsscore 0 0
xdut   inp inn outp outn vddcore vsscore fretap_diff
rsrcp  inp 0 50
rsrcn  inn 0 50
lteep  vdd outp 100n
cteep  outp loadp 100p
rloadp loadp 0 50
lteen  vdd outn 100n
cteen  outn loadn 100p
rloadn loadn 0 50

* ------------------------------------------------------------------------------
* Sense copies, one for each strip geometry
* ------------------------------------------------------------------------------
* Each strip's current is its voltage over a copy's resistance at the same
* corner. Keep the geometries equal to cells/gain_cell.sch, cells/reference.sch,
* cells/replica.sch and Rline in spice/fretap_diff_core.spice.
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
* flat names (xcellp1/e1 becomes xcellp1_e1)
save i(vsup) i(vvdd) i(vvss) i(vsr1) i(vsre1) i(vsre2) i(vsrt) i(vsrl) i(vsrs)
+ v(vdd) v(vddcore) v(xdut.vline_p) v(xdut.vline_n) v(xdut.xcore.vb1) v(xdut.xcore.vb2) v(xdut.xcore.xref_rsource)
+ v(xdut.xcore.xrepa_e1r) v(xdut.xcore.xrepa_e2r) v(xdut.xcore.xrepa_b1r) v(xdut.xcore.xrepa_b2r) v(xdut.xcore.xrepb_e1r) v(xdut.xcore.xrepb_e2r) v(xdut.xcore.xrepb_b1r) v(xdut.xcore.xrepb_b2r)
+ v(xdut.x1p_1) v(xdut.c2p_1) v(xdut.x1p_2) v(xdut.c2p_2) v(xdut.x1p_3) v(xdut.c2p_3)
+ v(xdut.xlinesp.xlc1.n) v(xdut.xlinesp.xlc2.n) v(xdut.xlinesp.xlc3.n)
+ v(xdut.xcore.xcellp1_e1) v(xdut.xcore.xcellp2_e1) v(xdut.xcore.xcellp3_e1)
+ v(xdut.xcore.xcellp1_e2) v(xdut.xcore.xcellp2_e2) v(xdut.xcore.xcellp3_e2)
+ v(xdut.xcore.xcellp1_b2) v(xdut.xcore.xcellp2_b2) v(xdut.xcore.xcellp3_b2)
+ v(xdut.xcore.xcellp1_bypass) v(xdut.xcore.xcellp2_bypass) v(xdut.xcore.xcellp3_bypass)
+ v(xdut.x1n_1) v(xdut.c2n_1) v(xdut.x1n_2) v(xdut.c2n_2) v(xdut.x1n_3) v(xdut.c2n_3)
+ v(xdut.xlinesn.xlc1.n) v(xdut.xlinesn.xlc2.n) v(xdut.xlinesn.xlc3.n)
+ v(xdut.xcore.xcelln1_e1) v(xdut.xcore.xcelln2_e1) v(xdut.xcore.xcelln3_e1)
+ v(xdut.xcore.xcelln1_e2) v(xdut.xcore.xcelln2_e2) v(xdut.xcore.xcelln3_e2)
+ v(xdut.xcore.xcelln1_b2) v(xdut.xcore.xcelln2_b2) v(xdut.xcore.xcelln3_b2)
+ v(xdut.xcore.xcelln1_bypass) v(xdut.xcore.xcelln2_bypass) v(xdut.xcore.xcelln3_bypass)
tran 10n 3.99u 0 50n

* Copies' resistances
let r1 = -0.3 / i(vsr1)
let re1 = -0.05 / i(vsre1)
let re2 = -0.05 / i(vsre2)
let rt = -0.01 / i(vsrt)
let rline = -0.01 / i(vsrl)
let rs = -0.14 / i(vsrs)
let supply = -v(vdd) * i(vsup)

* Settled values over the last 0.5 us
meas tran idle_w avg supply from=3.5u to=3.99u
meas tran vdd_v avg v(vddcore) from=3.5u to=3.99u
meas tran vdd_a avg i(vvdd) from=3.5u to=3.99u
meas tran vss_a avg i(vvss) from=3.5u to=3.99u
meas tran r1_ohm avg r1 from=3.5u to=3.99u
meas tran re1_ohm avg re1 from=3.5u to=3.99u
meas tran re2_ohm avg re2 from=3.5u to=3.99u
meas tran rt_ohm avg rt from=3.5u to=3.99u
meas tran rl_ohm avg rline from=3.5u to=3.99u
meas tran rs_ohm avg rs from=3.5u to=3.99u
meas tran vb1_v avg v(xdut.xcore.vb1) from=3.5u to=3.99u
meas tran vb2_v avg v(xdut.xcore.vb2) from=3.5u to=3.99u
meas tran vline_p_v avg v(xdut.vline_p) from=3.5u to=3.99u
meas tran vline_n_v avg v(xdut.vline_n) from=3.5u to=3.99u
meas tran rsrc_v avg v(xdut.xcore.xref_rsource) from=3.5u to=3.99u
meas tran e1r_a_v avg v(xdut.xcore.xrepa_e1r) from=3.5u to=3.99u
meas tran e2r_a_v avg v(xdut.xcore.xrepa_e2r) from=3.5u to=3.99u
meas tran b1r_a_v avg v(xdut.xcore.xrepa_b1r) from=3.5u to=3.99u
meas tran b2r_a_v avg v(xdut.xcore.xrepa_b2r) from=3.5u to=3.99u
meas tran e1r_b_v avg v(xdut.xcore.xrepb_e1r) from=3.5u to=3.99u
meas tran e2r_b_v avg v(xdut.xcore.xrepb_e2r) from=3.5u to=3.99u
meas tran b1r_b_v avg v(xdut.xcore.xrepb_b1r) from=3.5u to=3.99u
meas tran b2r_b_v avg v(xdut.xcore.xrepb_b2r) from=3.5u to=3.99u
meas tran x1p_1_v avg v(xdut.x1p_1) from=3.5u to=3.99u
meas tran c2p_1_v avg v(xdut.c2p_1) from=3.5u to=3.99u
meas tran lcp_1_v avg v(xdut.xlinesp.xlc1.n) from=3.5u to=3.99u
meas tran e1p_1_v avg v(xdut.xcore.xcellp1_e1) from=3.5u to=3.99u
meas tran e2p_1_v avg v(xdut.xcore.xcellp1_e2) from=3.5u to=3.99u
meas tran b2p_1_v avg v(xdut.xcore.xcellp1_b2) from=3.5u to=3.99u
meas tran bypassp_1_v avg v(xdut.xcore.xcellp1_bypass) from=3.5u to=3.99u
meas tran x1p_2_v avg v(xdut.x1p_2) from=3.5u to=3.99u
meas tran c2p_2_v avg v(xdut.c2p_2) from=3.5u to=3.99u
meas tran lcp_2_v avg v(xdut.xlinesp.xlc2.n) from=3.5u to=3.99u
meas tran e1p_2_v avg v(xdut.xcore.xcellp2_e1) from=3.5u to=3.99u
meas tran e2p_2_v avg v(xdut.xcore.xcellp2_e2) from=3.5u to=3.99u
meas tran b2p_2_v avg v(xdut.xcore.xcellp2_b2) from=3.5u to=3.99u
meas tran bypassp_2_v avg v(xdut.xcore.xcellp2_bypass) from=3.5u to=3.99u
meas tran x1p_3_v avg v(xdut.x1p_3) from=3.5u to=3.99u
meas tran c2p_3_v avg v(xdut.c2p_3) from=3.5u to=3.99u
meas tran lcp_3_v avg v(xdut.xlinesp.xlc3.n) from=3.5u to=3.99u
meas tran e1p_3_v avg v(xdut.xcore.xcellp3_e1) from=3.5u to=3.99u
meas tran e2p_3_v avg v(xdut.xcore.xcellp3_e2) from=3.5u to=3.99u
meas tran b2p_3_v avg v(xdut.xcore.xcellp3_b2) from=3.5u to=3.99u
meas tran bypassp_3_v avg v(xdut.xcore.xcellp3_bypass) from=3.5u to=3.99u
meas tran x1n_1_v avg v(xdut.x1n_1) from=3.5u to=3.99u
meas tran c2n_1_v avg v(xdut.c2n_1) from=3.5u to=3.99u
meas tran lcn_1_v avg v(xdut.xlinesn.xlc1.n) from=3.5u to=3.99u
meas tran e1n_1_v avg v(xdut.xcore.xcelln1_e1) from=3.5u to=3.99u
meas tran e2n_1_v avg v(xdut.xcore.xcelln1_e2) from=3.5u to=3.99u
meas tran b2n_1_v avg v(xdut.xcore.xcelln1_b2) from=3.5u to=3.99u
meas tran bypassn_1_v avg v(xdut.xcore.xcelln1_bypass) from=3.5u to=3.99u
meas tran x1n_2_v avg v(xdut.x1n_2) from=3.5u to=3.99u
meas tran c2n_2_v avg v(xdut.c2n_2) from=3.5u to=3.99u
meas tran lcn_2_v avg v(xdut.xlinesn.xlc2.n) from=3.5u to=3.99u
meas tran e1n_2_v avg v(xdut.xcore.xcelln2_e1) from=3.5u to=3.99u
meas tran e2n_2_v avg v(xdut.xcore.xcelln2_e2) from=3.5u to=3.99u
meas tran b2n_2_v avg v(xdut.xcore.xcelln2_b2) from=3.5u to=3.99u
meas tran bypassn_2_v avg v(xdut.xcore.xcelln2_bypass) from=3.5u to=3.99u
meas tran x1n_3_v avg v(xdut.x1n_3) from=3.5u to=3.99u
meas tran c2n_3_v avg v(xdut.c2n_3) from=3.5u to=3.99u
meas tran lcn_3_v avg v(xdut.xlinesn.xlc3.n) from=3.5u to=3.99u
meas tran e1n_3_v avg v(xdut.xcore.xcelln3_e1) from=3.5u to=3.99u
meas tran e2n_3_v avg v(xdut.xcore.xcelln3_e2) from=3.5u to=3.99u
meas tran b2n_3_v avg v(xdut.xcore.xcelln3_b2) from=3.5u to=3.99u
meas tran bypassn_3_v avg v(xdut.xcore.xcelln3_bypass) from=3.5u to=3.99u

* Collector currents from the DC drop of the line coils, 1 ohm a nH. Keep
* rcoil and rout equal to lcoll and lcoll_out in spice/fretap.spice.
let rcoil = 0.506
let rout = 0.118
let ic2p_1 = (lcp_1_v - c2p_1_v) / rcoil
let ic2p_2 = (lcp_2_v - c2p_2_v) / rcoil - ic2p_1
let ic2p_3 = (lcp_3_v - c2p_3_v) / rout - ic2p_1 - ic2p_2
let ic1p_1 = (vdd_v - x1p_1_v) / r1_ohm
let ic1p_2 = (vdd_v - x1p_2_v) / r1_ohm
let ic1p_3 = (vdd_v - x1p_3_v) / r1_ohm
let ic2n_1 = (lcn_1_v - c2n_1_v) / rcoil
let ic2n_2 = (lcn_2_v - c2n_2_v) / rcoil - ic2n_1
let ic2n_3 = (lcn_3_v - c2n_3_v) / rout - ic2n_1 - ic2n_2
let ic1n_1 = (vdd_v - x1n_1_v) / r1_ohm
let ic1n_2 = (vdd_v - x1n_2_v) / r1_ohm
let ic1n_3 = (vdd_v - x1n_3_v) / r1_ohm

* Cell currents over the reference against their design ratios, as in the
* tran bench: each replica's feeds carry the base currents of three cells
let iref = rsrc_v / rs_ohm
let k1 = 5 * 23.75 / (1 + 16 / 580)
let k2 = 10 * 24.25 / (1 + 31 / 580)
compose bias_error values ic1p_1/(k1*iref)-1 ic1p_2/(k1*iref)-1 ic1p_3/(k1*iref)-1 ic1n_1/(k1*iref)-1 ic1n_2/(k1*iref)-1 ic1n_3/(k1*iref)-1 ic2p_1/(k2*iref)-1 ic2p_2/(k2*iref)-1 ic2p_3/(k2*iref)-1 ic2n_1/(k2*iref)-1 ic2n_2/(k2*iref)-1 ic2n_3/(k2*iref)-1
let bias_error_high_pct = 100 * vecmax(bias_error)
let bias_error_low_pct = 100 * vecmin(bias_error)
let idle_power_mw = idle_w * 1e3
let iref_ua = iref * 1e6
echo "idle_power_mw = $&idle_power_mw"
echo "iref_ua = $&iref_ua"
let ic1p_1_ma = ic1p_1 * 1e3
let ic2p_1_ma = ic2p_1 * 1e3
echo "ic1p_1_ma = $&ic1p_1_ma"
echo "ic2p_1_ma = $&ic2p_1_ma"
let ic1p_2_ma = ic1p_2 * 1e3
let ic2p_2_ma = ic2p_2 * 1e3
echo "ic1p_2_ma = $&ic1p_2_ma"
echo "ic2p_2_ma = $&ic2p_2_ma"
let ic1p_3_ma = ic1p_3 * 1e3
let ic2p_3_ma = ic2p_3 * 1e3
echo "ic1p_3_ma = $&ic1p_3_ma"
echo "ic2p_3_ma = $&ic2p_3_ma"
let ic1n_1_ma = ic1n_1 * 1e3
let ic2n_1_ma = ic2n_1 * 1e3
echo "ic1n_1_ma = $&ic1n_1_ma"
echo "ic2n_1_ma = $&ic2n_1_ma"
let ic1n_2_ma = ic1n_2 * 1e3
let ic2n_2_ma = ic2n_2 * 1e3
echo "ic1n_2_ma = $&ic1n_2_ma"
echo "ic2n_2_ma = $&ic2n_2_ma"
let ic1n_3_ma = ic1n_3 * 1e3
let ic2n_3_ma = ic2n_3 * 1e3
echo "ic1n_3_ma = $&ic1n_3_ma"
echo "ic2n_3_ma = $&ic2n_3_ma"
echo "bias_error_high_pct = $&bias_error_high_pct"
echo "bias_error_low_pct = $&bias_error_low_pct"

* Loads for the ratings post, one line each: kind, name, cell, value in A or W.
* Rb1r and Rb2r are chains of 15 Rline and 20 Rt strips, each strip carrying
* the whole replica base current.
let rb1_n = 15
let rb2_n = 20
let ir1p_1 = ic1p_1
let ib2p_1 = (bypassp_1_v - b2p_1_v) / rt_ohm
let ire1p_1 = e1p_1_v / re1_ohm
let ire2p_1 = e2p_1_v / re2_ohm
let irisop_1 = (vb2_v - bypassp_1_v) / rt_ohm
let pq1p_1 = ir1p_1 * (x1p_1_v - e1p_1_v)
let pq2p_1 = ic2p_1 * (c2p_1_v - e2p_1_v) + ib2p_1 * (b2p_1_v - e2p_1_v)
let ir1p_2 = ic1p_2
let ib2p_2 = (bypassp_2_v - b2p_2_v) / rt_ohm
let ire1p_2 = e1p_2_v / re1_ohm
let ire2p_2 = e2p_2_v / re2_ohm
let irisop_2 = (vb2_v - bypassp_2_v) / rt_ohm
let pq1p_2 = ir1p_2 * (x1p_2_v - e1p_2_v)
let pq2p_2 = ic2p_2 * (c2p_2_v - e2p_2_v) + ib2p_2 * (b2p_2_v - e2p_2_v)
let ir1p_3 = ic1p_3
let ib2p_3 = (bypassp_3_v - b2p_3_v) / rt_ohm
let ire1p_3 = e1p_3_v / re1_ohm
let ire2p_3 = e2p_3_v / re2_ohm
let irisop_3 = (vb2_v - bypassp_3_v) / rt_ohm
let pq1p_3 = ir1p_3 * (x1p_3_v - e1p_3_v)
let pq2p_3 = ic2p_3 * (c2p_3_v - e2p_3_v) + ib2p_3 * (b2p_3_v - e2p_3_v)
let ir1n_1 = ic1n_1
let ib2n_1 = (bypassn_1_v - b2n_1_v) / rt_ohm
let ire1n_1 = e1n_1_v / re1_ohm
let ire2n_1 = e2n_1_v / re2_ohm
let irison_1 = (vb2_v - bypassn_1_v) / rt_ohm
let pq1n_1 = ir1n_1 * (x1n_1_v - e1n_1_v)
let pq2n_1 = ic2n_1 * (c2n_1_v - e2n_1_v) + ib2n_1 * (b2n_1_v - e2n_1_v)
let ir1n_2 = ic1n_2
let ib2n_2 = (bypassn_2_v - b2n_2_v) / rt_ohm
let ire1n_2 = e1n_2_v / re1_ohm
let ire2n_2 = e2n_2_v / re2_ohm
let irison_2 = (vb2_v - bypassn_2_v) / rt_ohm
let pq1n_2 = ir1n_2 * (x1n_2_v - e1n_2_v)
let pq2n_2 = ic2n_2 * (c2n_2_v - e2n_2_v) + ib2n_2 * (b2n_2_v - e2n_2_v)
let ir1n_3 = ic1n_3
let ib2n_3 = (bypassn_3_v - b2n_3_v) / rt_ohm
let ire1n_3 = e1n_3_v / re1_ohm
let ire2n_3 = e2n_3_v / re2_ohm
let irison_3 = (vb2_v - bypassn_3_v) / rt_ohm
let pq1n_3 = ir1n_3 * (x1n_3_v - e1n_3_v)
let pq2n_3 = ic2n_3 * (c2n_3_v - e2n_3_v) + ib2n_3 * (b2n_3_v - e2n_3_v)
let ire1r_a = e1r_a_v / re1_ohm
let ire2r_a = e2r_a_v / re2_ohm
let irb1r_a = (vb1_v - b1r_a_v) / (rb1_n * rl_ohm)
let irb2r_a = (vb2_v - b2r_a_v) / (rb2_n * rt_ohm)
let pq1r_a = ire1r_a * (vb1_v - e1r_a_v)
let pq2r_a = ire2r_a * (vb2_v - e2r_a_v)
let ire1r_b = e1r_b_v / re1_ohm
let ire2r_b = e2r_b_v / re2_ohm
let irb1r_b = (vb1_v - b1r_b_v) / (rb1_n * rl_ohm)
let irb2r_b = (vb2_v - b2r_b_v) / (rb2_n * rt_ohm)
let pq1r_b = ire1r_b * (vb1_v - e1r_b_v)
let pq2r_b = ire2r_b * (vb2_v - e2r_b_v)
let irlinep = (vb1_v - vline_p_v) / rl_ohm
let irlinen = (vb1_v - vline_n_v) / rl_ohm
let irs = rsrc_v / rs_ohm

echo "strip r1 p1 $&ir1p_1"      > loads.txt
echo "strip re1 p1 $&ire1p_1"    >> loads.txt
echo "strip re2 p1 $&ire2p_1"    >> loads.txt
echo "strip rt p1 $&ib2p_1"      >> loads.txt
echo "strip riso p1 $&irisop_1"  >> loads.txt
echo "collector q1 p1 $&ir1p_1"  >> loads.txt
echo "collector q2 p1 $&ic2p_1"  >> loads.txt
echo "power q1 p1 $&pq1p_1"      >> loads.txt
echo "power q2 p1 $&pq2p_1"      >> loads.txt
echo "strip r1 p2 $&ir1p_2"      >> loads.txt
echo "strip re1 p2 $&ire1p_2"    >> loads.txt
echo "strip re2 p2 $&ire2p_2"    >> loads.txt
echo "strip rt p2 $&ib2p_2"      >> loads.txt
echo "strip riso p2 $&irisop_2"  >> loads.txt
echo "collector q1 p2 $&ir1p_2"  >> loads.txt
echo "collector q2 p2 $&ic2p_2"  >> loads.txt
echo "power q1 p2 $&pq1p_2"      >> loads.txt
echo "power q2 p2 $&pq2p_2"      >> loads.txt
echo "strip r1 p3 $&ir1p_3"      >> loads.txt
echo "strip re1 p3 $&ire1p_3"    >> loads.txt
echo "strip re2 p3 $&ire2p_3"    >> loads.txt
echo "strip rt p3 $&ib2p_3"      >> loads.txt
echo "strip riso p3 $&irisop_3"  >> loads.txt
echo "collector q1 p3 $&ir1p_3"  >> loads.txt
echo "collector q2 p3 $&ic2p_3"  >> loads.txt
echo "power q1 p3 $&pq1p_3"      >> loads.txt
echo "power q2 p3 $&pq2p_3"      >> loads.txt
echo "strip r1 n1 $&ir1n_1"      >> loads.txt
echo "strip re1 n1 $&ire1n_1"    >> loads.txt
echo "strip re2 n1 $&ire2n_1"    >> loads.txt
echo "strip rt n1 $&ib2n_1"      >> loads.txt
echo "strip riso n1 $&irison_1"  >> loads.txt
echo "collector q1 n1 $&ir1n_1"  >> loads.txt
echo "collector q2 n1 $&ic2n_1"  >> loads.txt
echo "power q1 n1 $&pq1n_1"      >> loads.txt
echo "power q2 n1 $&pq2n_1"      >> loads.txt
echo "strip r1 n2 $&ir1n_2"      >> loads.txt
echo "strip re1 n2 $&ire1n_2"    >> loads.txt
echo "strip re2 n2 $&ire2n_2"    >> loads.txt
echo "strip rt n2 $&ib2n_2"      >> loads.txt
echo "strip riso n2 $&irison_2"  >> loads.txt
echo "collector q1 n2 $&ir1n_2"  >> loads.txt
echo "collector q2 n2 $&ic2n_2"  >> loads.txt
echo "power q1 n2 $&pq1n_2"      >> loads.txt
echo "power q2 n2 $&pq2n_2"      >> loads.txt
echo "strip r1 n3 $&ir1n_3"      >> loads.txt
echo "strip re1 n3 $&ire1n_3"    >> loads.txt
echo "strip re2 n3 $&ire2n_3"    >> loads.txt
echo "strip rt n3 $&ib2n_3"      >> loads.txt
echo "strip riso n3 $&irison_3"  >> loads.txt
echo "collector q1 n3 $&ir1n_3"  >> loads.txt
echo "collector q2 n3 $&ic2n_3"  >> loads.txt
echo "power q1 n3 $&pq1n_3"      >> loads.txt
echo "power q2 n3 $&pq2n_3"      >> loads.txt
echo "strip re1r a $&ire1r_a"    >> loads.txt
echo "strip re2r a $&ire2r_a"    >> loads.txt
echo "strip rb1r a $&irb1r_a"    >> loads.txt
echo "strip rb2r a $&irb2r_a"    >> loads.txt
echo "power q1r a $&pq1r_a"      >> loads.txt
echo "power q2r a $&pq2r_a"      >> loads.txt
echo "strip re1r b $&ire1r_b"    >> loads.txt
echo "strip re2r b $&ire2r_b"    >> loads.txt
echo "strip rb1r b $&irb1r_b"    >> loads.txt
echo "strip rb2r b $&irb2r_b"    >> loads.txt
echo "power q1r b $&pq1r_b"      >> loads.txt
echo "power q2r b $&pq2r_b"      >> loads.txt
echo "strip rline p $&irlinep"   >> loads.txt
echo "strip rline n $&irlinen"   >> loads.txt
echo "strip rs 0 $&irs"          >> loads.txt
echo "rail vdd 0 $&vdd_a"        >> loads.txt
echo "rail vss 0 $&vss_a"        >> loads.txt
.endc
.end
