v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gain_cell.sch    AC-coupled two-stage gain cell} 40 -860 0 0 0.5 0.5 {}
T {Ports} 40 -800 0 0 0.3 0.3 {}
C {devices/iopin.sym} 60 -760 0 0 {name=p1 lab=b1}
C {devices/iopin.sym} 60 -730 0 0 {name=p2 lab=x1}
C {devices/iopin.sym} 60 -700 0 0 {name=p3 lab=l2}
C {devices/iopin.sym} 60 -670 0 0 {name=p4 lab=c2}
C {devices/iopin.sym} 60 -640 0 0 {name=p5 lab=vb2}
C {devices/iopin.sym} 60 -610 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} 60 -580 0 0 {name=p7 lab=vss}
T {Stage 1} 300 -800 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 420 -680 0 0 {name=R1 w=12e-6 l=2.21e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 420 -710 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 420 -650 0 0 {name=l2 lab=x1}
T {54 ohm, balances the slow and fast corner tilts} 450 -695 0 0 0.2 0.2 {}
T {12 um wide, 35 contacts an end, under 0.27 mA at ff_hot} 450 -675 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 400 -540 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=5}
C {devices/lab_pin.sym} 420 -570 0 0 {name=l3 lab=x1}
C {devices/lab_pin.sym} 380 -540 0 0 {name=l4 lab=b1}
C {devices/lab_pin.sym} 420 -510 0 0 {name=l5 lab=e1}
C {devices/lab_pin.sym} 420 -540 0 0 {name=l6 lab=vss}
T {6 mA, 1.2 mA an emitter, low rb for noise} 450 -555 0 0 0.2 0.2 {}
T {five emitters, one for each Re1 strip, so Q1r stays one unit} 450 -535 0 0 0.2 0.2 {}
T {Re1, five 45.3 ohm rsil strips in parallel, the unit of Re1r} 300 -470 0 0 0.2 0.2 {}
T {3 um strips, 8 contacts an end, under 0.27 mA at ff_hot} 300 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 420 -400 0 0 {name=Re1a w=3e-6 l=18.25e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 420 -430 0 0 {name=l7 lab=e1}
C {devices/lab_pin.sym} 420 -370 0 0 {name=l8 lab=vss}
C {sg13g2_pr/rsil.sym} 500 -400 0 0 {name=Re1b w=3e-6 l=18.25e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 500 -430 0 0 {name=l9 lab=e1}
C {devices/lab_pin.sym} 500 -370 0 0 {name=l10 lab=vss}
C {sg13g2_pr/rsil.sym} 580 -400 0 0 {name=Re1c w=3e-6 l=18.25e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 580 -430 0 0 {name=l11 lab=e1}
C {devices/lab_pin.sym} 580 -370 0 0 {name=l12 lab=vss}
C {sg13g2_pr/rsil.sym} 660 -400 0 0 {name=Re1d w=3e-6 l=18.25e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 660 -430 0 0 {name=l13 lab=e1}
C {devices/lab_pin.sym} 660 -370 0 0 {name=l14 lab=vss}
C {sg13g2_pr/rsil.sym} 740 -400 0 0 {name=Re1e w=3e-6 l=18.25e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 740 -430 0 0 {name=l61 lab=e1}
C {devices/lab_pin.sym} 740 -370 0 0 {name=l62 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 420 -280 0 0 {name=Ce1 model=cap_cmim w=20.4e-6 l=19e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 420 -310 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 420 -250 0 0 {name=l16 lab=e1}
T {0.58 pF, lifts the top of the band at the slow corners} 450 -295 0 0 0.2 0.2 {}
T {Interstage, bottom plates on the coil side} 800 -800 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 900 -680 0 0 {name=Cc1 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 -710 0 0 {name=l17 lab=b2}
C {devices/lab_pin.sym} 900 -650 0 0 {name=l18 lab=l2}
C {sg13g2_pr/cap_cmim.sym} 1000 -680 0 0 {name=Cc2 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 -710 0 0 {name=l19 lab=b2}
C {devices/lab_pin.sym} 1000 -650 0 0 {name=l20 lab=l2}
C {sg13g2_pr/cap_cmim.sym} 1100 -680 0 0 {name=Cc3 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 -710 0 0 {name=l21 lab=b2}
C {devices/lab_pin.sym} 1100 -650 0 0 {name=l22 lab=l2}
C {sg13g2_pr/cap_cmim.sym} 1200 -680 0 0 {name=Cc4 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 -710 0 0 {name=l23 lab=b2}
C {devices/lab_pin.sym} 1200 -650 0 0 {name=l24 lab=l2}
T {5.4 pF, corner with R1 and Rt near 0.2 GHz} 930 -620 0 0 0.2 0.2 {}
T {Stage 2} 800 -570 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 900 -500 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=10}
C {devices/lab_pin.sym} 920 -530 0 0 {name=l25 lab=c2}
C {devices/lab_pin.sym} 880 -500 0 0 {name=l26 lab=b2}
C {devices/lab_pin.sym} 920 -470 0 0 {name=l27 lab=e2}
C {devices/lab_pin.sym} 920 -500 0 0 {name=l28 lab=vss}
T {12 mA, 6 mA peak a cell for 3 dBm} 950 -515 0 0 0.2 0.2 {}
T {Re2, ten 50 ohm rsil strips in parallel, the unit of Re2r} 800 -440 0 0 0.2 0.2 {}
T {3 um strips, 8 contacts an end, under 0.27 mA at ff_hot} 800 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 920 -370 0 0 {name=Re2a w=3e-6 l=20.18e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 920 -400 0 0 {name=l29 lab=e2}
C {devices/lab_pin.sym} 920 -340 0 0 {name=l30 lab=vss}
C {sg13g2_pr/rsil.sym} 1000 -370 0 0 {name=Re2b w=3e-6 l=20.18e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1000 -400 0 0 {name=l31 lab=e2}
C {devices/lab_pin.sym} 1000 -340 0 0 {name=l32 lab=vss}
C {sg13g2_pr/rsil.sym} 1080 -370 0 0 {name=Re2c w=3e-6 l=20.18e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1080 -400 0 0 {name=l33 lab=e2}
C {devices/lab_pin.sym} 1080 -340 0 0 {name=l34 lab=vss}
C {sg13g2_pr/rsil.sym} 1160 -370 0 0 {name=Re2d w=3e-6 l=20.18e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1160 -400 0 0 {name=l35 lab=e2}
C {devices/lab_pin.sym} 1160 -340 0 0 {name=l36 lab=vss}
C {sg13g2_pr/rsil.sym} 1240 -370 0 0 {name=Re2e w=3e-6 l=20.18e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1240 -400 0 0 {name=l37 lab=e2}
C {devices/lab_pin.sym} 1240 -340 0 0 {name=l38 lab=vss}
C {sg13g2_pr/rsil.sym} 1320 -370 0 0 {name=Re2f w=3e-6 l=20.18e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1320 -400 0 0 {name=l39 lab=e2}
C {devices/lab_pin.sym} 1320 -340 0 0 {name=l40 lab=vss}
C {sg13g2_pr/rsil.sym} 1400 -370 0 0 {name=Re2g w=3e-6 l=20.18e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1400 -400 0 0 {name=l41 lab=e2}
C {devices/lab_pin.sym} 1400 -340 0 0 {name=l42 lab=vss}
C {sg13g2_pr/rsil.sym} 1480 -370 0 0 {name=Re2h w=3e-6 l=20.18e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1480 -400 0 0 {name=l43 lab=e2}
C {devices/lab_pin.sym} 1480 -340 0 0 {name=l44 lab=vss}
C {sg13g2_pr/rsil.sym} 1560 -370 0 0 {name=Re2i w=3e-6 l=20.18e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1560 -400 0 0 {name=l45 lab=e2}
C {devices/lab_pin.sym} 1560 -340 0 0 {name=l46 lab=vss}
C {sg13g2_pr/rsil.sym} 1640 -370 0 0 {name=Re2j w=3e-6 l=20.18e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1640 -400 0 0 {name=l47 lab=e2}
C {devices/lab_pin.sym} 1640 -340 0 0 {name=l48 lab=vss}
T {Base termination and its bypass} 1300 -800 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 1400 -680 0 0 {name=Rt w=4e-6 l=0.66e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1400 -710 0 0 {name=l49 lab=b2}
C {devices/lab_pin.sym} 1400 -650 0 0 {name=l50 lab=bypass}
T {60 ohm, keeps b2 resistive above the Lp resonance} 1430 -695 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 -560 0 0 {name=Riso w=4e-6 l=0.66e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1400 -590 0 0 {name=l51 lab=vb2}
C {devices/lab_pin.sym} 1400 -530 0 0 {name=l52 lab=bypass}
T {60 ohm, the strip of Rt, isolates the cells on vb2} 1430 -575 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 -680 0 0 {name=Cb1 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 -710 0 0 {name=l53 lab=bypass}
C {devices/lab_pin.sym} 1800 -650 0 0 {name=l54 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1900 -680 0 0 {name=Cb2 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1900 -710 0 0 {name=l55 lab=bypass}
C {devices/lab_pin.sym} 1900 -650 0 0 {name=l56 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2000 -680 0 0 {name=Cb3 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 -710 0 0 {name=l57 lab=bypass}
C {devices/lab_pin.sym} 2000 -650 0 0 {name=l58 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2100 -680 0 0 {name=Cb4 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 -710 0 0 {name=l59 lab=bypass}
C {devices/lab_pin.sym} 2100 -650 0 0 {name=l60 lab=vss}
T {four 30 x 30 um MIM, 5.4 pF} 1830 -620 0 0 0.2 0.2 {}
