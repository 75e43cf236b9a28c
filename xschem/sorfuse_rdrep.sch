v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------------} -40 -340 0 0 0.4 0.4 {}
T {sorfuse_rdrep.sch    replica read column of the trip reference} -40 -310 0 0 0.4 0.4 {}
T {--------------------------------------------------} -40 -280 0 0 0.4 0.4 {}
C {ipin.sym} 0 -200 0 0 {name=pVFB lab=VFB}
C {ipin.sym} 0 -170 0 0 {name=pENB lab=ENB}
C {ipin.sym} 0 -140 0 0 {name=pENH lab=ENH}
C {iopin.sym} 0 -110 0 0 {name=pRFN lab=RFN}
C {opin.sym} 0 -80 0 0 {name=pRBL lab=RBL}
C {opin.sym} 0 -50 0 0 {name=pRSO lab=RSO}
C {iopin.sym} 0 -20 0 0 {name=pVDD lab=VDD}
C {iopin.sym} 0 10 0 0 {name=pVSS lab=VSS}
T {replica column, one finger of each column device} 200 -240 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 -160 0 0 {name=MRL l=1u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 -190 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 -160 0 0 {name=l2 sig_type=std_logic lab=VFB}
C {lab_pin.sym} 260 -130 0 0 {name=l3 sig_type=std_logic lab=RXN}
C {lab_pin.sym} 260 -160 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {one finger of the 10u/1u ng=4 column load} 280 -152 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 -40 0 0 {name=MRS l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 -70 0 0 {name=l5 sig_type=std_logic lab=RXN}
C {lab_pin.sym} 220 -40 0 0 {name=l6 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 260 -10 0 0 {name=l7 sig_type=std_logic lab=RBL}
C {lab_pin.sym} 260 -40 0 0 {name=l8 sig_type=std_logic lab=VDD}
T {one finger of the column switch, on while EN is high} 280 -32 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 80 0 0 {name=MRR l=0.6u w=6.75u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 260 50 0 0 {name=l9 sig_type=std_logic lab=RFN}
C {lab_pin.sym} 220 80 0 0 {name=l10 sig_type=std_logic lab=ENH}
C {lab_pin.sym} 260 110 0 0 {name=l11 sig_type=std_logic lab=RBL}
C {lab_pin.sym} 260 80 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {one finger of the read NMOS, gate at VDD while EN is high} 280 88 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 260 200 0 0 {name=CRB model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 260 170 0 0 {name=l13 sig_type=std_logic lab=RBL}
C {lab_pin.sym} 260 230 0 0 {name=l14 sig_type=std_logic lab=VSS}
T {replica bitline wire} 280 208 0 0 0.15 0.15 {}
T {replica sense inverter, column sizes} 700 -240 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 -160 0 0 {name=MSIP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 760 -190 0 0 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 720 -160 0 0 {name=l16 sig_type=std_logic lab=RBL}
C {lab_pin.sym} 760 -130 0 0 {name=l17 sig_type=std_logic lab=SCP}
C {lab_pin.sym} 760 -160 0 0 {name=l18 sig_type=std_logic lab=VDD}
T {same as the column} 780 -152 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 -40 0 0 {name=MSEP l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 760 -70 0 0 {name=l19 sig_type=std_logic lab=SCP}
C {lab_pin.sym} 720 -40 0 0 {name=l20 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 760 -10 0 0 {name=l21 sig_type=std_logic lab=RSO}
C {lab_pin.sym} 760 -40 0 0 {name=l22 sig_type=std_logic lab=VDD}
T {enables held on, next to RSO as in the column} 780 -32 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 80 0 0 {name=MSEN l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 760 50 0 0 {name=l23 sig_type=std_logic lab=RSO}
C {lab_pin.sym} 720 80 0 0 {name=l24 sig_type=std_logic lab=ENH}
C {lab_pin.sym} 760 110 0 0 {name=l25 sig_type=std_logic lab=SCN}
C {lab_pin.sym} 760 80 0 0 {name=l26 sig_type=std_logic lab=VSS}
T {same} 780 88 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 200 0 0 {name=MSIN l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 760 170 0 0 {name=l27 sig_type=std_logic lab=SCN}
C {lab_pin.sym} 720 200 0 0 {name=l28 sig_type=std_logic lab=RBL}
C {lab_pin.sym} 760 230 0 0 {name=l29 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 760 200 0 0 {name=l30 sig_type=std_logic lab=VSS}
T {same} 780 208 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 320 0 0 {name=MSR l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 760 290 0 0 {name=l601 sig_type=std_logic lab=RSO}
C {lab_pin.sym} 760 350 0 0 {name=l602 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 320 0 0 {name=l603 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 760 320 0 0 {name=l604 sig_type=std_logic lab=VSS}
T {1u, off: the column's SO reset, so RSO carries the same load as SO} 780 328 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 440 0 0 {name=MCR l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 760 410 0 0 {name=l605 sig_type=std_logic lab=SCN}
C {lab_pin.sym} 760 470 0 0 {name=l606 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 440 0 0 {name=l607 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 760 440 0 0 {name=l608 sig_type=std_logic lab=VSS}
T {0.3u, off: the column's CN reset, so SCN carries the same load as CN} 780 448 0 0 0.15 0.15 {}
