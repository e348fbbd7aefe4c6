* ------------------------------------------------------------------------------
* fretap_core.spice    Three gain cells, their bias and decoupling
* ------------------------------------------------------------------------------
.subckt fretap_core b1_1 b1_2 b1_3 x1_1 x1_2 x1_3 l2_1 l2_2 l2_3 c2_1 c2_2 c2_3
+ vline vdd vss

* Gain cells
xcell1 b1_1 x1_1 l2_1 c2_1 vb2 vdd vss gain_cell
xcell2 b1_2 x1_2 l2_2 c2_2 vb2 vdd vss gain_cell
xcell3 b1_3 x1_3 l2_3 c2_3 vb2 vdd vss gain_cell

* Bias
xbias vb1 vb2 vline vdd vss bias

* Damped decoupling below the cells
xdecap vdd vss decap

.ends fretap_core
