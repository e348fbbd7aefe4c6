* sparam_package.sp    S-parameters of Fretap in its package network
.include $ROOT/spice/fretap.spice

* ------------------------------------------------------------------------------
* Package network
* ------------------------------------------------------------------------------
* vdd through a bond wire and board of 0.1 ohm and 1 nH, and the die's ground
* 10 pH from the ports' ground, as for a flip-chip die with ground bumps beside
* its RF pads
vsup  board 0 {vdd}
rwire board wire 0.1
lwire wire vdd 1n
lgnd  vssdie 0 10p

* ------------------------------------------------------------------------------
* Amplifier and output bias tee from the board
* ------------------------------------------------------------------------------
xdut  in out vdd vssdie fretap
ltee  board out 100n
ctee  out port2 100p

* ------------------------------------------------------------------------------
* Ports
* ------------------------------------------------------------------------------
vp1   in    0 dc 0 ac 1 portnum 1 z0 50
vp2   port2 0 dc 0 ac 1 portnum 2 z0 50

.csparam Rbase=50

.control
set wr_singlescale
sp lin 400 0.1e9 40e9
wrs2p fretap.s2p
.endc
.end
