v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -100 -20 100 200 {}
B 5 -142.5 17.5 -137.5 22.5 {name=RWLEN dir=in}
L 4 -140 20 -100 20 {}
T {RWLEN} -95 14 0 0 0.2 0.2 {}
B 5 -142.5 37.5 -137.5 42.5 {name=PREN dir=in}
L 4 -140 40 -100 40 {}
T {PREN} -95 34 0 0 0.2 0.2 {}
B 5 -142.5 57.5 -137.5 62.5 {name=SAE dir=in}
L 4 -140 60 -100 60 {}
T {SAE} -95 54 0 0 0.2 0.2 {}
B 5 -142.5 77.5 -137.5 82.5 {name=MRG dir=in}
L 4 -140 80 -100 80 {}
T {MRG} -95 74 0 0 0.2 0.2 {}
B 5 -142.5 97.5 -137.5 102.5 {name=DONE dir=in}
L 4 -140 100 -100 100 {}
T {DONE} -95 94 0 0 0.2 0.2 {}
B 5 -142.5 117.5 -137.5 122.5 {name=SAED dir=in}
L 4 -140 120 -100 120 {}
T {SAED} -95 114 0 0 0.2 0.2 {}
B 5 -142.5 137.5 -137.5 142.5 {name=FSHI dir=in}
L 4 -140 140 -100 140 {}
T {FSHI} -95 134 0 0 0.2 0.2 {}
B 5 137.5 17.5 142.5 22.5 {name=RWL dir=out}
L 4 100 20 140 20 {}
T {RWL} 95 14 0 1 0.2 0.2 {}
B 5 137.5 37.5 142.5 42.5 {name=PRE dir=out}
L 4 100 40 140 40 {}
T {PRE} 95 34 0 1 0.2 0.2 {}
B 5 137.5 57.5 142.5 62.5 {name=SAEN dir=out}
L 4 100 60 140 60 {}
T {SAEN} 95 54 0 1 0.2 0.2 {}
B 5 137.5 77.5 142.5 82.5 {name=SAENB dir=out}
L 4 100 80 140 80 {}
T {SAENB} 95 74 0 1 0.2 0.2 {}
B 5 137.5 97.5 142.5 102.5 {name=LDNB dir=out}
L 4 100 100 140 100 {}
T {LDNB} 95 94 0 1 0.2 0.2 {}
B 5 137.5 117.5 142.5 122.5 {name=LDMB dir=out}
L 4 100 120 140 120 {}
T {LDMB} 95 114 0 1 0.2 0.2 {}
B 5 137.5 137.5 142.5 142.5 {name=DVALID dir=out}
L 4 100 140 140 140 {}
T {DVALID} 95 134 0 1 0.2 0.2 {}
B 5 137.5 157.5 142.5 162.5 {name=VDD dir=inout}
L 4 100 160 140 160 {}
T {VDD} 95 154 0 1 0.2 0.2 {}
B 5 137.5 177.5 142.5 182.5 {name=VSS dir=inout}
L 4 100 180 140 180 {}
T {VSS} 95 174 0 1 0.2 0.2 {}
T {@symname} -60 205 0 0 0.25 0.25 {}
T {@name} -60 -40 0 0 0.25 0.25 {}
