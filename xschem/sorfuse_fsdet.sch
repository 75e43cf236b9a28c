v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------------} -40 -340 0 0 0.4 0.4 {}
T {sorfuse_fsdet.sch    FSOURCE-high detector for the read inhibit} -40 -310 0 0 0.4 0.4 {}
T {--------------------------------------------------} -40 -280 0 0 0.4 0.4 {}
C {ipin.sym} 0 -200 0 0 {name=pFSOURCE lab=FSOURCE}
C {opin.sym} 0 -170 0 0 {name=pFSHI lab=FSHI}
C {iopin.sym} 0 -140 0 0 {name=pVDD lab=VDD}
C {iopin.sym} 0 -110 0 0 {name=pVSS lab=VSS}
T {FSOURCE sensed on a thick-oxide gate} 200 -240 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 -160 0 0 {name=MFP l=4u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 -190 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 -160 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 260 -130 0 0 {name=l3 sig_type=std_logic lab=FSD}
C {lab_pin.sym} 260 -160 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {weak and long: 0.8 to 2.5 uA while FSOURCE is up, none at 0 V} 280 -152 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 -40 0 0 {name=MFN l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 260 -70 0 0 {name=l5 sig_type=std_logic lab=FSD}
C {lab_pin.sym} 220 -40 0 0 {name=l6 sig_type=std_logic lab=FSOURCE}
C {lab_pin.sym} 260 -10 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 260 -40 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {trips at 0.67 to 0.85 V of FSOURCE over the corners, far below the 3.0 V of programming} 280 -32 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -160 0 0 {name=MFIP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {0.5u: drives the 7u of read-driver gates on FSHI; FSOURCE moves over microseconds, so speed is not needed} 680 -152 0 0 0.15 0.15 {}
C {lab_pin.sym} 660 -190 0 0 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 -160 0 0 {name=l10 sig_type=std_logic lab=FSD}
C {lab_pin.sym} 660 -130 0 0 {name=l11 sig_type=std_logic lab=FSHI}
C {lab_pin.sym} 660 -160 0 0 {name=l12 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 -40 0 0 {name=MFIN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {0.3u: about half the PMOS strength, for a mid-rail output threshold} 680 -32 0 0 0.15 0.15 {}
C {lab_pin.sym} 660 -70 0 0 {name=l13 sig_type=std_logic lab=FSHI}
C {lab_pin.sym} 620 -40 0 0 {name=l14 sig_type=std_logic lab=FSD}
C {lab_pin.sym} 660 -10 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 660 -40 0 0 {name=l16 sig_type=std_logic lab=VSS}
