* ------------------------------------------------------------------------------
* fretap_core.spice    Three gain cells, their bias and decoupling
* ------------------------------------------------------------------------------
.subckt fretap_core b1_1 b1_2 b1_3 x1_1 x1_2 x1_3 l2_1 l2_2 l2_3 c2_1 c2_2 c2_3
+ vline vdd vss

* Gain cells
xcell1 b1_1 x1_1 l2_1 c2_1 vb2 vdd vss gain_cell
xcell2 b1_2 x1_2 l2_2 c2_2 vb2 vdd vss gain_cell
xcell3 b1_3 x1_3 l2_3 c2_3 vb2 vdd vss gain_cell

* Bias: the constant-gm reference sets pbias, one replica pair sets vb1 and vb2
xref pbias vdd vss reference
xrep pbias vb1 vb2 vdd vss replica

* vb1 bypass, four 30 x 30 um MIM, 5.4 pF behind Rline
xcv1a vb1 vss cap_cmim w=30e-6 l=30e-6 m=1
xcv1b vb1 vss cap_cmim w=30e-6 l=30e-6 m=1
xcv1c vb1 vss cap_cmim w=30e-6 l=30e-6 m=1
xcv1d vb1 vss cap_cmim w=30e-6 l=30e-6 m=1

* vb2 bypass, four 30 x 30 um MIM, 5.4 pF
xcv2a vb2 vss cap_cmim w=30e-6 l=30e-6 m=1
xcv2b vb2 vss cap_cmim w=30e-6 l=30e-6 m=1
xcv2c vb2 vss cap_cmim w=30e-6 l=30e-6 m=1
xcv2d vb2 vss cap_cmim w=30e-6 l=30e-6 m=1

* Rline, one 1 x 1.46 um rppd strip, about 450 ohm: it isolates the base line's
* end from the vb1 bypass, with no capacitor at vline
xrline vb1 vline vss rppd w=1e-6 l=1.46e-6 m=1 b=0

* Damped decoupling below the cells
xdecap vdd vss decap

.ends fretap_core
