v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias.sch  constant-gm reference with LNA and buffer mirrors} -400 -1040 0 0 0.4 0.4 {}
C {devices/ipin.sym} -400 -900 0 0 {name=p1 lab=EN}
C {devices/opin.sym} -400 -860 0 0 {name=p2 lab=ILNA}
C {devices/opin.sym} -400 -820 0 0 {name=p3 lab=IBUF}
C {devices/iopin.sym} -400 -780 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -400 -740 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -700 0 0 {name=MP1 W=260 L=1 nf=13 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -730 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 -670 0 1 {name=l2 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} -20 -700 0 0 {name=l3 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 20 -700 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {13 fingers at 10 uA, long L for rout} 110 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -700 0 0 {name=MP2 W=260 L=1 nf=13 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -730 0 1 {name=l5 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 -670 0 1 {name=l6 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 380 -700 0 0 {name=l7 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 420 -700 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {matches MP1} 510 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -700 0 0 {name=MP3 W=20 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -730 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 -670 0 1 {name=l10 sig_type=std_logic lab=cascode}
C {devices/lab_pin.sym} 780 -700 0 0 {name=l11 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 820 -700 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {one finger feeds cascode bias} 910 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -700 0 0 {name=MP4 W=260 L=1 nf=13 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -730 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1220 -670 0 1 {name=l14 sig_type=std_logic lab=ILNA}
C {devices/lab_pin.sym} 1180 -700 0 0 {name=l15 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 1220 -700 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {1:1 to MP1, 130 uA} 1310 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -700 0 0 {name=MP5 W=300 L=1 nf=15 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -730 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1620 -670 0 1 {name=l18 sig_type=std_logic lab=IBUF}
C {devices/lab_pin.sym} 1580 -700 0 0 {name=l19 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 1620 -700 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {15:13 to MP1, 150 uA} 1710 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -450 0 0 {name=MN3 W=40 L=0.15 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -480 0 1 {name=l21 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 20 -420 0 1 {name=l22 sig_type=std_logic lab=drain1}
C {devices/lab_pin.sym} -20 -450 0 0 {name=l23 sig_type=std_logic lab=cascode}
C {devices/lab_pin.sym} 20 -450 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {holds MN1 and MN2 drains equal} 110 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -450 0 0 {name=MN4 W=40 L=0.15 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -480 0 1 {name=l25 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 420 -420 0 1 {name=l26 sig_type=std_logic lab=drain2}
C {devices/lab_pin.sym} 380 -450 0 0 {name=l27 sig_type=std_logic lab=cascode}
C {devices/lab_pin.sym} 420 -450 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {matches MN3} 510 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -450 0 0 {name=MN5 W=1 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -480 0 1 {name=l29 sig_type=std_logic lab=cascode}
C {devices/lab_pin.sym} 820 -420 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 780 -450 0 0 {name=l31 sig_type=std_logic lab=cascode}
C {devices/lab_pin.sym} 820 -450 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {long L sets cascode gate near 1.2 V} 910 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -250 0 0 {name=MN1 W=20 L=0.15 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -280 0 1 {name=l33 sig_type=std_logic lab=drain1}
C {devices/lab_pin.sym} 20 -220 0 1 {name=l34 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 -250 0 0 {name=l35 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 20 -250 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {unit device, replica of LNA M3} 110 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -250 0 0 {name=MN2 W=80 L=0.15 nf=16 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -280 0 1 {name=l37 sig_type=std_logic lab=drain2}
C {devices/lab_pin.sym} 420 -220 0 1 {name=l38 sig_type=std_logic lab=source2}
C {devices/lab_pin.sym} 380 -250 0 0 {name=l39 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 420 -250 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {K = 4 units} 510 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 420 -100 0 0 {name=R1 W=5.73 L=7.8 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 420 -130 0 1 {name=l41 sig_type=std_logic lab=source2}
C {devices/lab_pin.sym} 420 -70 0 1 {name=l42 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 400 -100 0 0 {name=l43 sig_type=std_logic lab=VSS}
T {sets gm near 1/R, 130 uA at tt} 530 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 100 0 0 {name=MP6 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 70 0 1 {name=l44 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 130 0 1 {name=l45 sig_type=std_logic lab=enable_n}
C {devices/lab_pin.sym} -20 100 0 0 {name=l46 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 20 100 0 1 {name=l47 sig_type=std_logic lab=VDD}
T {enable inverter} 110 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 250 0 0 {name=MN6 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 220 0 1 {name=l48 sig_type=std_logic lab=enable_n}
C {devices/lab_pin.sym} 20 280 0 1 {name=l49 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 250 0 0 {name=l50 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 20 250 0 1 {name=l51 sig_type=std_logic lab=VSS}
T {enable inverter} 110 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 100 0 0 {name=MP7 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 70 0 1 {name=l52 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 130 0 1 {name=l53 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 380 100 0 0 {name=l54 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 420 100 0 1 {name=l55 sig_type=std_logic lab=VDD}
T {pMOS gates to VDD when off} 510 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 250 0 0 {name=MN7 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 220 0 1 {name=l56 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 820 280 0 1 {name=l57 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 780 250 0 0 {name=l58 sig_type=std_logic lab=enable_n}
C {devices/lab_pin.sym} 820 250 0 1 {name=l59 sig_type=std_logic lab=VSS}
T {nMOS gate to VSS when off} 910 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 250 0 0 {name=MN8 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 220 0 1 {name=l60 sig_type=std_logic lab=cascode}
C {devices/lab_pin.sym} 1220 280 0 1 {name=l61 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1180 250 0 0 {name=l62 sig_type=std_logic lab=enable_n}
C {devices/lab_pin.sym} 1220 250 0 1 {name=l63 sig_type=std_logic lab=VSS}
T {cascode gate to VSS when off} 1310 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 500 0 0 {name=MP8 W=0.42 L=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 470 0 1 {name=l64 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 530 0 1 {name=l65 sig_type=std_logic lab=kick}
C {devices/lab_pin.sym} -20 500 0 0 {name=l66 sig_type=std_logic lab=enable_n}
C {devices/lab_pin.sym} 20 500 0 1 {name=l67 sig_type=std_logic lab=VDD}
T {weak pull-up near 1 uA} 110 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 650 0 0 {name=MN9 W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 620 0 1 {name=l68 sig_type=std_logic lab=kick}
C {devices/lab_pin.sym} 420 680 0 1 {name=l69 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 380 650 0 0 {name=l70 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 420 650 0 1 {name=l71 sig_type=std_logic lab=VSS}
T {releases kick once ngate is up} 510 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 650 0 0 {name=MN10 W=1 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 620 0 1 {name=l72 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 820 680 0 1 {name=l73 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 780 650 0 0 {name=l74 sig_type=std_logic lab=kick}
C {devices/lab_pin.sym} 820 650 0 1 {name=l75 sig_type=std_logic lab=VSS}
T {injects start-up current} 910 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 650 0 0 {name=MN11 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 620 0 1 {name=l76 sig_type=std_logic lab=kick}
C {devices/lab_pin.sym} 1220 680 0 1 {name=l77 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1180 650 0 0 {name=l78 sig_type=std_logic lab=enable_n}
C {devices/lab_pin.sym} 1220 650 0 1 {name=l79 sig_type=std_logic lab=VSS}
T {holds start-up off when disabled} 1310 630 0 0 0.2 0.2 {}
