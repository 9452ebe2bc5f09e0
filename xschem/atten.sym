v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -130 -100 -130 {}
B 5 -122.5 -132.5 -117.5 -127.5 {name=IN dir=inout}
T {IN} -95 -136 0 0 0.2 0.2 {}
L 4 -120 -110 -100 -110 {}
B 5 -122.5 -112.5 -117.5 -107.5 {name=OUT dir=inout}
T {OUT} -95 -116 0 0 0.2 0.2 {}
L 4 -120 -90 -100 -90 {}
B 5 -122.5 -92.5 -117.5 -87.5 {name=S1 dir=in}
T {S1} -95 -96 0 0 0.2 0.2 {}
L 4 -120 -70 -100 -70 {}
B 5 -122.5 -72.5 -117.5 -67.5 {name=S2 dir=in}
T {S2} -95 -76 0 0 0.2 0.2 {}
L 4 -120 -50 -100 -50 {}
B 5 -122.5 -52.5 -117.5 -47.5 {name=S3 dir=in}
T {S3} -95 -56 0 0 0.2 0.2 {}
L 4 -120 -30 -100 -30 {}
B 5 -122.5 -32.5 -117.5 -27.5 {name=S4 dir=in}
T {S4} -95 -36 0 0 0.2 0.2 {}
L 4 -120 -10 -100 -10 {}
B 5 -122.5 -12.5 -117.5 -7.5 {name=S5 dir=in}
T {S5} -95 -16 0 0 0.2 0.2 {}
L 4 -120 10 -100 10 {}
B 5 -122.5 7.5 -117.5 12.5 {name=P1 dir=in}
T {P1} -95 4 0 0 0.2 0.2 {}
L 4 -120 30 -100 30 {}
B 5 -122.5 27.5 -117.5 32.5 {name=P2 dir=in}
T {P2} -95 24 0 0 0.2 0.2 {}
L 4 -120 50 -100 50 {}
B 5 -122.5 47.5 -117.5 52.5 {name=P3 dir=in}
T {P3} -95 44 0 0 0.2 0.2 {}
L 4 -120 70 -100 70 {}
B 5 -122.5 67.5 -117.5 72.5 {name=P4 dir=in}
T {P4} -95 64 0 0 0.2 0.2 {}
L 4 -120 90 -100 90 {}
B 5 -122.5 87.5 -117.5 92.5 {name=P5 dir=in}
T {P5} -95 84 0 0 0.2 0.2 {}
L 4 -120 110 -100 110 {}
B 5 -122.5 107.5 -117.5 112.5 {name=VSSA dir=inout}
T {VSSA} -95 104 0 0 0.2 0.2 {}
L 4 -120 130 -100 130 {}
B 5 -122.5 127.5 -117.5 132.5 {name=VSSB dir=inout}
T {VSSB} -95 124 0 0 0.2 0.2 {}
L 4 -120 150 -100 150 {}
B 5 -122.5 147.5 -117.5 152.5 {name=VSSC dir=inout}
T {VSSC} -95 144 0 0 0.2 0.2 {}
L 4 -120 170 -100 170 {}
B 5 -122.5 167.5 -117.5 172.5 {name=VSS dir=inout}
T {VSS} -95 164 0 0 0.2 0.2 {}
L 4 -120 190 -100 190 {}
B 5 -122.5 187.5 -117.5 192.5 {name=VDD dir=inout}
T {VDD} -95 184 0 0 0.2 0.2 {}
L 4 -120 210 -100 210 {}
B 5 -122.5 207.5 -117.5 212.5 {name=PWIN dir=inout}
T {PWIN} -95 204 0 0 0.2 0.2 {}
L 4 -120 230 -100 230 {}
B 5 -122.5 227.5 -117.5 232.5 {name=DNA dir=inout}
T {DNA} -95 224 0 0 0.2 0.2 {}
L 4 -120 250 -100 250 {}
B 5 -122.5 247.5 -117.5 252.5 {name=DNB dir=inout}
T {DNB} -95 244 0 0 0.2 0.2 {}
P 4 5 -100 -150 100 -150 100 270 -100 270 -100 -150 {}
T {@symname} -40 -180 0 0 0.3 0.3 {}
T {@name} 105 -150 0 0 0.2 0.2 {}
