v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {decap.sch    Supply decoupling beside the bias} 40 -560 0 0 0.5 0.5 {}
T {Ports} 40 -500 0 0 0.3 0.3 {}
C {devices/iopin.sym} 60 -460 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 60 -430 0 0 {name=p2 lab=vss}
T {MOS capacitor} 300 -500 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -400 0 0 {name=M1 l=4.5u w=173.5u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X as=38.17p ad=38.17p ps=210.4u pd=210.4u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 420 -430 0 0 {name=l1 lab=vss}
C {devices/lab_pin.sym} 380 -400 0 0 {name=l2 lab=vdd}
C {devices/lab_pin.sym} 420 -370 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 420 -400 0 0 {name=l4 lab=vss}
T {9.9 pF at 1.2 V, the AC ground of R1 in the cells above} 450 -415 0 0 0.2 0.2 {}
T {4.5 um gates lose little of the block to diffusion strips} 450 -395 0 0 0.2 0.2 {}
