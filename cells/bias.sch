v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias.sch    Constant-gm reference and replica diodes} 40 -1560 0 0 0.5 0.5 {}
T {Ports} 40 -1500 0 0 0.3 0.3 {}
C {devices/iopin.sym} 60 -1460 0 0 {name=p1 lab=vb1}
C {devices/iopin.sym} 60 -1430 0 0 {name=p2 lab=vb2}
C {devices/iopin.sym} 60 -1400 0 0 {name=p3 lab=vline}
C {devices/iopin.sym} 60 -1370 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} 60 -1340 0 0 {name=p5 lab=vss}
T {Constant-gm reference} 300 -1500 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -1400 0 0 {name=M1 l=1u w=64u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X as=14.56p ad=12.16p ps=83.64u pd=67.04u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 420 -1430 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 380 -1400 0 0 {name=l2 lab=pbias}
C {devices/lab_pin.sym} 420 -1370 0 0 {name=l3 lab=pbias}
C {devices/lab_pin.sym} 420 -1400 0 0 {name=l4 lab=vdd}
T {mirror top, 8 um fingers shared by every copy} 450 -1415 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -1250 0 0 {name=M2 l=1u w=64u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X as=14.56p ad=12.16p ps=83.64u pd=67.04u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 420 -1280 0 0 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 380 -1250 0 0 {name=l6 lab=pbias}
C {devices/lab_pin.sym} 420 -1220 0 0 {name=l7 lab=nbias}
C {devices/lab_pin.sym} 420 -1250 0 0 {name=l8 lab=vdd}
T {equal to M1, 1:1 loop} 450 -1265 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -1100 0 0 {name=M3 l=2u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X as=7.28p ad=6.08p ps=43.64u pd=35.04u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 420 -1130 0 0 {name=l9 lab=pbias}
C {devices/lab_pin.sym} 380 -1100 0 0 {name=l10 lab=nbias}
C {devices/lab_pin.sym} 420 -1070 0 0 {name=l11 lab=rsource}
C {devices/lab_pin.sym} 420 -1100 0 0 {name=l12 lab=vss}
T {four times M4, sets gm = 1 / Rs} 450 -1115 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -950 0 0 {name=M4 l=2u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X as=2.72p ad=1.52p ps=17.36u pd=8.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 420 -980 0 0 {name=l13 lab=nbias}
C {devices/lab_pin.sym} 380 -950 0 0 {name=l14 lab=nbias}
C {devices/lab_pin.sym} 420 -920 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 420 -950 0 0 {name=l16 lab=vss}
T {diode, 2 um long against channel-length modulation} 450 -965 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 -800 0 0 {name=Rs w=1e-6 l=10e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 420 -830 0 0 {name=l17 lab=rsource}
C {devices/lab_pin.sym} 420 -770 0 0 {name=l18 lab=vss}
T {about 2.6 kohm, 52 uA at tt} 450 -815 0 0 0.2 0.2 {}
T {Start-up} 300 -660 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -580 0 0 {name=M5 l=10u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 420 -610 0 0 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 380 -580 0 0 {name=l20 lab=vss}
C {devices/lab_pin.sym} 420 -550 0 0 {name=l21 lab=kick}
C {devices/lab_pin.sym} 420 -580 0 0 {name=l22 lab=vdd}
T {long pull-up, under 1 uA once started} 450 -595 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -430 0 0 {name=M6 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 420 -460 0 0 {name=l23 lab=kick}
C {devices/lab_pin.sym} 380 -430 0 0 {name=l24 lab=nbias}
C {devices/lab_pin.sym} 420 -400 0 0 {name=l25 lab=vss}
C {devices/lab_pin.sym} 420 -430 0 0 {name=l26 lab=vss}
T {pulls kick low once nbias is up} 450 -445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -280 0 0 {name=M7 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 420 -310 0 0 {name=l27 lab=pbias}
C {devices/lab_pin.sym} 380 -280 0 0 {name=l28 lab=kick}
C {devices/lab_pin.sym} 420 -250 0 0 {name=l29 lab=vss}
C {devices/lab_pin.sym} 420 -280 0 0 {name=l30 lab=vss}
T {pulls pbias low while the loop sits at zero} 450 -295 0 0 0.2 0.2 {}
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
C {sg13g2_pr/cap_cmim.sym} 1000 -600 0 0 {name=Cv1a model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 -630 0 0 {name=l69 lab=vb1}
C {devices/lab_pin.sym} 1000 -570 0 0 {name=l70 lab=vss}
T {vb1 bypass, 5.4 pF behind Rline} 1030 -615 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1070 -600 0 0 {name=Cv1b model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1070 -630 0 0 {name=l71 lab=vb1}
C {devices/lab_pin.sym} 1070 -570 0 0 {name=l72 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1140 -600 0 0 {name=Cv1c model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1140 -630 0 0 {name=l73 lab=vb1}
C {devices/lab_pin.sym} 1140 -570 0 0 {name=l74 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1210 -600 0 0 {name=Cv1d model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1210 -630 0 0 {name=l75 lab=vb1}
C {devices/lab_pin.sym} 1210 -570 0 0 {name=l76 lab=vss}
C {sg13g2_pr/rppd.sym} 1000 -480 0 0 {name=Rline w=1e-6 l=1.46e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1000 -510 0 0 {name=l77 lab=vb1}
C {devices/lab_pin.sym} 1000 -450 0 0 {name=l78 lab=vline}
T {about 450 ohm, no capacitor at vline} 1030 -495 0 0 0.2 0.2 {}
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
C {sg13g2_pr/cap_cmim.sym} 2300 -600 0 0 {name=Cv2a model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2300 -630 0 0 {name=l125 lab=vb2}
C {devices/lab_pin.sym} 2300 -570 0 0 {name=l126 lab=vss}
T {vb2 bypass, 5.4 pF} 2330 -615 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2370 -600 0 0 {name=Cv2b model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2370 -630 0 0 {name=l127 lab=vb2}
C {devices/lab_pin.sym} 2370 -570 0 0 {name=l128 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2440 -600 0 0 {name=Cv2c model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2440 -630 0 0 {name=l129 lab=vb2}
C {devices/lab_pin.sym} 2440 -570 0 0 {name=l130 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2510 -600 0 0 {name=Cv2d model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2510 -630 0 0 {name=l131 lab=vb2}
C {devices/lab_pin.sym} 2510 -570 0 0 {name=l132 lab=vss}
