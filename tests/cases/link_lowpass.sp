Generates link_lowpass.s2p, a unilateral channel with S21 = 1 / (1 + j f / 7 GHz)
vp1 p1 0 dc 0 ac 1 portnum 1 z0 50
vp2 p2 0 dc 0 ac 1 portnum 2 z0 50

* Input match
rin    p1 0 50

* Pole at 7 GHz, gain 2.1 on the incident wave
edrive drive 0 p1 0 2.1
rpole  drive pole 1k
cpole  pole  0 {1 / (2 * 3.141592653589793 * 1k * 7e9)}

* Output from 55 ohm, so S22 = 1/21 and mu is finite, the gain made up above
ebuf   buf 0 pole 0 1
rout   buf p2 55

.csparam Rbase=50
.control
set num_threads=1
set wr_singlescale
sp lin 400 0.1e9 40e9
wrs2p link_lowpass.s2p
.endc
.end
