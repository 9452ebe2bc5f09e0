v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -60 120 -60 {}
L 4 -120 60 120 60 {}
L 4 -120 -60 -120 60 {}
L 4 120 -60 120 60 {}
L 4 -140 -40 -120 -40 {}
L 4 120 -40 140 -40 {}
L 4 120 0 140 0 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
B 5 -142.5 -42.5 -137.5 -37.5 {name=EN dir=in}
B 5 137.5 -42.5 142.5 -37.5 {name=ILNA dir=out}
B 5 137.5 -2.5 142.5 2.5 {name=IBUF dir=out}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
T {EN} -115 -47 0 0 0.2 0.2 {}
T {ILNA} 115 -47 0 1 0.2 0.2 {}
T {IBUF} 115 -7 0 1 0.2 0.2 {}
T {VDD} 5 -57 0 0 0.2 0.2 {}
T {VSS} 5 40 0 0 0.2 0.2 {}
T {bias.sym  constant-gm bias symbol} -120 -110 0 0 0.2 0.2 {}
T {@symname} -40 15 0 0 0.25 0.25 {}
T {@name} 125 -80 0 0 0.2 0.2 {}
