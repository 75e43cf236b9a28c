v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------------} -40 -340 0 0 0.4 0.4 {}
T {sorfuse_rdcol.sch    one read column of the fuse row} -40 -310 0 0 0.4 0.4 {}
T {--------------------------------------------------} -40 -280 0 0 0.4 0.4 {}
C {ipin.sym} 0 -200 0 0 {name=pFN lab=FN}
C {ipin.sym} 0 -170 0 0 {name=pRWL lab=RWL}
C {ipin.sym} 0 -140 0 0 {name=pPRE lab=PRE}
C {ipin.sym} 0 -110 0 0 {name=pLDNB lab=LDNB}
C {ipin.sym} 0 -80 0 0 {name=pLDMB lab=LDMB}
C {ipin.sym} 0 -50 0 0 {name=pSAEN lab=SAEN}
C {ipin.sym} 0 -20 0 0 {name=pSAENB lab=SAENB}
C {ipin.sym} 0 10 0 0 {name=pVBIAS lab=VBIAS}
C {opin.sym} 0 40 0 0 {name=pDOUT lab=DOUT}
C {iopin.sym} 0 70 0 0 {name=pVDD lab=VDD}
C {iopin.sym} 0 100 0 0 {name=pVSS lab=VSS}
T {normal load} 200 -240 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 -160 0 0 {name=MLN l=1u w=10u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 -130 0 0 {name=l1 sig_type=std_logic lab=XN}
C {lab_pin.sym} 260 -190 0 0 {name=l2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 -160 0 0 {name=l3 sig_type=std_logic lab=VBIAS}
C {lab_pin.sym} 260 -160 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {10u/1u: 120 uA at 0.3 V bitline, long for matching} 280 -152 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 -40 0 0 {name=MSN l=0.13u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 -10 0 0 {name=l5 sig_type=std_logic lab=BL}
C {lab_pin.sym} 260 -70 0 0 {name=l6 sig_type=std_logic lab=XN}
C {lab_pin.sym} 220 -40 0 0 {name=l7 sig_type=std_logic lab=LDNB}
C {lab_pin.sym} 260 -40 0 0 {name=l8 sig_type=std_logic lab=VDD}
T {4u: under 50 mV drop at 120 uA} 280 -32 0 0 0.15 0.15 {}
T {margin load} 700 -240 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 -160 0 0 {name=MLM1 l=1u w=10u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 760 -130 0 0 {name=l9 sig_type=std_logic lab=XM1}
C {lab_pin.sym} 760 -190 0 0 {name=l10 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 720 -160 0 0 {name=l11 sig_type=std_logic lab=VBIAS}
C {lab_pin.sym} 760 -160 0 0 {name=l12 sig_type=std_logic lab=VDD}
T {three units in series: a third of the current} 780 -152 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 -40 0 0 {name=MLM2 l=1u w=10u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {same unit as MLM1} 780 -32 0 0 0.15 0.15 {}
C {lab_pin.sym} 760 -10 0 0 {name=l13 sig_type=std_logic lab=XM2}
C {lab_pin.sym} 760 -70 0 0 {name=l14 sig_type=std_logic lab=XM1}
C {lab_pin.sym} 720 -40 0 0 {name=l15 sig_type=std_logic lab=VBIAS}
C {lab_pin.sym} 760 -40 0 0 {name=l16 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 80 0 0 {name=MLM3 l=1u w=10u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {same unit as MLM1} 780 88 0 0 0.15 0.15 {}
C {lab_pin.sym} 760 110 0 0 {name=l17 sig_type=std_logic lab=XM}
C {lab_pin.sym} 760 50 0 0 {name=l18 sig_type=std_logic lab=XM2}
C {lab_pin.sym} 720 80 0 0 {name=l19 sig_type=std_logic lab=VBIAS}
C {lab_pin.sym} 760 80 0 0 {name=l20 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 200 0 0 {name=MSM l=0.13u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 760 230 0 0 {name=l21 sig_type=std_logic lab=BL}
C {lab_pin.sym} 760 170 0 0 {name=l22 sig_type=std_logic lab=XM}
C {lab_pin.sym} 720 200 0 0 {name=l23 sig_type=std_logic lab=LDMB}
C {lab_pin.sym} 760 200 0 0 {name=l24 sig_type=std_logic lab=VDD}
T {same switch as the normal load} 780 208 0 0 0.15 0.15 {}
T {read path} 200 120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 200 0 0 {name=MR l=0.6u w=27u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 260 170 0 0 {name=l25 sig_type=std_logic lab=FN}
C {lab_pin.sym} 260 230 0 0 {name=l26 sig_type=std_logic lab=BL}
C {lab_pin.sym} 220 200 0 0 {name=l27 sig_type=std_logic lab=RWL}
C {lab_pin.sym} 260 200 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {hv, 0.6 um: FN reaches FSOURCE; 27u for trip current at ss_cold} 280 208 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 340 0 0 {name=MPC l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 310 0 0 {name=l29 sig_type=std_logic lab=BL}
C {lab_pin.sym} 260 370 0 0 {name=l30 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 340 0 0 {name=l31 sig_type=std_logic lab=PRE}
C {lab_pin.sym} 260 340 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {4u in two fingers: holds BL near VSS through the RWL rise, so less of the rise charge reaches the fuse} 280 348 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 500 340 0 0 {name=CBL model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 500 310 0 0 {name=l33 sig_type=std_logic lab=BL}
C {lab_pin.sym} 500 370 0 0 {name=l34 sig_type=std_logic lab=VSS}
T {bitline wire} 520 348 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 500 200 0 0 {name=CFN model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 500 170 0 0 {name=l35 sig_type=std_logic lab=FN}
C {lab_pin.sym} 500 230 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {read NMOS to fuse wire} 520 208 0 0 0.15 0.15 {}
T {clocked sense inverter} 1200 -240 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 -160 0 0 {name=MPI l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 -130 0 0 {name=l37 sig_type=std_logic lab=CP}
C {lab_pin.sym} 1260 -190 0 0 {name=l38 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 -160 0 0 {name=l39 sig_type=std_logic lab=BL}
C {lab_pin.sym} 1260 -160 0 0 {name=l40 sig_type=std_logic lab=VDD}
T {weak PMOS against MNI: V_M about 0.35 VDD, lower read current for one trip} 1280 -152 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 -40 0 0 {name=MPE l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {4u as MNE: its SAENB edge cancels the charge of the SAEN edge on SO} 1280 -32 0 0 0.15 0.15 {}
C {lab_pin.sym} 1260 -10 0 0 {name=l41 sig_type=std_logic lab=SO}
C {lab_pin.sym} 1260 -70 0 0 {name=l42 sig_type=std_logic lab=CP}
C {lab_pin.sym} 1220 -40 0 0 {name=l43 sig_type=std_logic lab=SAENB}
C {lab_pin.sym} 1260 -40 0 0 {name=l44 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 80 0 0 {name=MNE l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 50 0 0 {name=l45 sig_type=std_logic lab=SO}
C {lab_pin.sym} 1260 110 0 0 {name=l46 sig_type=std_logic lab=CN}
C {lab_pin.sym} 1220 80 0 0 {name=l47 sig_type=std_logic lab=SAEN}
C {lab_pin.sym} 1260 80 0 0 {name=l48 sig_type=std_logic lab=VSS}
T {enables next to SO, so no input edge reaches it while it floats} 1280 88 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 200 0 0 {name=MNI l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {4u: skews the threshold low, copied in the replica} 1280 208 0 0 0.15 0.15 {}
C {lab_pin.sym} 1260 170 0 0 {name=l49 sig_type=std_logic lab=CN}
C {lab_pin.sym} 1260 230 0 0 {name=l50 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 200 0 0 {name=l51 sig_type=std_logic lab=BL}
C {lab_pin.sym} 1260 200 0 0 {name=l52 sig_type=std_logic lab=VSS}
T {latch, transparent while SAENB is low} 1700 -240 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1740 -160 0 0 {name=MTN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {0.5u: pass gate into the latch node} 1780 -152 0 0 0.15 0.15 {}
C {lab_pin.sym} 1760 -190 0 0 {name=l53 sig_type=std_logic lab=X}
C {lab_pin.sym} 1760 -130 0 0 {name=l54 sig_type=std_logic lab=SO}
C {lab_pin.sym} 1720 -160 0 0 {name=l55 sig_type=std_logic lab=SAEN}
C {lab_pin.sym} 1760 -160 0 0 {name=l56 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1740 -40 0 0 {name=MTP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {0.5u: pass gate into the latch node} 1780 -32 0 0 0.15 0.15 {}
C {lab_pin.sym} 1760 -10 0 0 {name=l57 sig_type=std_logic lab=X}
C {lab_pin.sym} 1760 -70 0 0 {name=l58 sig_type=std_logic lab=SO}
C {lab_pin.sym} 1720 -40 0 0 {name=l59 sig_type=std_logic lab=SAENB}
C {lab_pin.sym} 1760 -40 0 0 {name=l60 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1740 80 0 0 {name=MIP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {0.5u: latch inverter, light load on X} 1780 88 0 0 0.15 0.15 {}
C {lab_pin.sym} 1760 110 0 0 {name=l61 sig_type=std_logic lab=XB}
C {lab_pin.sym} 1760 50 0 0 {name=l62 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1720 80 0 0 {name=l63 sig_type=std_logic lab=X}
C {lab_pin.sym} 1760 80 0 0 {name=l64 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1740 200 0 0 {name=MIN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {0.5u: latch inverter, light load on X} 1780 208 0 0 0.15 0.15 {}
C {lab_pin.sym} 1760 170 0 0 {name=l65 sig_type=std_logic lab=XB}
C {lab_pin.sym} 1760 230 0 0 {name=l66 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1720 200 0 0 {name=l67 sig_type=std_logic lab=X}
C {lab_pin.sym} 1760 200 0 0 {name=l68 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2140 -160 0 0 {name=MFP1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2160 -130 0 0 {name=l69 sig_type=std_logic lab=KP}
C {lab_pin.sym} 2160 -190 0 0 {name=l70 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2120 -160 0 0 {name=l71 sig_type=std_logic lab=XB}
C {lab_pin.sym} 2160 -160 0 0 {name=l72 sig_type=std_logic lab=VDD}
T {weak keeper, off while transparent} 2180 -152 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2140 -40 0 0 {name=MFP2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {0.3u: weak keeper, as MFP1} 2180 -32 0 0 0.15 0.15 {}
C {lab_pin.sym} 2160 -10 0 0 {name=l73 sig_type=std_logic lab=X}
C {lab_pin.sym} 2160 -70 0 0 {name=l74 sig_type=std_logic lab=KP}
C {lab_pin.sym} 2120 -40 0 0 {name=l75 sig_type=std_logic lab=SAEN}
C {lab_pin.sym} 2160 -40 0 0 {name=l76 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2140 80 0 0 {name=MFN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {0.3u: weak keeper, as MFP1} 2180 88 0 0 0.15 0.15 {}
C {lab_pin.sym} 2160 50 0 0 {name=l77 sig_type=std_logic lab=X}
C {lab_pin.sym} 2160 110 0 0 {name=l78 sig_type=std_logic lab=KN}
C {lab_pin.sym} 2120 80 0 0 {name=l79 sig_type=std_logic lab=SAENB}
C {lab_pin.sym} 2160 80 0 0 {name=l80 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2140 200 0 0 {name=MFN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {0.3u: weak keeper, as MFP1} 2180 208 0 0 0.15 0.15 {}
C {lab_pin.sym} 2160 170 0 0 {name=l81 sig_type=std_logic lab=KN}
C {lab_pin.sym} 2160 230 0 0 {name=l82 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 200 0 0 {name=l83 sig_type=std_logic lab=XB}
C {lab_pin.sym} 2160 200 0 0 {name=l84 sig_type=std_logic lab=VSS}
T {inverting output buffer} 2500 -240 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2540 -160 0 0 {name=MOP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2560 -130 0 0 {name=l85 sig_type=std_logic lab=DOUT}
C {lab_pin.sym} 2560 -190 0 0 {name=l86 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2520 -160 0 0 {name=l87 sig_type=std_logic lab=X}
C {lab_pin.sym} 2560 -160 0 0 {name=l88 sig_type=std_logic lab=VDD}
T {drives a standard-cell input and 10 fF} 2580 -152 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2540 -40 0 0 {name=MON l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {1u: half of MOP, mid-rail switch point} 2580 -32 0 0 0.15 0.15 {}
C {lab_pin.sym} 2560 -70 0 0 {name=l89 sig_type=std_logic lab=DOUT}
C {lab_pin.sym} 2560 -10 0 0 {name=l90 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2520 -40 0 0 {name=l91 sig_type=std_logic lab=X}
C {lab_pin.sym} 2560 -40 0 0 {name=l92 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2540 120 0 0 {name=CDO model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2540 90 0 0 {name=l93 sig_type=std_logic lab=DOUT}
C {lab_pin.sym} 2540 150 0 0 {name=l94 sig_type=std_logic lab=VSS}
T {output wire} 2560 128 0 0 0.15 0.15 {}
T {load switch charge cancellation} 2900 -240 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2940 -160 0 0 {name=MCNP l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2960 -190 0 0 {name=l501 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2960 -130 0 0 {name=l502 sig_type=std_logic lab=LDN}
C {lab_pin.sym} 2920 -160 0 0 {name=l503 sig_type=std_logic lab=LDNB}
C {lab_pin.sym} 2960 -160 0 0 {name=l504 sig_type=std_logic lab=VDD}
T {6u: LDN rises while XN falls, so the cancel lands with the kick (4u left 4.98 mV at ff_hot)} 2980 -152 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2940 -40 0 0 {name=MCNN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {2u: LDN falls as fast as XN rises when the switch opens} 2980 -32 0 0 0.15 0.15 {}
C {lab_pin.sym} 2960 -70 0 0 {name=l505 sig_type=std_logic lab=LDN}
C {lab_pin.sym} 2960 -10 0 0 {name=l506 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2920 -40 0 0 {name=l507 sig_type=std_logic lab=LDNB}
C {lab_pin.sym} 2960 -40 0 0 {name=l508 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2940 80 0 0 {name=MCN l=1u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2960 50 0 0 {name=l509 sig_type=std_logic lab=LDN}
C {lab_pin.sym} 2960 110 0 0 {name=l510 sig_type=std_logic lab=LDN}
C {lab_pin.sym} 2920 80 0 0 {name=l511 sig_type=std_logic lab=VBIAS}
C {lab_pin.sym} 2960 80 0 0 {name=l512 sig_type=std_logic lab=VDD}
T {2.5u/1u MOS capacitor: returns the charge the normal load drain takes from VBIAS (3u overshot once the edge was timely)} 2980 88 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3340 -160 0 0 {name=MCMP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3360 -190 0 0 {name=l513 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3360 -130 0 0 {name=l514 sig_type=std_logic lab=LDM}
C {lab_pin.sym} 3320 -160 0 0 {name=l515 sig_type=std_logic lab=LDMB}
C {lab_pin.sym} 3360 -160 0 0 {name=l516 sig_type=std_logic lab=VDD}
T {same for the margin load} 3380 -152 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3340 -40 0 0 {name=MCMN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {0.5u: half of MCMP, light load on LDMB} 3380 -32 0 0 0.15 0.15 {}
C {lab_pin.sym} 3360 -70 0 0 {name=l517 sig_type=std_logic lab=LDM}
C {lab_pin.sym} 3360 -10 0 0 {name=l518 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3320 -40 0 0 {name=l519 sig_type=std_logic lab=LDMB}
C {lab_pin.sym} 3360 -40 0 0 {name=l520 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3340 80 0 0 {name=MCM l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3360 50 0 0 {name=l521 sig_type=std_logic lab=LDM}
C {lab_pin.sym} 3360 110 0 0 {name=l522 sig_type=std_logic lab=LDM}
C {lab_pin.sym} 3320 80 0 0 {name=l523 sig_type=std_logic lab=VBIAS}
C {lab_pin.sym} 3360 80 0 0 {name=l524 sig_type=std_logic lab=VDD}
T {8u/1u: three series units move more charge} 3380 88 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 320 0 0 {name=MSR l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 290 0 0 {name=l601 sig_type=std_logic lab=SO}
C {lab_pin.sym} 1260 350 0 0 {name=l602 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 320 0 0 {name=l603 sig_type=std_logic lab=SAENB}
C {lab_pin.sym} 1260 320 0 0 {name=l604 sig_type=std_logic lab=VSS}
T {1u: holds SO at VSS whenever SAEN is low, and takes SO before the PMOS enable can lift it past VDD at sf_cold (0.3u: 54 mV), so no edge moves a floating SO; off exactly while the clocked inverter drives SO, so it never acts during sensing; on PRE instead, SO floated from PRE's fall to SAEN's rise and took SAENB's early edge} 1280 328 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 440 0 0 {name=MCR l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 410 0 0 {name=l605 sig_type=std_logic lab=CN}
C {lab_pin.sym} 1260 470 0 0 {name=l606 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 440 0 0 {name=l607 sig_type=std_logic lab=SAENB}
C {lab_pin.sym} 1260 440 0 0 {name=l608 sig_type=std_logic lab=VSS}
T {0.3u: holds CN at VSS whenever SAEN is low; a floating CN kept the last read's charge and shared it with SO at the next SAEN rise, so the trip moved with the read history; on PRE it fought the sense stage in a sense pulse with PRE up} 1280 448 0 0 0.15 0.15 {}
