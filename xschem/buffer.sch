v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {buffer.sch  source follower output buffer} -400 -700 0 0 0.4 0.4 {}
C {devices/ipin.sym} -600 -400 0 0 {name=p1 lab=IN}
C {devices/opin.sym} -600 -360 0 0 {name=p2 lab=OUT}
C {devices/ipin.sym} -600 -320 0 0 {name=p3 lab=IBIAS}
C {devices/iopin.sym} -600 -280 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -600 -240 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 W=120 L=0.15 nf=24 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=IN}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=SOURCE}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {follower, 7.5 mA} 40 40 0 0 0.2 0.2 {}
T {Body on VSS keeps the follower out of an isolated p-well} 60 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -400 300 0 0 {name=M2 W=8 L=0.5 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -380 270 0 0 {name=l5 lab=IBIAS}
C {devices/lab_pin.sym} -420 300 0 0 {name=l6 lab=IBIAS}
C {devices/lab_pin.sym} -380 330 0 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} -380 300 0 0 {name=l8 lab=VSS}
T {mirror diode, 150 uA} -360 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=M3 W=400 L=0.5 nf=80 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 0 {name=l9 lab=SOURCE}
C {devices/lab_pin.sym} -20 300 0 0 {name=l10 lab=IBIAS}
C {devices/lab_pin.sym} 20 330 0 0 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 20 300 0 0 {name=l12 lab=VSS}
T {sink, 50 x diode, for the IIP3 at ff_cold} 40 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 300 0 0 0 {name=R1 W=5 L=3 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 -30 0 0 {name=l13 lab=SOURCE}
C {devices/lab_pin.sym} 300 30 0 0 {name=l14 lab=SERIES}
T {brings Rout near 50 ohm} 340 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 450 0 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 450 -30 0 0 {name=l15 lab=SERIES}
C {devices/lab_pin.sym} 450 30 0 0 {name=l16 lab=OUT}
T {output DC block} 490 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 530 0 0 0 {name=C2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 530 -30 0 0 {name=l17 lab=SERIES}
C {devices/lab_pin.sym} 530 30 0 0 {name=l18 lab=OUT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 610 0 0 0 {name=C3 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 610 -30 0 0 {name=l19 lab=SERIES}
C {devices/lab_pin.sym} 610 30 0 0 {name=l20 lab=OUT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 690 0 0 0 {name=C4 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 690 -30 0 0 {name=l21 lab=SERIES}
C {devices/lab_pin.sym} 690 30 0 0 {name=l22 lab=OUT}
