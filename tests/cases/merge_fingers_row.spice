* two-finger load, one finger turned round, beside a single device
.subckt cell A B G VDD VSS
X0 A G B VDD sg13_lv_pmos ad=0.5p pd=3u as=0.3p ps=2u w=2u l=1u pre_layout=0
X1 B G A VDD sg13_lv_pmos ad=0.2p pd=1u as=0.4p ps=2.5u w=2u l=1u
+ pre_layout=0
X2 A G VSS VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=1u l=0.13u pre_layout=0
C0 A VSS 1.5f
.ends
