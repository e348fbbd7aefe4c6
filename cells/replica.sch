v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {replica.sch    One PMOS feed pair and the replica diodes Q1r and Q2r} 40 -1560 0 0 0.5 0.5 {}
T {Ports} 40 -1500 0 0 0.3 0.3 {}
C {devices/iopin.sym} 60 -1460 0 0 {name=p1 lab=pbias}
C {devices/iopin.sym} 60 -1430 0 0 {name=p2 lab=vb1}
C {devices/iopin.sym} 60 -1400 0 0 {name=p3 lab=vb2}
C {devices/iopin.sym} 60 -1370 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} 60 -1340 0 0 {name=p5 lab=vss}
T {Replica feeds} 900 -1500 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -1400 0 0 {name=M8 l=1u w=1520u ng=190 m=1 model=sg13_lv_pmos spiceprefix=X as=291.2p ad=288.8p ps=1608.8u pd=1592.2u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1020 -1430 0 0 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 980 -1400 0 0 {name=l32 lab=pbias}
C {devices/lab_pin.sym} 1020 -1370 0 0 {name=l33 lab=vb1}
C {devices/lab_pin.sym} 1020 -1400 0 0 {name=l34 lab=vdd}
T {23.75 times M1, Q1r at 1.2 mA plus 16 base currents at tt} 1050 -1415 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -1250 0 0 {name=M9 l=1u w=1552u ng=194 m=1 model=sg13_lv_pmos spiceprefix=X as=297.28p ad=294.88p ps=1642.32u pd=1625.72u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1020 -1280 0 0 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 980 -1250 0 0 {name=l36 lab=pbias}
C {devices/lab_pin.sym} 1020 -1220 0 0 {name=l37 lab=vb2}
C {devices/lab_pin.sym} 1020 -1250 0 0 {name=l38 lab=vdd}
T {24.25 times M1, Q2r at 1.2 mA plus 31 base currents at tt} 1050 -1265 0 0 0.2 0.2 {}
T {Replica Q1r, a fifth of Q1} 900 -1100 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 1000 -1000 0 0 {name=Q1r model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1020 -1030 0 0 {name=l39 lab=vb1}
C {devices/lab_pin.sym} 980 -1000 0 0 {name=l40 lab=b1r}
C {devices/lab_pin.sym} 1020 -970 0 0 {name=l41 lab=e1r}
C {devices/lab_pin.sym} 1020 -1000 0 0 {name=l42 lab=vss}
T {Nx 1 at the emitter density of Q1} 1050 -1015 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 1020 -880 0 0 {name=Re1r w=3e-6 l=18.25e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1020 -910 0 0 {name=l43 lab=e1r}
C {devices/lab_pin.sym} 1020 -850 0 0 {name=l44 lab=vss}
T {45.3 ohm, one strip of Re1, 3 um wide for its contacts' current rating} 1050 -895 0 0 0.2 0.2 {}
T {Rb1r, fifteen Rline strips in series, one for each emitter of the three Q1} 900 -800 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 -720 0 0 {name=Rb1r1 w=1e-6 l=1.46e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1000 -750 0 0 {name=l45 lab=vb1}
C {devices/lab_pin.sym} 1000 -690 0 0 {name=l46 lab=rb1_1}
C {sg13g2_pr/rppd.sym} 1070 -720 0 0 {name=Rb1r2 w=1e-6 l=1.46e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1070 -750 0 0 {name=l47 lab=rb1_1}
C {devices/lab_pin.sym} 1070 -690 0 0 {name=l48 lab=rb1_2}
C {sg13g2_pr/rppd.sym} 1140 -720 0 0 {name=Rb1r3 w=1e-6 l=1.46e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1140 -750 0 0 {name=l49 lab=rb1_2}
C {devices/lab_pin.sym} 1140 -690 0 0 {name=l50 lab=rb1_3}
C {sg13g2_pr/rppd.sym} 1210 -720 0 0 {name=Rb1r4 w=1e-6 l=1.46e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1210 -750 0 0 {name=l51 lab=rb1_3}
C {devices/lab_pin.sym} 1210 -690 0 0 {name=l52 lab=rb1_4}
C {sg13g2_pr/rppd.sym} 1280 -720 0 0 {name=Rb1r5 w=1e-6 l=1.46e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1280 -750 0 0 {name=l53 lab=rb1_4}
C {devices/lab_pin.sym} 1280 -690 0 0 {name=l54 lab=rb1_5}
C {sg13g2_pr/rppd.sym} 1350 -720 0 0 {name=Rb1r6 w=1e-6 l=1.46e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1350 -750 0 0 {name=l55 lab=rb1_5}
C {devices/lab_pin.sym} 1350 -690 0 0 {name=l56 lab=rb1_6}
C {sg13g2_pr/rppd.sym} 1420 -720 0 0 {name=Rb1r7 w=1e-6 l=1.46e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1420 -750 0 0 {name=l57 lab=rb1_6}
C {devices/lab_pin.sym} 1420 -690 0 0 {name=l58 lab=rb1_7}
C {sg13g2_pr/rppd.sym} 1490 -720 0 0 {name=Rb1r8 w=1e-6 l=1.46e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1490 -750 0 0 {name=l59 lab=rb1_7}
C {devices/lab_pin.sym} 1490 -690 0 0 {name=l60 lab=rb1_8}
C {sg13g2_pr/rppd.sym} 1560 -720 0 0 {name=Rb1r9 w=1e-6 l=1.46e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1560 -750 0 0 {name=l61 lab=rb1_8}
C {devices/lab_pin.sym} 1560 -690 0 0 {name=l62 lab=rb1_9}
C {sg13g2_pr/rppd.sym} 1630 -720 0 0 {name=Rb1r10 w=1e-6 l=1.46e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1630 -750 0 0 {name=l63 lab=rb1_9}
C {devices/lab_pin.sym} 1630 -690 0 0 {name=l64 lab=rb1_10}
C {sg13g2_pr/rppd.sym} 1700 -720 0 0 {name=Rb1r11 w=1e-6 l=1.46e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1700 -750 0 0 {name=l65 lab=rb1_10}
C {devices/lab_pin.sym} 1700 -690 0 0 {name=l66 lab=rb1_11}
C {sg13g2_pr/rppd.sym} 1770 -720 0 0 {name=Rb1r12 w=1e-6 l=1.46e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1770 -750 0 0 {name=l67 lab=rb1_11}
C {devices/lab_pin.sym} 1770 -690 0 0 {name=l68 lab=rb1_12}
C {sg13g2_pr/rppd.sym} 1840 -720 0 0 {name=Rb1r13 w=1e-6 l=1.46e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1840 -750 0 0 {name=l133 lab=rb1_12}
C {devices/lab_pin.sym} 1840 -690 0 0 {name=l134 lab=rb1_13}
C {sg13g2_pr/rppd.sym} 1910 -720 0 0 {name=Rb1r14 w=1e-6 l=1.46e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1910 -750 0 0 {name=l135 lab=rb1_13}
C {devices/lab_pin.sym} 1910 -690 0 0 {name=l136 lab=rb1_14}
C {sg13g2_pr/rppd.sym} 1980 -720 0 0 {name=Rb1r15 w=1e-6 l=1.46e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1980 -750 0 0 {name=l137 lab=rb1_14}
C {devices/lab_pin.sym} 1980 -690 0 0 {name=l138 lab=b1r}
T {Replica Q2r, a tenth of Q2} 2200 -1100 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 2300 -1000 0 0 {name=Q2r model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2320 -1030 0 0 {name=l79 lab=vb2}
C {devices/lab_pin.sym} 2280 -1000 0 0 {name=l80 lab=b2r}
C {devices/lab_pin.sym} 2320 -970 0 0 {name=l81 lab=e2r}
C {devices/lab_pin.sym} 2320 -1000 0 0 {name=l82 lab=vss}
T {Nx 1 at the emitter density of Q2} 2350 -1015 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 2320 -880 0 0 {name=Re2r w=3e-6 l=20.18e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2320 -910 0 0 {name=l83 lab=e2r}
C {devices/lab_pin.sym} 2320 -850 0 0 {name=l84 lab=vss}
T {49.8 ohm, one strip of Re2, 3 um wide for its contacts' current rating} 2350 -895 0 0 0.2 0.2 {}
T {Rb2r, twenty Rt strips in series, ten times Riso plus Rt} 2200 -800 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2300 -720 0 0 {name=Rb2r1 w=4e-6 l=0.66e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2300 -750 0 0 {name=l85 lab=vb2}
C {devices/lab_pin.sym} 2300 -690 0 0 {name=l86 lab=rb2_1}
C {sg13g2_pr/rppd.sym} 2370 -720 0 0 {name=Rb2r2 w=4e-6 l=0.66e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2370 -750 0 0 {name=l87 lab=rb2_1}
C {devices/lab_pin.sym} 2370 -690 0 0 {name=l88 lab=rb2_2}
C {sg13g2_pr/rppd.sym} 2440 -720 0 0 {name=Rb2r3 w=4e-6 l=0.66e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2440 -750 0 0 {name=l89 lab=rb2_2}
C {devices/lab_pin.sym} 2440 -690 0 0 {name=l90 lab=rb2_3}
C {sg13g2_pr/rppd.sym} 2510 -720 0 0 {name=Rb2r4 w=4e-6 l=0.66e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2510 -750 0 0 {name=l91 lab=rb2_3}
C {devices/lab_pin.sym} 2510 -690 0 0 {name=l92 lab=rb2_4}
C {sg13g2_pr/rppd.sym} 2580 -720 0 0 {name=Rb2r5 w=4e-6 l=0.66e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2580 -750 0 0 {name=l93 lab=rb2_4}
C {devices/lab_pin.sym} 2580 -690 0 0 {name=l94 lab=rb2_5}
C {sg13g2_pr/rppd.sym} 2650 -720 0 0 {name=Rb2r6 w=4e-6 l=0.66e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2650 -750 0 0 {name=l95 lab=rb2_5}
C {devices/lab_pin.sym} 2650 -690 0 0 {name=l96 lab=rb2_6}
C {sg13g2_pr/rppd.sym} 2720 -720 0 0 {name=Rb2r7 w=4e-6 l=0.66e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2720 -750 0 0 {name=l97 lab=rb2_6}
C {devices/lab_pin.sym} 2720 -690 0 0 {name=l98 lab=rb2_7}
C {sg13g2_pr/rppd.sym} 2790 -720 0 0 {name=Rb2r8 w=4e-6 l=0.66e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2790 -750 0 0 {name=l99 lab=rb2_7}
C {devices/lab_pin.sym} 2790 -690 0 0 {name=l100 lab=rb2_8}
C {sg13g2_pr/rppd.sym} 2860 -720 0 0 {name=Rb2r9 w=4e-6 l=0.66e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2860 -750 0 0 {name=l101 lab=rb2_8}
C {devices/lab_pin.sym} 2860 -690 0 0 {name=l102 lab=rb2_9}
C {sg13g2_pr/rppd.sym} 2930 -720 0 0 {name=Rb2r10 w=4e-6 l=0.66e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2930 -750 0 0 {name=l103 lab=rb2_9}
C {devices/lab_pin.sym} 2930 -690 0 0 {name=l104 lab=rb2_10}
C {sg13g2_pr/rppd.sym} 3000 -720 0 0 {name=Rb2r11 w=4e-6 l=0.66e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 3000 -750 0 0 {name=l105 lab=rb2_10}
C {devices/lab_pin.sym} 3000 -690 0 0 {name=l106 lab=rb2_11}
C {sg13g2_pr/rppd.sym} 3070 -720 0 0 {name=Rb2r12 w=4e-6 l=0.66e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 3070 -750 0 0 {name=l107 lab=rb2_11}
C {devices/lab_pin.sym} 3070 -690 0 0 {name=l108 lab=rb2_12}
C {sg13g2_pr/rppd.sym} 3140 -720 0 0 {name=Rb2r13 w=4e-6 l=0.66e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 3140 -750 0 0 {name=l109 lab=rb2_12}
C {devices/lab_pin.sym} 3140 -690 0 0 {name=l110 lab=rb2_13}
C {sg13g2_pr/rppd.sym} 3210 -720 0 0 {name=Rb2r14 w=4e-6 l=0.66e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 3210 -750 0 0 {name=l111 lab=rb2_13}
C {devices/lab_pin.sym} 3210 -690 0 0 {name=l112 lab=rb2_14}
C {sg13g2_pr/rppd.sym} 3280 -720 0 0 {name=Rb2r15 w=4e-6 l=0.66e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 3280 -750 0 0 {name=l113 lab=rb2_14}
C {devices/lab_pin.sym} 3280 -690 0 0 {name=l114 lab=rb2_15}
C {sg13g2_pr/rppd.sym} 3350 -720 0 0 {name=Rb2r16 w=4e-6 l=0.66e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 3350 -750 0 0 {name=l115 lab=rb2_15}
C {devices/lab_pin.sym} 3350 -690 0 0 {name=l116 lab=rb2_16}
C {sg13g2_pr/rppd.sym} 3420 -720 0 0 {name=Rb2r17 w=4e-6 l=0.66e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 3420 -750 0 0 {name=l117 lab=rb2_16}
C {devices/lab_pin.sym} 3420 -690 0 0 {name=l118 lab=rb2_17}
C {sg13g2_pr/rppd.sym} 3490 -720 0 0 {name=Rb2r18 w=4e-6 l=0.66e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 3490 -750 0 0 {name=l119 lab=rb2_17}
C {devices/lab_pin.sym} 3490 -690 0 0 {name=l120 lab=rb2_18}
C {sg13g2_pr/rppd.sym} 3560 -720 0 0 {name=Rb2r19 w=4e-6 l=0.66e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 3560 -750 0 0 {name=l121 lab=rb2_18}
C {devices/lab_pin.sym} 3560 -690 0 0 {name=l122 lab=rb2_19}
C {sg13g2_pr/rppd.sym} 3630 -720 0 0 {name=Rb2r20 w=4e-6 l=0.66e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 3630 -750 0 0 {name=l123 lab=rb2_19}
C {devices/lab_pin.sym} 3630 -690 0 0 {name=l124 lab=b2r}
