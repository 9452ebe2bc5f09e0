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
T {pMOS mirror} -20 -820 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -700 0 0 {name=MP1 W=260 L=1 nf=13 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -730 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 -700 0 0 {name=l2 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 20 -670 0 1 {name=l3 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 20 -700 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {13 fingers of 10 uA, L = 1 for rout} 90 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -700 0 0 {name=MP2 W=260 L=1 nf=13 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -730 0 1 {name=l5 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 480 -700 0 0 {name=l6 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 520 -670 0 1 {name=l7 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 520 -700 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {diode, matches MP1} 590 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -700 0 0 {name=MP3 W=260 L=1 nf=13 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -730 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 980 -700 0 0 {name=l10 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 1020 -670 0 1 {name=l11 sig_type=std_logic lab=ILNA}
C {devices/lab_pin.sym} 1020 -700 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {ILNA 130 uA, 13 fingers} 1090 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -700 0 0 {name=MP4 W=300 L=1 nf=15 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -730 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1480 -700 0 0 {name=l14 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 1520 -670 0 1 {name=l15 sig_type=std_logic lab=IBUF}
C {devices/lab_pin.sym} 1520 -700 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {IBUF 150 uA, 15 fingers} 1590 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -700 0 0 {name=MP5 W=20 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -730 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1980 -700 0 0 {name=l18 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 2020 -670 0 1 {name=l19 sig_type=std_logic lab=cascode}
C {devices/lab_pin.sym} 2020 -700 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {one finger for the cascode bias} 2090 -720 0 0 0.2 0.2 {}
T {Reference pair} -20 -570 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -450 0 0 {name=MN3 W=80 L=0.15 nf=16 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -480 0 1 {name=l21 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} -20 -450 0 0 {name=l22 sig_type=std_logic lab=cascode}
C {devices/lab_pin.sym} 20 -420 0 1 {name=l23 sig_type=std_logic lab=drain1}
C {devices/lab_pin.sym} 20 -450 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {cascode, same as MN4} 90 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -450 0 0 {name=MN4 W=80 L=0.15 nf=16 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -480 0 1 {name=l25 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 480 -450 0 0 {name=l26 sig_type=std_logic lab=cascode}
C {devices/lab_pin.sym} 520 -420 0 1 {name=l27 sig_type=std_logic lab=drain2}
C {devices/lab_pin.sym} 520 -450 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {Both pair drains are held near 0.3 V.
This cancels the DIBL of the short pair
and keeps the current off VDD.} 590 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -450 0 0 {name=MN5 W=1 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -480 0 1 {name=l29 sig_type=std_logic lab=cascode}
C {devices/lab_pin.sym} 980 -450 0 0 {name=l30 sig_type=std_logic lab=cascode}
C {devices/lab_pin.sym} 1020 -420 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 -450 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {diode, cascode gate near 1 V} 1090 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -250 0 0 {name=MN1 W=20 L=0.15 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -280 0 1 {name=l33 sig_type=std_logic lab=drain1}
C {devices/lab_pin.sym} -20 -250 0 0 {name=l34 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 20 -220 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 -250 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {unit device, same as LNA M3} 90 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -250 0 0 {name=MN2 W=80 L=0.15 nf=16 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -280 0 1 {name=l37 sig_type=std_logic lab=drain2}
C {devices/lab_pin.sym} 480 -250 0 0 {name=l38 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 520 -220 0 1 {name=l39 sig_type=std_logic lab=source2}
C {devices/lab_pin.sym} 520 -250 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {K = 4 units} 590 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 520 -100 0 0 {name=R1 W=5.73 L=7.7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 520 -130 0 1 {name=l41 sig_type=std_logic lab=source2}
C {devices/lab_pin.sym} 520 -70 0 1 {name=l42 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 500 -100 0 0 {name=l43 sig_type=std_logic lab=VSS}
T {gm = 1/R, 130 uA at tt} 610 -120 0 0 0.2 0.2 {}
T {Enable} -20 -20 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 100 0 0 {name=MP6 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 70 0 1 {name=l44 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 100 0 0 {name=l45 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 20 130 0 1 {name=l46 sig_type=std_logic lab=enable_n}
C {devices/lab_pin.sym} 20 100 0 1 {name=l47 sig_type=std_logic lab=VDD}
T {enable inverter} 90 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 250 0 0 {name=MN6 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 220 0 1 {name=l48 sig_type=std_logic lab=enable_n}
C {devices/lab_pin.sym} -20 250 0 0 {name=l49 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 20 280 0 1 {name=l50 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 250 0 1 {name=l51 sig_type=std_logic lab=VSS}
T {enable inverter} 90 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 100 0 0 {name=MP7 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 70 0 1 {name=l52 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 480 100 0 0 {name=l53 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 520 130 0 1 {name=l54 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 520 100 0 1 {name=l55 sig_type=std_logic lab=VDD}
T {pMOS gates to VDD when off} 590 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 250 0 0 {name=MN7 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 220 0 1 {name=l56 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 980 250 0 0 {name=l57 sig_type=std_logic lab=enable_n}
C {devices/lab_pin.sym} 1020 280 0 1 {name=l58 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 250 0 1 {name=l59 sig_type=std_logic lab=VSS}
T {nMOS gates to VSS when off} 1090 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 250 0 0 {name=MN8 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 220 0 1 {name=l60 sig_type=std_logic lab=cascode}
C {devices/lab_pin.sym} 1480 250 0 0 {name=l61 sig_type=std_logic lab=enable_n}
C {devices/lab_pin.sym} 1520 280 0 1 {name=l62 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1520 250 0 1 {name=l63 sig_type=std_logic lab=VSS}
T {cascode gate to VSS when off} 1590 230 0 0 0.2 0.2 {}
T {Start-up} -20 380 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 500 0 0 {name=MP8 W=0.42 L=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 470 0 1 {name=l64 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 500 0 0 {name=l65 sig_type=std_logic lab=enable_n}
C {devices/lab_pin.sym} 20 530 0 1 {name=l66 sig_type=std_logic lab=kick}
C {devices/lab_pin.sym} 20 500 0 1 {name=l67 sig_type=std_logic lab=VDD}
T {weak pull-up, 1 to 2 uA} 90 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 650 0 0 {name=MN9 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 620 0 1 {name=l68 sig_type=std_logic lab=kick}
C {devices/lab_pin.sym} 480 650 0 0 {name=l69 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 520 680 0 1 {name=l70 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 520 650 0 1 {name=l71 sig_type=std_logic lab=VSS}
T {releases kick once ngate is up} 590 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 650 0 0 {name=MN10 W=1 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 620 0 1 {name=l72 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 980 650 0 0 {name=l73 sig_type=std_logic lab=kick}
C {devices/lab_pin.sym} 1020 680 0 1 {name=l74 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 650 0 1 {name=l75 sig_type=std_logic lab=VSS}
T {injects start-up current} 1090 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 650 0 0 {name=MN11 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 620 0 1 {name=l76 sig_type=std_logic lab=kick}
C {devices/lab_pin.sym} 1480 650 0 0 {name=l77 sig_type=std_logic lab=enable_n}
C {devices/lab_pin.sym} 1520 680 0 1 {name=l78 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1520 650 0 1 {name=l79 sig_type=std_logic lab=VSS}
T {holds start-up off when disabled} 1590 630 0 0 0.2 0.2 {}
