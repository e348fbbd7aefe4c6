* sparam_diff_package.sp    Four-port S-parameters of differential Fretap in its package network
.include $ROOT/spice/fretap_diff.spice

* ------------------------------------------------------------------------------
* Package network
* ------------------------------------------------------------------------------
* As the single-ended package bench: vdd through a bond wire and board of
* 0.1 ohm and 1 nH, and the die's ground 10 pH from the ports' ground, which
* the common mode returns through
vsup  board 0 {vdd}
rwire board wire 0.1
lwire wire vdd 1n
lgnd  vssdie 0 10p

* ------------------------------------------------------------------------------
* Amplifier and output bias tees from the board
* ------------------------------------------------------------------------------
xdut  inp inn outp outn vdd vssdie fretap_diff
lteep board outp 100n
cteep outp port2 100p
lteen board outn 100n
cteen outn port4 100p

* ------------------------------------------------------------------------------
* Ports, in the order of the sparam_diff bench
* ------------------------------------------------------------------------------
vp1   inp   0 dc 0 ac 1 portnum 1 z0 50
vp2   port2 0 dc 0 ac 1 portnum 2 z0 50
vp3   inn   0 dc 0 ac 1 portnum 3 z0 50
vp4   port4 0 dc 0 ac 1 portnum 4 z0 50

.control
set wr_singlescale
sp lin 400 0.1e9 40e9
wrdata fretap_diff.txt s_1_1 s_1_2 s_1_3 s_1_4 s_2_1 s_2_2 s_2_3 s_2_4
+ s_3_1 s_3_2 s_3_3 s_3_4 s_4_1 s_4_2 s_4_3 s_4_4
.endc
.end
