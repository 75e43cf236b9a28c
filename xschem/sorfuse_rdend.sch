v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------------} -40 -340 0 0 0.4 0.4 {}
T {sorfuse_rdend.sch    sense enable return at the far end of the row} -40 -310 0 0 0.4 0.4 {}
T {--------------------------------------------------} -40 -280 0 0 0.4 0.4 {}
C {ipin.sym} 0 -200 0 0 {name=pSAEN lab=SAEN}
C {opin.sym} 0 -170 0 0 {name=pSAED lab=SAED}
C {iopin.sym} 0 -140 0 0 {name=pVDD lab=VDD}
C {iopin.sym} 0 -110 0 0 {name=pVSS lab=VSS}
T {sense enable return, far end of the row} 200 -240 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 -160 0 0 {name=MEP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 -190 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 -160 0 0 {name=l2 sig_type=std_logic lab=SAEN}
C {lab_pin.sym} 260 -130 0 0 {name=l3 sig_type=std_logic lab=SAED}
C {lab_pin.sym} 260 -160 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {2u: drives the return wire, high once SAEN has fallen here} 280 -152 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 -40 0 0 {name=MEN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 -70 0 0 {name=l5 sig_type=std_logic lab=SAED}
C {lab_pin.sym} 220 -40 0 0 {name=l6 sig_type=std_logic lab=SAEN}
C {lab_pin.sym} 260 -10 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 260 -40 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {half of MEP} 280 -32 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 260 80 0 0 {name=CSD model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 260 50 0 0 {name=l9 sig_type=std_logic lab=SAED}
C {lab_pin.sym} 260 110 0 0 {name=l10 sig_type=std_logic lab=VSS}
T {return wire along the row} 280 88 0 0 0.15 0.15 {}
