v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -100 -20 100 120 {}
B 5 -142.5 17.5 -137.5 22.5 {name=EN dir=in}
L 4 -140 20 -100 20 {}
T {EN} -95 14 0 0 0.2 0.2 {}
B 5 -142.5 37.5 -137.5 42.5 {name=RBL dir=in}
L 4 -140 40 -100 40 {}
T {RBL} -95 34 0 0 0.2 0.2 {}
B 5 -142.5 57.5 -137.5 62.5 {name=RSO dir=in}
L 4 -140 60 -100 60 {}
T {RSO} -95 54 0 0 0.2 0.2 {}
B 5 -142.5 77.5 -137.5 82.5 {name=RFN dir=inout}
L 4 -140 80 -100 80 {}
T {RFN} -95 74 0 0 0.2 0.2 {}
B 5 137.5 17.5 142.5 22.5 {name=VBIAS dir=out}
L 4 100 20 140 20 {}
T {VBIAS} 95 14 0 1 0.2 0.2 {}
B 5 137.5 37.5 142.5 42.5 {name=ENB dir=out}
L 4 100 40 140 40 {}
T {ENB} 95 34 0 1 0.2 0.2 {}
B 5 137.5 57.5 142.5 62.5 {name=ENH dir=out}
L 4 100 60 140 60 {}
T {ENH} 95 54 0 1 0.2 0.2 {}
B 5 137.5 77.5 142.5 82.5 {name=VDD dir=inout}
L 4 100 80 140 80 {}
T {VDD} 95 74 0 1 0.2 0.2 {}
B 5 137.5 97.5 142.5 102.5 {name=VSS dir=inout}
L 4 100 100 140 100 {}
T {VSS} 95 94 0 1 0.2 0.2 {}
T {@symname} -60 125 0 0 0.25 0.25 {}
T {@name} -60 -40 0 0 0.25 0.25 {}
