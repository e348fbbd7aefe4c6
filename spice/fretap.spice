* ------------------------------------------------------------------------------
* fretap.spice    Fretap distributed amplifier, core with lines
* ------------------------------------------------------------------------------
.include fretap_core.spice

* Line coils, set with the pads on the extracted core. The collector line's end
* coils are well under half a section, which holds its impedance up to the band
* edge and balances the slow and fast corners' tilts.
.param lbase     = 0.507n
.param lbase_in  = 0.240n
.param lbase_end = 0.234n
.param lcoll     = 0.506n
.param lcoll_end = 0.112n
.param lcoll_out = 0.118n
.param lpeak     = 0.380n

* Line pads, MIM squares, trimmed with the package network and the damped
* decoupling to balance the slow and fast corners' tilts
.param wpad_base = 8.3e-6
.param wpad_coll = 6.8e-6

.subckt fretap in out vdd vss

* Input DC block, three 75 x 75 um MIM
xcin1 in  inb cap_cmim w=75e-6 l=75e-6 m=1
xcin2 in  inb cap_cmim w=75e-6 l=75e-6 m=1
xcin3 in  inb cap_cmim w=75e-6 l=75e-6 m=1

* Core
xcore b1_1 b1_2 b1_3 x1_1 x1_2 x1_3 l2_1 l2_2 l2_3 c2_1 c2_2 c2_3 vline vdd vss
+ fretap_core

* Base line
xlb0 inb  b1_1  coil l={lbase_in}
xlb1 b1_1 b1_2  coil l={lbase}
xlb2 b1_2 b1_3  coil l={lbase}
xlb3 b1_3 vline coil l={lbase_end}
xtb  vline vss  termination

* Collector line, DC from the output's bias tee
xtc  cend vss   termination
xlc0 cend c2_1  coil l={lcoll_end}
xlc1 c2_1 c2_2  coil l={lcoll}
xlc2 c2_2 c2_3  coil l={lcoll}
xlc3 c2_3 out   coil l={lcoll_out}

* Peaking coils, x1 to the interstage MIM
xlp1 x1_1 l2_1  coil l={lpeak}
xlp2 x1_2 l2_2  coil l={lpeak}
xlp3 x1_3 l2_3  coil l={lpeak}

* Line pads
xpb1 b1_1 vss cap_cmim w={wpad_base} l={wpad_base} m=1
xpb2 b1_2 vss cap_cmim w={wpad_base} l={wpad_base} m=1
xpb3 b1_3 vss cap_cmim w={wpad_base} l={wpad_base} m=1
xpc1 c2_1 vss cap_cmim w={wpad_coll} l={wpad_coll} m=1
xpc2 c2_2 vss cap_cmim w={wpad_coll} l={wpad_coll} m=1
xpc3 c2_3 vss cap_cmim w={wpad_coll} l={wpad_coll} m=1
.ends fretap
