* sparam_diff.sp    Four-port S-parameters of differential Fretap, 0.1 to 40 GHz
.include $ROOT/spice/fretap_diff.spice

* ------------------------------------------------------------------------------
* Amplifier, supply and an output bias tee on each output
* ------------------------------------------------------------------------------
xdut  inp inn outp outn vdd 0 fretap_diff
vsup  vdd 0 {vdd}
lteep vdd outp 100n
cteep outp port2 100p
lteen vdd outn 100n
cteen outn port4 100p

* ------------------------------------------------------------------------------
* Ports, 50 ohm each: 1 and 3 the input pair, 2 and 4 the output pair, so that
* ports 1 and 2 are the P half as in the single-ended bench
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
