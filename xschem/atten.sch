v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {atten.sch  five-step 6 dB switched pi attenuator} -700 -800 0 0 0.4 0.4 {}
C {devices/iopin.sym} -700 -600 0 0 {name=p1 lab=IN}
C {devices/iopin.sym} -700 -540 0 0 {name=p2 lab=OUT}
C {devices/ipin.sym} -700 -480 0 0 {name=p3 lab=S1}
C {devices/ipin.sym} -700 -420 0 0 {name=p4 lab=S2}
C {devices/ipin.sym} -700 -360 0 0 {name=p5 lab=S3}
C {devices/ipin.sym} -700 -300 0 0 {name=p6 lab=S4}
C {devices/ipin.sym} -700 -240 0 0 {name=p7 lab=S5}
C {devices/ipin.sym} -700 -180 0 0 {name=p8 lab=P1}
C {devices/ipin.sym} -700 -120 0 0 {name=p9 lab=P2}
C {devices/ipin.sym} -700 -60 0 0 {name=p10 lab=P3}
C {devices/ipin.sym} -700 0 0 0 {name=p11 lab=P4}
C {devices/ipin.sym} -700 60 0 0 {name=p12 lab=P5}
C {devices/iopin.sym} -700 120 0 0 {name=p13 lab=VSSA}
C {devices/iopin.sym} -700 180 0 0 {name=p14 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} -300 -400 0 0 {name=RBLEED W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -300 -430 0 0 {name=l1 lab=IN}
C {devices/lab_pin.sym} -300 -370 0 0 {name=l2 lab=VSSA}
C {devices/lab_pin.sym} -320 -400 0 0 {name=l3 lab=VSS}
T {holds the switch channels at 0 V} -280 -360 0 0 0.2 0.2 {}
T {section 1} 0 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_generic_po.sym} 100 -400 0 0 {name=RSER1 W=5 L=4.36 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 100 -430 0 0 {name=l4 lab=IN}
C {devices/lab_pin.sym} 100 -370 0 0 {name=l5 lab=LINE1}
T {pad set above 6 dB for bypass loss} 120 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -400 0 0 {name=MSER1 W=200 L=0.15 nf=40 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -430 0 0 {name=l6 lab=IN}
C {devices/lab_pin.sym} 280 -400 0 0 {name=l7 lab=GATE_SER1}
C {devices/lab_pin.sym} 320 -370 0 0 {name=l8 lab=LINE1}
C {devices/lab_pin.sym} 320 -400 0 0 {name=l9 lab=VSS}
T {bypass, 4.5 ohm on, 0.25 pF to VSS} 340 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 500 -400 0 0 {name=RGSER1 W=0.35 L=12 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 500 -430 0 0 {name=l10 lab=S1}
C {devices/lab_pin.sym} 500 -370 0 0 {name=l11 lab=GATE_SER1}
C {devices/lab_pin.sym} 480 -400 0 0 {name=l12 lab=VSS}
T {gate follows the RF swing} 520 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 100 -100 0 0 {name=RSHU1_IN W=5.73 L=0.85 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 100 -130 0 0 {name=l13 lab=IN}
C {devices/lab_pin.sym} 100 -70 0 0 {name=l14 lab=ARM1_IN}
C {devices/lab_pin.sym} 80 -100 0 0 {name=l15 lab=VSS}
T {wide body for the head resistance} 120 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 100 0 0 {name=MSHU1_IN W=60 L=0.15 nf=12 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 70 0 0 {name=l16 lab=ARM1_IN}
C {devices/lab_pin.sym} 80 100 0 0 {name=l17 lab=GATE_SHU1_IN}
C {devices/lab_pin.sym} 120 130 0 0 {name=l18 lab=VSSA}
C {devices/lab_pin.sym} 120 100 0 0 {name=l19 lab=VSS}
T {on-resistance near 11 % of the arm} 140 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 100 300 0 0 {name=RGSHU1_IN W=0.35 L=12 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 100 270 0 0 {name=l20 lab=P1}
C {devices/lab_pin.sym} 100 330 0 0 {name=l21 lab=GATE_SHU1_IN}
C {devices/lab_pin.sym} 80 300 0 0 {name=l22 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 600 -100 0 0 {name=RSHU1_OUT W=5.73 L=0.85 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 -130 0 0 {name=l23 lab=LINE1}
C {devices/lab_pin.sym} 600 -70 0 0 {name=l24 lab=ARM1_OUT}
C {devices/lab_pin.sym} 580 -100 0 0 {name=l25 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 100 0 0 {name=MSHU1_OUT W=60 L=0.15 nf=12 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 70 0 0 {name=l26 lab=ARM1_OUT}
C {devices/lab_pin.sym} 580 100 0 0 {name=l27 lab=GATE_SHU1_OUT}
C {devices/lab_pin.sym} 620 130 0 0 {name=l28 lab=VSSA}
C {devices/lab_pin.sym} 620 100 0 0 {name=l29 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 600 300 0 0 {name=RGSHU1_OUT W=0.35 L=12 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 270 0 0 {name=l30 lab=P1}
C {devices/lab_pin.sym} 600 330 0 0 {name=l31 lab=GATE_SHU1_OUT}
C {devices/lab_pin.sym} 580 300 0 0 {name=l32 lab=VSS}
T {section 2} 1200 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_generic_po.sym} 1300 -400 0 0 {name=RSER2 W=5 L=4.44 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1300 -430 0 0 {name=l33 lab=LINE1}
C {devices/lab_pin.sym} 1300 -370 0 0 {name=l34 lab=LINE2}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -400 0 0 {name=MSER2 W=200 L=0.15 nf=40 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -430 0 0 {name=l35 lab=LINE1}
C {devices/lab_pin.sym} 1480 -400 0 0 {name=l36 lab=GATE_SER2}
C {devices/lab_pin.sym} 1520 -370 0 0 {name=l37 lab=LINE2}
C {devices/lab_pin.sym} 1520 -400 0 0 {name=l38 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1700 -400 0 0 {name=RGSER2 W=0.35 L=12 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1700 -430 0 0 {name=l39 lab=S2}
C {devices/lab_pin.sym} 1700 -370 0 0 {name=l40 lab=GATE_SER2}
C {devices/lab_pin.sym} 1680 -400 0 0 {name=l41 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1300 -100 0 0 {name=RSHU2_IN W=5.73 L=0.82 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1300 -130 0 0 {name=l42 lab=LINE1}
C {devices/lab_pin.sym} 1300 -70 0 0 {name=l43 lab=ARM2_IN}
C {devices/lab_pin.sym} 1280 -100 0 0 {name=l44 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1300 100 0 0 {name=MSHU2_IN W=60 L=0.15 nf=12 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 70 0 0 {name=l45 lab=ARM2_IN}
C {devices/lab_pin.sym} 1280 100 0 0 {name=l46 lab=GATE_SHU2_IN}
C {devices/lab_pin.sym} 1320 130 0 0 {name=l47 lab=VSSA}
C {devices/lab_pin.sym} 1320 100 0 0 {name=l48 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1300 300 0 0 {name=RGSHU2_IN W=0.35 L=12 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1300 270 0 0 {name=l49 lab=P2}
C {devices/lab_pin.sym} 1300 330 0 0 {name=l50 lab=GATE_SHU2_IN}
C {devices/lab_pin.sym} 1280 300 0 0 {name=l51 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1800 -100 0 0 {name=RSHU2_OUT W=5.73 L=0.82 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 -130 0 0 {name=l52 lab=LINE2}
C {devices/lab_pin.sym} 1800 -70 0 0 {name=l53 lab=ARM2_OUT}
C {devices/lab_pin.sym} 1780 -100 0 0 {name=l54 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 100 0 0 {name=MSHU2_OUT W=60 L=0.15 nf=12 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 70 0 0 {name=l55 lab=ARM2_OUT}
C {devices/lab_pin.sym} 1780 100 0 0 {name=l56 lab=GATE_SHU2_OUT}
C {devices/lab_pin.sym} 1820 130 0 0 {name=l57 lab=VSSA}
C {devices/lab_pin.sym} 1820 100 0 0 {name=l58 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1800 300 0 0 {name=RGSHU2_OUT W=0.35 L=12 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 270 0 0 {name=l59 lab=P2}
C {devices/lab_pin.sym} 1800 330 0 0 {name=l60 lab=GATE_SHU2_OUT}
C {devices/lab_pin.sym} 1780 300 0 0 {name=l61 lab=VSS}
T {section 3} 2400 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_generic_po.sym} 2500 -400 0 0 {name=RSER3 W=5 L=4.44 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2500 -430 0 0 {name=l62 lab=LINE2}
C {devices/lab_pin.sym} 2500 -370 0 0 {name=l63 lab=LINE3}
C {sky130_fd_pr/nfet_01v8.sym} 2700 -400 0 0 {name=MSER3 W=200 L=0.15 nf=40 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 -430 0 0 {name=l64 lab=LINE2}
C {devices/lab_pin.sym} 2680 -400 0 0 {name=l65 lab=GATE_SER3}
C {devices/lab_pin.sym} 2720 -370 0 0 {name=l66 lab=LINE3}
C {devices/lab_pin.sym} 2720 -400 0 0 {name=l67 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2900 -400 0 0 {name=RGSER3 W=0.35 L=12 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2900 -430 0 0 {name=l68 lab=S3}
C {devices/lab_pin.sym} 2900 -370 0 0 {name=l69 lab=GATE_SER3}
C {devices/lab_pin.sym} 2880 -400 0 0 {name=l70 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2500 -100 0 0 {name=RSHU3_IN W=5.73 L=0.82 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2500 -130 0 0 {name=l71 lab=LINE2}
C {devices/lab_pin.sym} 2500 -70 0 0 {name=l72 lab=ARM3_IN}
C {devices/lab_pin.sym} 2480 -100 0 0 {name=l73 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2500 100 0 0 {name=MSHU3_IN W=60 L=0.15 nf=12 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 70 0 0 {name=l74 lab=ARM3_IN}
C {devices/lab_pin.sym} 2480 100 0 0 {name=l75 lab=GATE_SHU3_IN}
C {devices/lab_pin.sym} 2520 130 0 0 {name=l76 lab=VSSA}
C {devices/lab_pin.sym} 2520 100 0 0 {name=l77 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2500 300 0 0 {name=RGSHU3_IN W=0.35 L=12 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2500 270 0 0 {name=l78 lab=P3}
C {devices/lab_pin.sym} 2500 330 0 0 {name=l79 lab=GATE_SHU3_IN}
C {devices/lab_pin.sym} 2480 300 0 0 {name=l80 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 3000 -100 0 0 {name=RSHU3_OUT W=5.73 L=0.82 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3000 -130 0 0 {name=l81 lab=LINE3}
C {devices/lab_pin.sym} 3000 -70 0 0 {name=l82 lab=ARM3_OUT}
C {devices/lab_pin.sym} 2980 -100 0 0 {name=l83 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3000 100 0 0 {name=MSHU3_OUT W=60 L=0.15 nf=12 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 70 0 0 {name=l84 lab=ARM3_OUT}
C {devices/lab_pin.sym} 2980 100 0 0 {name=l85 lab=GATE_SHU3_OUT}
C {devices/lab_pin.sym} 3020 130 0 0 {name=l86 lab=VSSA}
C {devices/lab_pin.sym} 3020 100 0 0 {name=l87 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 3000 300 0 0 {name=RGSHU3_OUT W=0.35 L=12 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3000 270 0 0 {name=l88 lab=P3}
C {devices/lab_pin.sym} 3000 330 0 0 {name=l89 lab=GATE_SHU3_OUT}
C {devices/lab_pin.sym} 2980 300 0 0 {name=l90 lab=VSS}
T {section 4} 3600 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_generic_po.sym} 3700 -400 0 0 {name=RSER4 W=5 L=4.52 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3700 -430 0 0 {name=l91 lab=LINE3}
C {devices/lab_pin.sym} 3700 -370 0 0 {name=l92 lab=LINE4}
C {sky130_fd_pr/nfet_01v8.sym} 3900 -400 0 0 {name=MSER4 W=200 L=0.15 nf=40 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3920 -430 0 0 {name=l93 lab=LINE3}
C {devices/lab_pin.sym} 3880 -400 0 0 {name=l94 lab=GATE_SER4}
C {devices/lab_pin.sym} 3920 -370 0 0 {name=l95 lab=LINE4}
C {devices/lab_pin.sym} 3920 -400 0 0 {name=l96 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 4100 -400 0 0 {name=RGSER4 W=0.35 L=12 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4100 -430 0 0 {name=l97 lab=S4}
C {devices/lab_pin.sym} 4100 -370 0 0 {name=l98 lab=GATE_SER4}
C {devices/lab_pin.sym} 4080 -400 0 0 {name=l99 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 3700 -100 0 0 {name=RSHU4_IN W=5.73 L=0.79 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3700 -130 0 0 {name=l100 lab=LINE3}
C {devices/lab_pin.sym} 3700 -70 0 0 {name=l101 lab=ARM4_IN}
C {devices/lab_pin.sym} 3680 -100 0 0 {name=l102 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3700 100 0 0 {name=MSHU4_IN W=60 L=0.15 nf=12 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3720 70 0 0 {name=l103 lab=ARM4_IN}
C {devices/lab_pin.sym} 3680 100 0 0 {name=l104 lab=GATE_SHU4_IN}
C {devices/lab_pin.sym} 3720 130 0 0 {name=l105 lab=VSSA}
C {devices/lab_pin.sym} 3720 100 0 0 {name=l106 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 3700 300 0 0 {name=RGSHU4_IN W=0.35 L=12 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3700 270 0 0 {name=l107 lab=P4}
C {devices/lab_pin.sym} 3700 330 0 0 {name=l108 lab=GATE_SHU4_IN}
C {devices/lab_pin.sym} 3680 300 0 0 {name=l109 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 4200 -100 0 0 {name=RSHU4_OUT W=5.73 L=0.79 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4200 -130 0 0 {name=l110 lab=LINE4}
C {devices/lab_pin.sym} 4200 -70 0 0 {name=l111 lab=ARM4_OUT}
C {devices/lab_pin.sym} 4180 -100 0 0 {name=l112 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4200 100 0 0 {name=MSHU4_OUT W=60 L=0.15 nf=12 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4220 70 0 0 {name=l113 lab=ARM4_OUT}
C {devices/lab_pin.sym} 4180 100 0 0 {name=l114 lab=GATE_SHU4_OUT}
C {devices/lab_pin.sym} 4220 130 0 0 {name=l115 lab=VSSA}
C {devices/lab_pin.sym} 4220 100 0 0 {name=l116 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 4200 300 0 0 {name=RGSHU4_OUT W=0.35 L=12 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4200 270 0 0 {name=l117 lab=P4}
C {devices/lab_pin.sym} 4200 330 0 0 {name=l118 lab=GATE_SHU4_OUT}
C {devices/lab_pin.sym} 4180 300 0 0 {name=l119 lab=VSS}
T {section 5} 4800 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_generic_po.sym} 4900 -400 0 0 {name=RSER5 W=5 L=5.86 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4900 -430 0 0 {name=l120 lab=LINE4}
C {devices/lab_pin.sym} 4900 -370 0 0 {name=l121 lab=OUT}
T {8.5 dB pad, state 4 output mismatch} 4920 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5100 -400 0 0 {name=MSER5 W=200 L=0.15 nf=40 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5120 -430 0 0 {name=l122 lab=LINE4}
C {devices/lab_pin.sym} 5080 -400 0 0 {name=l123 lab=GATE_SER5}
C {devices/lab_pin.sym} 5120 -370 0 0 {name=l124 lab=OUT}
C {devices/lab_pin.sym} 5120 -400 0 0 {name=l125 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 5300 -400 0 0 {name=RGSER5 W=0.35 L=12 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 5300 -430 0 0 {name=l126 lab=S5}
C {devices/lab_pin.sym} 5300 -370 0 0 {name=l127 lab=GATE_SER5}
C {devices/lab_pin.sym} 5280 -400 0 0 {name=l128 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 4900 -100 0 0 {name=RSHU5_IN W=5.73 L=0.46 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4900 -130 0 0 {name=l129 lab=LINE4}
C {devices/lab_pin.sym} 4900 -70 0 0 {name=l130 lab=ARM5_IN}
C {devices/lab_pin.sym} 4880 -100 0 0 {name=l131 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4900 100 0 0 {name=MSHU5_IN W=80 L=0.15 nf=16 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4920 70 0 0 {name=l132 lab=ARM5_IN}
C {devices/lab_pin.sym} 4880 100 0 0 {name=l133 lab=GATE_SHU5_IN}
C {devices/lab_pin.sym} 4920 130 0 0 {name=l134 lab=VSSA}
C {devices/lab_pin.sym} 4920 100 0 0 {name=l135 lab=VSS}
T {wider for the short 110 ohm arm} 4940 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 4900 300 0 0 {name=RGSHU5_IN W=0.35 L=12 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4900 270 0 0 {name=l136 lab=P5}
C {devices/lab_pin.sym} 4900 330 0 0 {name=l137 lab=GATE_SHU5_IN}
C {devices/lab_pin.sym} 4880 300 0 0 {name=l138 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 5400 -100 0 0 {name=RSHU5_OUT W=5.73 L=0.46 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 5400 -130 0 0 {name=l139 lab=OUT}
C {devices/lab_pin.sym} 5400 -70 0 0 {name=l140 lab=ARM5_OUT}
C {devices/lab_pin.sym} 5380 -100 0 0 {name=l141 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 5400 100 0 0 {name=MSHU5_OUT W=80 L=0.15 nf=16 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5420 70 0 0 {name=l142 lab=ARM5_OUT}
C {devices/lab_pin.sym} 5380 100 0 0 {name=l143 lab=GATE_SHU5_OUT}
C {devices/lab_pin.sym} 5420 130 0 0 {name=l144 lab=VSSA}
C {devices/lab_pin.sym} 5420 100 0 0 {name=l145 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 5400 300 0 0 {name=RGSHU5_OUT W=0.35 L=12 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 5400 270 0 0 {name=l146 lab=P5}
C {devices/lab_pin.sym} 5400 330 0 0 {name=l147 lab=GATE_SHU5_OUT}
C {devices/lab_pin.sym} 5380 300 0 0 {name=l148 lab=VSS}
