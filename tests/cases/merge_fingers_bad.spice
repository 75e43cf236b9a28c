* a device whose width cannot be read
.subckt cell A G VSS
X0 A G VSS VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=wide l=0.13u
.ends
