* bvcer.sp    Q2 breakdown on the cell's own base network

* The drawn core is the listed leaf, so the cell comes from its schematic
.include $ROOT/build/netlist/fretap_core.spice

.options method=gear reltol=1e-4

* ------------------------------------------------------------------------------
* One cell with its bench bias
* ------------------------------------------------------------------------------
* Q2's base keeps its own return, Rt and Riso to vb2 from a replica diode as in
* the bias block, so the avalanche current of its collector junction flows out
* through the impedance it sees in the amplifier. The replicas are fed from the
* supply through resistors near their design currents.
xcell b1 x1 l2 c2 vb2 vdd 0 gain_cell
xlp   x1 l2 coil l=0.34n
rq1r  vdd vb1 250
xq1r  vb1 vb1 e1r 0 npn13G2 Nx=1
r1r   e1r 0   45.3
rb1   vb1 b1  150
rq2r  vdd vb2 220
xq2r  vb2 vb2 e2r 0 npn13G2 Nx=1
r2r   e2r 0   50

* ------------------------------------------------------------------------------
* Supply ramp, then a slow collector ramp from 1.2 to 2.9 V
* ------------------------------------------------------------------------------
* A DC sweep leaves the operating point unsolved at the fast corners, where
* self-heating stalls it, so the bench ramps from power-up instead
vsup  raw 0 pwl(0 0 1u {vdd})
rsup  raw vdd 0.1
vc2   c2 0 pwl(0 0 1u 1.2 2u 1.2 19u 2.9)

.control
save i(vc2) v(c2) @q.xcell.xq2.qnpn13g2[ib]
tran 10n 19u 0 20n uic
let ic = -i(vc2)
let ib = @q.xcell.xq2.qnpn13g2[ib]

* Breakdown is taken where the avalanche current, fed back through the base
* network, has doubled the collector current from its value at 1.2 V. The base
* current reverses well before, where the avalanche current equals the
* recombination current.
meas tran ic_start avg ic from=1.8u to=2u
let ic_double = 2 * ic_start
meas tran t_double when ic=ic_double rise=1
meas tran bvcer_v find v(c2) at=t_double
meas tran t_reverse when ib=0 fall=last
meas tran ib_reverse_v find v(c2) at=t_reverse
let ic_start_ma = 1e3 * ic_start
echo "ic_start_ma = $&ic_start_ma"
echo "bvcer_v = $&bvcer_v"
echo "ib_reverse_v = $&ib_reverse_v"
.endc
.end
