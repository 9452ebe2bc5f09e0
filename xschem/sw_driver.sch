v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sw_driver.sch  series and shunt switch gate driver with enable} -700 -800 0 0 0.4 0.4 {}
C {devices/ipin.sym} -700 -600 0 0 {name=p1 lab=IN}
C {devices/ipin.sym} -700 -560 0 0 {name=p6 lab=EN}
C {devices/opin.sym} -700 -520 0 0 {name=p2 lab=SER}
C {devices/opin.sym} -700 -480 0 0 {name=p3 lab=SHU}
C {devices/iopin.sym} -700 -420 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -700 -360 0 0 {name=p5 lab=VSS}
T {enable inverter} -420 -200 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 -100 0 0 {name=MP4 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -380 -130 0 0 {name=l17 lab=VDD}
C {devices/lab_pin.sym} -420 -100 0 0 {name=l18 lab=EN}
C {devices/lab_pin.sym} -380 -70 0 0 {name=l19 lab=EN_N}
C {devices/lab_pin.sym} -380 -100 0 0 {name=l20 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -400 100 0 0 {name=MN4 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -380 70 0 0 {name=l21 lab=EN_N}
C {devices/lab_pin.sym} -420 100 0 0 {name=l22 lab=EN}
C {devices/lab_pin.sym} -380 130 0 0 {name=l23 lab=VSS}
C {devices/lab_pin.sym} -380 100 0 0 {name=l24 lab=VSS}
T {loads two gates only, EN moves once} -360 140 0 0 0.2 0.2 {}
T {series gate, SER = IN nor EN_N} -20 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=MP1 W=12 L=0.15 nf=3 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -230 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l2 lab=IN}
C {devices/lab_pin.sym} 20 -170 0 0 {name=l3 lab=PULLUP}
C {devices/lab_pin.sym} 20 -200 0 0 {name=l4 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=MP3 W=12 L=0.15 nf=3 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -130 0 0 {name=l25 lab=PULLUP}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l26 lab=EN_N}
C {devices/lab_pin.sym} 20 -70 0 0 {name=l27 lab=SER}
C {devices/lab_pin.sym} 20 -100 0 0 {name=l28 lab=VDD}
T {two in series against three 22 k gate resistors in parallel, so SER passes 90 % at once} 40 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MN1 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 70 0 0 {name=l5 lab=SER}
C {devices/lab_pin.sym} -20 100 0 0 {name=l6 lab=IN}
C {devices/lab_pin.sym} 20 130 0 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 20 100 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MN3 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 0 {name=l29 lab=SER}
C {devices/lab_pin.sym} -20 200 0 0 {name=l30 lab=EN_N}
C {devices/lab_pin.sym} 20 230 0 0 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 20 200 0 0 {name=l32 lab=VSS}
T {either alone pulls SER under 10 % against the same load} 40 240 0 0 0.2 0.2 {}
T {shunt gates, SHU = not SER} 380 -200 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -100 0 0 {name=MP2 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -130 0 0 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 380 -100 0 0 {name=l10 lab=SER}
C {devices/lab_pin.sym} 420 -70 0 0 {name=l11 lab=SHU}
C {devices/lab_pin.sym} 420 -100 0 0 {name=l12 lab=VDD}
T {twice MN2 for equal edges} 440 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 100 0 0 {name=MN2 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 70 0 0 {name=l13 lab=SHU}
C {devices/lab_pin.sym} 380 100 0 0 {name=l14 lab=SER}
C {devices/lab_pin.sym} 420 130 0 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 420 100 0 0 {name=l16 lab=VSS}
T {drives two gate resistors} 440 140 0 0 0.2 0.2 {}
