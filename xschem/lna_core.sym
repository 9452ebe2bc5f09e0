v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -120 -100 120 100 {}
L 4 -120 -60 -140 -60 {}
B 5 -142.5 -62.5 -137.5 -57.5 {name=IN dir=in}
T {IN} -115 -66 0 0 0.2 0.2 {}
L 4 120 -20 140 -20 {}
B 5 137.5 -22.5 142.5 -17.5 {name=SRC dir=inout}
T {SRC} 115 -26 0 1 0.2 0.2 {}
L 4 120 -60 140 -60 {}
B 5 137.5 -62.5 142.5 -57.5 {name=OUT dir=out}
T {OUT} 115 -66 0 1 0.2 0.2 {}
L 4 -120 -20 -140 -20 {}
B 5 -142.5 -22.5 -137.5 -17.5 {name=IBIAS dir=in}
T {IBIAS} -115 -26 0 0 0.2 0.2 {}
L 4 -120 20 -140 20 {}
B 5 -142.5 17.5 -137.5 22.5 {name=VDD dir=inout}
T {VDD} -115 14 0 0 0.2 0.2 {}
L 4 -120 60 -140 60 {}
B 5 -142.5 57.5 -137.5 62.5 {name=VSS dir=inout}
T {VSS} -115 54 0 0 0.2 0.2 {}
L 4 120 20 140 20 {}
B 5 137.5 17.5 142.5 22.5 {name=DNW dir=inout}
T {DNW} 115 14 0 1 0.2 0.2 {}
T {@symname} -40 -130 0 0 0.25 0.25 {}
T {@name} -40 105 0 0 0.25 0.25 {}
