* ------------------------------------------------------------------------------
* fretap_diff.spice    Differential Fretap: the shared-bias core and two sets of lines
* ------------------------------------------------------------------------------
* The line coils and pads take the single-ended amplifier's values, so each
* half is the single-ended amplifier's lines on its own three cells.
.include fretap.spice
.include fretap_diff_core.spice

* One half's lines: DC block, base line with its termination, collector line
* with its termination, peaking coils and pads, as in the fretap subcircuit
.subckt fretap_lines in out b1_1 b1_2 b1_3 x1_1 x1_2 x1_3 l2_1 l2_2 l2_3
+ c2_1 c2_2 c2_3 vline vss

* Input DC block, three 75 x 75 um MIM
xcin1 in  inb cap_cmim w=75e-6 l=75e-6 m=1
xcin2 in  inb cap_cmim w=75e-6 l=75e-6 m=1
xcin3 in  inb cap_cmim w=75e-6 l=75e-6 m=1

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
.ends fretap_lines

.subckt fretap_diff inp inn outp outn vdd vss

* Core
xcore b1p_1 b1p_2 b1p_3 b1n_1 b1n_2 b1n_3
+ x1p_1 x1p_2 x1p_3 x1n_1 x1n_2 x1n_3 l2p_1 l2p_2 l2p_3 l2n_1 l2n_2 l2n_3
+ c2p_1 c2p_2 c2p_3 c2n_1 c2n_2 c2n_3 vline_p vline_n vdd vss fretap_diff_core

* Lines of the P and N halves
xlinesp inp outp b1p_1 b1p_2 b1p_3 x1p_1 x1p_2 x1p_3 l2p_1 l2p_2 l2p_3
+ c2p_1 c2p_2 c2p_3 vline_p vss fretap_lines
xlinesn inn outn b1n_1 b1n_2 b1n_3 x1n_1 x1n_2 x1n_3 l2n_1 l2n_2 l2n_3
+ c2n_1 c2n_2 c2n_3 vline_n vss fretap_lines
.ends fretap_diff
