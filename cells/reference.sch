v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {reference.sch    Constant-gm reference and its start-up} 40 -1560 0 0 0.5 0.5 {}
T {Ports} 40 -1500 0 0 0.3 0.3 {}
C {devices/iopin.sym} 60 -1460 0 0 {name=p1 lab=pbias}
C {devices/iopin.sym} 60 -1430 0 0 {name=p2 lab=vdd}
C {devices/iopin.sym} 60 -1400 0 0 {name=p3 lab=vss}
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
