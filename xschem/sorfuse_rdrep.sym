v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -100 -20 100 100 {}
B 5 -142.5 17.5 -137.5 22.5 {name=VFB dir=in}
L 4 -140 20 -100 20 {}
T {VFB} -95 14 0 0 0.2 0.2 {}
B 5 -142.5 37.5 -137.5 42.5 {name=ENB dir=in}
L 4 -140 40 -100 40 {}
T {ENB} -95 34 0 0 0.2 0.2 {}
B 5 -142.5 57.5 -137.5 62.5 {name=ENH dir=in}
L 4 -140 60 -100 60 {}
T {ENH} -95 54 0 0 0.2 0.2 {}
B 5 -142.5 77.5 -137.5 82.5 {name=RFN dir=inout}
L 4 -140 80 -100 80 {}
T {RFN} -95 74 0 0 0.2 0.2 {}
B 5 137.5 17.5 142.5 22.5 {name=RBL dir=out}
L 4 100 20 140 20 {}
T {RBL} 95 14 0 1 0.2 0.2 {}
B 5 137.5 37.5 142.5 42.5 {name=RSO dir=out}
L 4 100 40 140 40 {}
T {RSO} 95 34 0 1 0.2 0.2 {}
B 5 137.5 57.5 142.5 62.5 {name=VDD dir=inout}
L 4 100 60 140 60 {}
T {VDD} 95 54 0 1 0.2 0.2 {}
B 5 137.5 77.5 142.5 82.5 {name=VSS dir=inout}
L 4 100 80 140 80 {}
T {VSS} 95 74 0 1 0.2 0.2 {}
T {@symname} -60 105 0 0 0.25 0.25 {}
T {@name} -60 -40 0 0 0.25 0.25 {}
