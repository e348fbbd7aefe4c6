* ------------------------------------------------------------------------------
* fretap_diff_core.spice    Six gain cells on one shared bias, two decouplings
* ------------------------------------------------------------------------------
* The P half's taps end in p, the N half's in n. Both halves take vb2 and,
* each through its own Rline, vb1 from the same two replicas, so that only the
* cells differ between them.
.subckt fretap_diff_core b1p_1 b1p_2 b1p_3 b1n_1 b1n_2 b1n_3
+ x1p_1 x1p_2 x1p_3 x1n_1 x1n_2 x1n_3 l2p_1 l2p_2 l2p_3 l2n_1 l2n_2 l2n_3
+ c2p_1 c2p_2 c2p_3 c2n_1 c2n_2 c2n_3 vline_p vline_n vdd vss

* Gain cells, P row and N row
xcellp1 b1p_1 x1p_1 l2p_1 c2p_1 vb2 vdd vss gain_cell
xcellp2 b1p_2 x1p_2 l2p_2 c2p_2 vb2 vdd vss gain_cell
xcellp3 b1p_3 x1p_3 l2p_3 c2p_3 vb2 vdd vss gain_cell
xcelln1 b1n_1 x1n_1 l2n_1 c2n_1 vb2 vdd vss gain_cell
xcelln2 b1n_2 x1n_2 l2n_2 c2n_2 vb2 vdd vss gain_cell
xcelln3 b1n_3 x1n_3 l2n_3 c2n_3 vb2 vdd vss gain_cell

* Bias: one reference; two replicas in parallel, each feed carrying the base
* currents of three cells as in the single-ended core
xref  pbias vdd vss reference
xrepa pbias vb1 vb2 vdd vss replica
xrepb pbias vb1 vb2 vdd vss replica

* Bypasses, each half's set beside its replica as in the single-ended core:
* four 30 x 30 um MIM on vb1 (5.4 pF) and four on vb2 (5.4 pF) a half
xcv1pa vb1 vss cap_cmim w=30e-6 l=30e-6 m=1
xcv1pb vb1 vss cap_cmim w=30e-6 l=30e-6 m=1
xcv1pc vb1 vss cap_cmim w=30e-6 l=30e-6 m=1
xcv1pd vb1 vss cap_cmim w=30e-6 l=30e-6 m=1
xcv2pa vb2 vss cap_cmim w=30e-6 l=30e-6 m=1
xcv2pb vb2 vss cap_cmim w=30e-6 l=30e-6 m=1
xcv2pc vb2 vss cap_cmim w=30e-6 l=30e-6 m=1
xcv2pd vb2 vss cap_cmim w=30e-6 l=30e-6 m=1
xcv1na vb1 vss cap_cmim w=30e-6 l=30e-6 m=1
xcv1nb vb1 vss cap_cmim w=30e-6 l=30e-6 m=1
xcv1nc vb1 vss cap_cmim w=30e-6 l=30e-6 m=1
xcv1nd vb1 vss cap_cmim w=30e-6 l=30e-6 m=1
xcv2na vb2 vss cap_cmim w=30e-6 l=30e-6 m=1
xcv2nb vb2 vss cap_cmim w=30e-6 l=30e-6 m=1
xcv2nc vb2 vss cap_cmim w=30e-6 l=30e-6 m=1
xcv2nd vb2 vss cap_cmim w=30e-6 l=30e-6 m=1

* Each half's Rline, one 1 x 1.46 um rppd strip, about 450 ohm, as the
* single-ended core's
xrlinep vb1 vline_p vss rppd w=1e-6 l=1.46e-6 m=1 b=0
xrlinen vb1 vline_n vss rppd w=1e-6 l=1.46e-6 m=1 b=0

* Damped decoupling, one leaf under each row: each half draws the
* single-ended core's current, so each keeps the single-ended core's network
xdecapp vdd vss decap
xdecapn vdd vss decap

.ends fretap_diff_core
