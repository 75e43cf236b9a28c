v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -100 -20 100 80 {}
B 5 -142.5 17.5 -137.5 22.5 {name=FSOURCE dir=in}
L 4 -140 20 -100 20 {}
T {FSOURCE} -95 14 0 0 0.2 0.2 {}
B 5 137.5 17.5 142.5 22.5 {name=FSHI dir=out}
L 4 100 20 140 20 {}
T {FSHI} 95 14 0 1 0.2 0.2 {}
B 5 137.5 37.5 142.5 42.5 {name=VDD dir=inout}
L 4 100 40 140 40 {}
T {VDD} 95 34 0 1 0.2 0.2 {}
B 5 137.5 57.5 142.5 62.5 {name=VSS dir=inout}
L 4 100 60 140 60 {}
T {VSS} 95 54 0 1 0.2 0.2 {}
T {@symname} -60 85 0 0 0.25 0.25 {}
T {@name} -60 -40 0 0 0.25 0.25 {}
