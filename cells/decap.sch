v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {decap.sch    Damped supply decoupling of the core} 40 -760 0 0 0.5 0.5 {}
T {Ports} 40 -700 0 0 0.3 0.3 {}
C {devices/iopin.sym} 60 -660 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 60 -630 0 0 {name=p2 lab=vss}
T {Thick-oxide MOS capacitor} 300 -700 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -600 0 0 {name=M1 l=2u w=23040u ng=288 m=1 model=sg13_hv_nmos spiceprefix=X as=4401.6p ad=4377.6p ps=23310u pd=23149.4u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 420 -630 0 0 {name=l1 lab=vss}
C {devices/lab_pin.sym} 380 -600 0 0 {name=l2 lab=damp}
C {devices/lab_pin.sym} 420 -570 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 420 -600 0 0 {name=l4 lab=vss}
T {200 pF, 288 fingers of 80 x 2 um; thick oxide, so no gate leakage} 450 -615 0 0 0.2 0.2 {}
T {2 um gates keep the channel to 0.1 ohm, under the damping resistor} 450 -595 0 0 0.2 0.2 {}
T {Damping resistor, nine strips in parallel} 300 -480 0 0 0.3 0.3 {}
T {2.5 ohm near the square root of 1 nH over 200 pF, Q near 1 with the supply path} 300 -455 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 -380 0 0 {name=Rd1 w=20e-6 l=1.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 400 -410 0 0 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 400 -350 0 0 {name=l6 lab=damp}
C {sg13g2_pr/rppd.sym} 470 -380 0 0 {name=Rd2 w=20e-6 l=1.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 470 -410 0 0 {name=l8 lab=vdd}
C {devices/lab_pin.sym} 470 -350 0 0 {name=l9 lab=damp}
C {sg13g2_pr/rppd.sym} 540 -380 0 0 {name=Rd3 w=20e-6 l=1.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 540 -410 0 0 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 540 -350 0 0 {name=l12 lab=damp}
C {sg13g2_pr/rppd.sym} 610 -380 0 0 {name=Rd4 w=20e-6 l=1.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 610 -410 0 0 {name=l14 lab=vdd}
C {devices/lab_pin.sym} 610 -350 0 0 {name=l15 lab=damp}
C {sg13g2_pr/rppd.sym} 680 -380 0 0 {name=Rd5 w=20e-6 l=1.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 680 -410 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 680 -350 0 0 {name=l18 lab=damp}
C {sg13g2_pr/rppd.sym} 750 -380 0 0 {name=Rd6 w=20e-6 l=1.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 750 -410 0 0 {name=l20 lab=vdd}
C {devices/lab_pin.sym} 750 -350 0 0 {name=l21 lab=damp}
C {sg13g2_pr/rppd.sym} 820 -380 0 0 {name=Rd7 w=20e-6 l=1.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 820 -410 0 0 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 820 -350 0 0 {name=l24 lab=damp}
C {sg13g2_pr/rppd.sym} 890 -380 0 0 {name=Rd8 w=20e-6 l=1.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 890 -410 0 0 {name=l26 lab=vdd}
C {devices/lab_pin.sym} 890 -350 0 0 {name=l27 lab=damp}
C {sg13g2_pr/rppd.sym} 960 -380 0 0 {name=Rd9 w=20e-6 l=1.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 960 -410 0 0 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 960 -350 0 0 {name=l30 lab=damp}
