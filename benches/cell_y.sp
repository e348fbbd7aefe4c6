* cell_y.sp    S-parameters of one gain cell with its peaking coil

* The drawn core is the listed leaf, so the cell comes from its schematic
.include $ROOT/build/netlist/fretap_core.spice
.param lp = 0.34n

* ------------------------------------------------------------------------------
* Cell, peaking coil and inner wire loads
* ------------------------------------------------------------------------------
xcell b1 x1 l2 c2 vb2 vcell 0 gain_cell
xlp   x1 l2 coil l={lp}
cw_x1 x1 0 8f
cw_l2 l2 0 8f

* The tap wire loads (cw_b1, cw_c2 and the line coil ends) are left out, so
* that Y11 and Y22 hold the cell alone. The post script takes them from the
* section when it sizes the pads.

* ------------------------------------------------------------------------------
* Supplies, ammeters on R1 and the collector tee
* ------------------------------------------------------------------------------
vsup  vdd 0     {vdd}
vir1  vdd vcell 0
vic2  vdd ntee  0
ltee  ntee c2   1

* ------------------------------------------------------------------------------
* Bench bias
* ------------------------------------------------------------------------------
* The bias block is not part of this bench, which characterises one cell. Two
* replica diodes at the design currents set vb1 and vb2, and b1 takes vb1
* through a 1 H choke, which is open at every sp frequency.
iq1r  vdd vb1 1.2m
xq1r  vb1 vb1 e1r 0 npn13G2 Nx=1
r1r   e1r 0   45.3
lb1   vb1 b1  1
iq2r  vdd vb2 1.2m
xq2r  vb2 vb2 e2r 0 npn13G2 Nx=1
r2r   e2r 0   50

* ------------------------------------------------------------------------------
* Ports, DC blocked
* ------------------------------------------------------------------------------
* The blocks and the tee choke are ideal and far larger than in the amplifier
* bench, to keep them out of the measured Y-parameters down to 0.1 GHz.
vp1   p1 0  dc 0 ac 1 portnum 1 z0 50
cblk1 p1 b1 1u
vp2   p2 0  dc 0 ac 1 portnum 2 z0 50
cblk2 p2 c2 1u

.csparam Rbase=50

.control
op
let ir1_ma      = 1000 * i(vir1)
let ic2_ma      = 1000 * i(vic2)
echo "cell_vx_v = $&v(x1)"
echo "cell_vb1_v = $&v(b1)"
echo "cell_vb2_v = $&v(vb2)"
echo "cell_ir1_ma = $&ir1_ma"
echo "cell_ic2_ma = $&ic2_ma"

sp lin 400 0.1e9 40e9
wrs2p cell_y.s2p
.endc
.end
