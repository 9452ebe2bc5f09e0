v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lna_core.sch  inductively degenerated cascode LNA core} -400 -700 0 0 0.4 0.4 {}
C {devices/ipin.sym} -600 -400 0 0 {name=p1 lab=IN}
C {devices/iopin.sym} -600 -360 0 0 {name=p2 lab=SRC}
C {devices/opin.sym} -600 -320 0 0 {name=p3 lab=OUT}
C {devices/ipin.sym} -600 -280 0 0 {name=p4 lab=IBIAS}
C {devices/iopin.sym} -600 -240 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -600 -200 0 0 {name=p6 lab=VSS}
C {devices/iopin.sym} -600 -160 0 0 {name=p7 lab=DNW}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M1 W=1000 L=0.15 nf=200 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 0 {name=l1 lab=CASC}
C {devices/lab_pin.sym} -20 200 0 0 {name=l2 lab=GATE}
C {devices/lab_pin.sym} 20 230 0 0 {name=l3 lab=SRC}
C {devices/lab_pin.sym} 20 200 0 0 {name=l4 lab=SRC}
T {input device, 50 x M3, body on its source in the isolated p-well} 40 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M2 W=500 L=0.15 nf=100 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l5 lab=OUT}
C {devices/lab_pin.sym} -20 0 0 0 {name=l6 lab=CG}
C {devices/lab_pin.sym} 20 30 0 0 {name=l7 lab=CASC}
C {devices/lab_pin.sym} 20 0 0 0 {name=l8 lab=VSS}
T {cascode} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -400 200 0 0 {name=M3 W=20 L=0.15 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -380 170 0 0 {name=l9 lab=IBIAS}
C {devices/lab_pin.sym} -420 200 0 0 {name=l10 lab=IBIAS}
C {devices/lab_pin.sym} -380 230 0 0 {name=l11 lab=VSS}
C {devices/lab_pin.sym} -380 200 0 0 {name=l12 lab=SRC}
T {bias replica, 130 uA, in M1's p-well, source on VSS} -360 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -250 100 0 0 {name=R1 W=0.35 L=25 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -250 70 0 0 {name=l13 lab=IBIAS}
C {devices/lab_pin.sym} -250 130 0 0 {name=l14 lab=GATE}
C {devices/lab_pin.sym} -270 100 0 0 {name=l15 lab=VSS}
T {26 k, above 20 k for noise} -210 140 0 0 0.2 0.2 {}
T {R1 (Cdc + Cgs) near 0.16 us, so M1 settles within 2 us of the supply ramp} -400 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -300 450 0 0 {name=C1 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -300 420 0 0 {name=l16 lab=IN}
C {devices/lab_pin.sym} -300 480 0 0 {name=l17 lab=GATE}
T {DC block} -260 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -220 450 0 0 {name=C2 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -220 420 0 0 {name=l18 lab=IN}
C {devices/lab_pin.sym} -220 480 0 0 {name=l19 lab=GATE}
C {sky130_fd_pr/cap_mim_m3_1.sym} -140 450 0 0 {name=C3 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -140 420 0 0 {name=l20 lab=IN}
C {devices/lab_pin.sym} -140 480 0 0 {name=l21 lab=GATE}
C {sky130_fd_pr/cap_mim_m3_1.sym} -60 450 0 0 {name=C4 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -60 420 0 0 {name=l22 lab=IN}
C {devices/lab_pin.sym} -60 480 0 0 {name=l23 lab=GATE}
C {sky130_fd_pr/res_high_po.sym} 300 -200 0 0 {name=R2 W=0.35 L=10 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 -230 0 0 {name=l24 lab=VDD}
C {devices/lab_pin.sym} 300 -170 0 0 {name=l25 lab=CG}
C {devices/lab_pin.sym} 280 -200 0 0 {name=l26 lab=VSS}
T {cascode gate feed} 340 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 0 0 0 {name=C5 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 -30 0 0 {name=l27 lab=CG}
C {devices/lab_pin.sym} 300 30 0 0 {name=l28 lab=SRC}
T {cascode gate AC ground on SRC, so the VSS bond stays out of the match} 340 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 380 0 0 0 {name=C6 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 380 -30 0 0 {name=l29 lab=CG}
C {devices/lab_pin.sym} 380 30 0 0 {name=l30 lab=SRC}
C {sky130_fd_pr/cap_mim_m3_1.sym} 460 0 0 0 {name=C7 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 460 -30 0 0 {name=l31 lab=CG}
C {devices/lab_pin.sym} 460 30 0 0 {name=l32 lab=SRC}
C {sky130_fd_pr/cap_mim_m3_1.sym} 540 0 0 0 {name=C8 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 540 -30 0 0 {name=l33 lab=CG}
C {devices/lab_pin.sym} 540 30 0 0 {name=l34 lab=SRC}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -400 0 0 {name=C9 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 -430 0 0 {name=l35 lab=OUT}
C {devices/lab_pin.sym} 300 -370 0 0 {name=l36 lab=VDD}
T {tank trim} 340 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 500 -400 0 0 {name=R3 W=2.85 L=1.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 500 -430 0 0 {name=l37 lab=OUT}
C {devices/lab_pin.sym} 500 -370 0 0 {name=l38 lab=VDD}
C {devices/lab_pin.sym} 480 -400 0 0 {name=l39 lab=VSS}
T {314 ohm de-Q, holds K above 1} 540 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -250 -200 0 0 {name=R4 W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -250 -230 0 0 {name=l40 lab=VDD}
C {devices/lab_pin.sym} -250 -170 0 0 {name=l41 lab=DNW}
C {devices/lab_pin.sym} -270 -200 0 0 {name=l42 lab=VSS}
T {deep n-well tie, 21 k: floats the well at RF, limits any npn current} -210 -160 0 0 0.2 0.2 {}
