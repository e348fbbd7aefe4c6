Generates link_flat.s2p, a unilateral channel of gain 4 and a pure 50 ps delay
vp1 p1 0 dc 0 ac 1 portnum 1 z0 50
vp2 p2 0 dc 0 ac 1 portnum 2 z0 50

* Input match
rin    p1 0 50

* Gain 8.4 on the incident wave into a lossless 50 ps line, matched at its end
edrive line 0 p1 0 8.4
tline  line 0 end 0 z0=50 td=50p
rend   end  0 50

* Output from 55 ohm, so S22 = 1/21 and mu is finite, the gain made up above
ebuf   buf 0 end 0 1
rout   buf p2 55

.csparam Rbase=50
.control
set num_threads=1
set wr_singlescale
sp lin 400 0.1e9 40e9
wrs2p link_flat.s2p
.endc
.end
