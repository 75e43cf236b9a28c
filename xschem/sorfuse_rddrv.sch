v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------------} -40 -340 0 0 0.4 0.4 {}
T {sorfuse_rddrv.sch    read line drivers with interlocks} -40 -310 0 0 0.4 0.4 {}
T {--------------------------------------------------} -40 -280 0 0 0.4 0.4 {}
C {ipin.sym} 0 -200 0 0 {name=pRWLEN lab=RWLEN}
C {ipin.sym} 0 -170 0 0 {name=pPREN lab=PREN}
C {ipin.sym} 0 -140 0 0 {name=pSAE lab=SAE}
C {ipin.sym} 0 -110 0 0 {name=pMRG lab=MRG}
C {opin.sym} 0 -80 0 0 {name=pRWL lab=RWL}
C {opin.sym} 0 -50 0 0 {name=pPRE lab=PRE}
C {opin.sym} 0 -20 0 0 {name=pSAEN lab=SAEN}
C {opin.sym} 0 10 0 0 {name=pSAENB lab=SAENB}
C {opin.sym} 0 40 0 0 {name=pLDNB lab=LDNB}
C {opin.sym} 0 70 0 0 {name=pLDMB lab=LDMB}
C {ipin.sym} 0 160 0 0 {name=pDONE lab=DONE}
C {ipin.sym} 0 190 0 0 {name=pSAED lab=SAED}
C {ipin.sym} 0 250 0 0 {name=pFSHI lab=FSHI}
C {opin.sym} 0 220 0 0 {name=pDVALID lab=DVALID}
C {iopin.sym} 0 100 0 0 {name=pVDD lab=VDD}
C {iopin.sym} 0 130 0 0 {name=pVSS lab=VSS}
T {sense enables, two matched paths} 200 -240 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 -160 0 0 {name=MSBP l=0.13u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 -130 0 0 {name=l1 sig_type=std_logic lab=SAENB}
C {lab_pin.sym} 260 -190 0 0 {name=l2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 -160 0 0 {name=l3 sig_type=std_logic lab=SAE2}
C {lab_pin.sym} 260 -160 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {as MSAP: SAENB rises as SAEN falls} 280 -152 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 -40 0 0 {name=MSBN l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as MSAN} 280 -32 0 0 0.15 0.15 {}
C {lab_pin.sym} 260 -70 0 0 {name=l5 sig_type=std_logic lab=SAENB}
C {lab_pin.sym} 260 -10 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 -40 0 0 {name=l7 sig_type=std_logic lab=SAE2}
C {lab_pin.sym} 260 -40 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 80 0 0 {name=MS1P l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {4u: SAEN falls as SAENB rises, so their kicks cancel} 280 88 0 0 0.15 0.15 {}
C {lab_pin.sym} 260 110 0 0 {name=l9 sig_type=std_logic lab=SAE1}
C {lab_pin.sym} 260 50 0 0 {name=l10 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 80 0 0 {name=l11 sig_type=std_logic lab=SAE}
C {lab_pin.sym} 260 80 0 0 {name=l12 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 200 0 0 {name=MS1N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {SAEN rise is not timed} 280 208 0 0 0.15 0.15 {}
C {lab_pin.sym} 260 170 0 0 {name=l13 sig_type=std_logic lab=SAE1}
C {lab_pin.sym} 260 230 0 0 {name=l14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 200 0 0 {name=l15 sig_type=std_logic lab=SAE}
C {lab_pin.sym} 260 200 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 320 0 0 {name=MSAP l=0.13u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 350 0 0 {name=l17 sig_type=std_logic lab=SAEN}
C {lab_pin.sym} 260 290 0 0 {name=l18 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 320 0 0 {name=l19 sig_type=std_logic lab=SAE1}
C {lab_pin.sym} 260 320 0 0 {name=l20 sig_type=std_logic lab=VDD}
T {10u: rise as fast as the 4u fall} 280 328 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 440 0 0 {name=MSAN l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {4u: fast fall, it closes every latch} 280 448 0 0 0.15 0.15 {}
C {lab_pin.sym} 260 410 0 0 {name=l21 sig_type=std_logic lab=SAEN}
C {lab_pin.sym} 260 470 0 0 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 440 0 0 {name=l23 sig_type=std_logic lab=SAE1}
C {lab_pin.sym} 260 440 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {always-on pass gate, one inverter delay} -460 240 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 320 0 0 {name=MSTN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 290 0 0 {name=l901 sig_type=std_logic lab=SAE}
C {lab_pin.sym} -380 350 0 0 {name=l902 sig_type=std_logic lab=SAE2}
C {lab_pin.sym} -420 320 0 0 {name=l903 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -380 320 0 0 {name=l904 sig_type=std_logic lab=VSS}
T {matches MS1N into the same load} -360 328 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 440 0 0 {name=MSTP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 410 0 0 {name=l905 sig_type=std_logic lab=SAE}
C {lab_pin.sym} -380 470 0 0 {name=l906 sig_type=std_logic lab=SAE2}
C {lab_pin.sym} -420 440 0 0 {name=l907 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -380 440 0 0 {name=l908 sig_type=std_logic lab=VDD}
T {one stage delay, as MS1P} -360 448 0 0 0.15 0.15 {}
T {read hold: RWLEN high or SAENB low} 700 -240 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 -160 0 0 {name=MRIP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {2u: RWLENB ends the read, about 9u of gates and the channel wire} 780 -152 0 0 0.15 0.15 {}
C {lab_pin.sym} 760 -130 0 0 {name=l25 sig_type=std_logic lab=RWLENB}
C {lab_pin.sym} 760 -190 0 0 {name=l26 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 720 -160 0 0 {name=l27 sig_type=std_logic lab=RWLEN}
C {lab_pin.sym} 760 -160 0 0 {name=l28 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 -40 0 0 {name=MRIN l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {1.5u: RWLENB falls first on the way to RWL, 0.2 ns slower at ss_cold with 0.5u once drawn} 780 -32 0 0 0.15 0.15 {}
C {lab_pin.sym} 760 -70 0 0 {name=l29 sig_type=std_logic lab=RWLENB}
C {lab_pin.sym} 760 -10 0 0 {name=l30 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 -40 0 0 {name=l31 sig_type=std_logic lab=RWLEN}
C {lab_pin.sym} 760 -40 0 0 {name=l32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 80 0 0 {name=MRAP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 760 110 0 0 {name=l33 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 760 50 0 0 {name=l34 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 720 80 0 0 {name=l35 sig_type=std_logic lab=RWLENB}
C {lab_pin.sym} 760 80 0 0 {name=l36 sig_type=std_logic lab=VDD}
T {NAND of RWLENB and SAENB} 780 88 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 80 0 0 {name=MRBP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {same as MRAP} 980 88 0 0 0.15 0.15 {}
C {lab_pin.sym} 960 110 0 0 {name=l37 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 960 50 0 0 {name=l38 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 80 0 0 {name=l39 sig_type=std_logic lab=SAENB}
C {lab_pin.sym} 960 80 0 0 {name=l40 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 200 0 0 {name=MRAN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {2u: series pair, as MRAP} 780 208 0 0 0.15 0.15 {}
C {lab_pin.sym} 760 170 0 0 {name=l41 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 760 230 0 0 {name=l42 sig_type=std_logic lab=RN}
C {lab_pin.sym} 720 200 0 0 {name=l43 sig_type=std_logic lab=RWLENB}
C {lab_pin.sym} 760 200 0 0 {name=l44 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 320 0 0 {name=MRBN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {2u: series pair, as MRAP} 780 328 0 0 0.15 0.15 {}
C {lab_pin.sym} 760 290 0 0 {name=l45 sig_type=std_logic lab=RN}
C {lab_pin.sym} 760 350 0 0 {name=l46 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 320 0 0 {name=l47 sig_type=std_logic lab=SAENB}
C {lab_pin.sym} 760 320 0 0 {name=l48 sig_type=std_logic lab=VSS}
T {load switches follow RWLON} 1500 -240 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 -160 0 0 {name=MMIP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {1u: MRG inverter, light load} 1580 -152 0 0 0.15 0.15 {}
C {lab_pin.sym} 1560 -130 0 0 {name=l65 sig_type=std_logic lab=MRGB}
C {lab_pin.sym} 1560 -190 0 0 {name=l66 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 -160 0 0 {name=l67 sig_type=std_logic lab=MRG}
C {lab_pin.sym} 1560 -160 0 0 {name=l68 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 -40 0 0 {name=MMIN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {0.5u: half of MMIP} 1580 -32 0 0 0.15 0.15 {}
C {lab_pin.sym} 1560 -70 0 0 {name=l69 sig_type=std_logic lab=MRGB}
C {lab_pin.sym} 1560 -10 0 0 {name=l70 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 -40 0 0 {name=l71 sig_type=std_logic lab=MRG}
C {lab_pin.sym} 1560 -40 0 0 {name=l72 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 80 0 0 {name=MNAP l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1560 110 0 0 {name=l73 sig_type=std_logic lab=LDNB}
C {lab_pin.sym} 1560 50 0 0 {name=l74 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 80 0 0 {name=l75 sig_type=std_logic lab=RWLON}
C {lab_pin.sym} 1560 80 0 0 {name=l76 sig_type=std_logic lab=VDD}
T {NAND: normal load on} 1580 88 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1740 80 0 0 {name=MNBP l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {same as MNAP} 1780 88 0 0 0.15 0.15 {}
C {lab_pin.sym} 1760 110 0 0 {name=l77 sig_type=std_logic lab=LDNB}
C {lab_pin.sym} 1760 50 0 0 {name=l78 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1720 80 0 0 {name=l79 sig_type=std_logic lab=MRGB}
C {lab_pin.sym} 1760 80 0 0 {name=l80 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 200 0 0 {name=MNAN l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1560 170 0 0 {name=l81 sig_type=std_logic lab=LDNB}
C {lab_pin.sym} 1560 230 0 0 {name=l82 sig_type=std_logic lab=LN}
C {lab_pin.sym} 1520 200 0 0 {name=l83 sig_type=std_logic lab=RWLON}
C {lab_pin.sym} 1560 200 0 0 {name=l84 sig_type=std_logic lab=VSS}
T {6u: a stack of three into eight 4u switch gates; three 6u in series pull down as one 2u, as the former pair of 4u did} 1580 208 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 320 0 0 {name=MNBN l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {6u: stack of three with MNAN and MNCN} 1580 328 0 0 0.15 0.15 {}
C {lab_pin.sym} 1560 290 0 0 {name=l85 sig_type=std_logic lab=LN}
C {lab_pin.sym} 1560 350 0 0 {name=l86 sig_type=std_logic lab=LN2}
C {lab_pin.sym} 1520 320 0 0 {name=l87 sig_type=std_logic lab=MRGB}
C {lab_pin.sym} 1560 320 0 0 {name=l88 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1940 80 0 0 {name=MMAP l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1960 110 0 0 {name=l89 sig_type=std_logic lab=LDMB}
C {lab_pin.sym} 1960 50 0 0 {name=l90 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1920 80 0 0 {name=l91 sig_type=std_logic lab=RWLON}
C {lab_pin.sym} 1960 80 0 0 {name=l92 sig_type=std_logic lab=VDD}
T {NAND: margin load on} 1980 88 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2140 80 0 0 {name=MMBP l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {same as MMAP} 2180 88 0 0 0.15 0.15 {}
C {lab_pin.sym} 2160 110 0 0 {name=l93 sig_type=std_logic lab=LDMB}
C {lab_pin.sym} 2160 50 0 0 {name=l94 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2120 80 0 0 {name=l95 sig_type=std_logic lab=MRG}
C {lab_pin.sym} 2160 80 0 0 {name=l96 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1940 200 0 0 {name=MMAN l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {6u: same as MNAN} 1980 208 0 0 0.15 0.15 {}
C {lab_pin.sym} 1960 170 0 0 {name=l97 sig_type=std_logic lab=LDMB}
C {lab_pin.sym} 1960 230 0 0 {name=l98 sig_type=std_logic lab=LM}
C {lab_pin.sym} 1920 200 0 0 {name=l99 sig_type=std_logic lab=RWLON}
C {lab_pin.sym} 1960 200 0 0 {name=l100 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1940 320 0 0 {name=MMBN l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {6u: stack of three with MMAN and MMCN} 1980 328 0 0 0.15 0.15 {}
C {lab_pin.sym} 1960 290 0 0 {name=l101 sig_type=std_logic lab=LM}
C {lab_pin.sym} 1960 350 0 0 {name=l102 sig_type=std_logic lab=LM2}
C {lab_pin.sym} 1920 320 0 0 {name=l103 sig_type=std_logic lab=MRG}
C {lab_pin.sym} 1960 320 0 0 {name=l104 sig_type=std_logic lab=VSS}
T {PRE held on until RWL is up} 2400 -240 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2440 -160 0 0 {name=MPIP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {2u: PRENB crosses the channel to three NAND gates} 2480 -152 0 0 0.15 0.15 {}
C {lab_pin.sym} 2460 -130 0 0 {name=l105 sig_type=std_logic lab=PRENB}
C {lab_pin.sym} 2460 -190 0 0 {name=l106 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2420 -160 0 0 {name=l107 sig_type=std_logic lab=PREN}
C {lab_pin.sym} 2460 -160 0 0 {name=l108 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2440 -40 0 0 {name=MPIN l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {1.5u: PRE rises on this edge, and RWL falls after PRE on a reset} 2480 -32 0 0 0.15 0.15 {}
C {lab_pin.sym} 2460 -70 0 0 {name=l109 sig_type=std_logic lab=PRENB}
C {lab_pin.sym} 2460 -10 0 0 {name=l110 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2420 -40 0 0 {name=l111 sig_type=std_logic lab=PREN}
C {lab_pin.sym} 2460 -40 0 0 {name=l112 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2440 80 0 0 {name=MPAP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2460 110 0 0 {name=l113 sig_type=std_logic lab=PRE1}
C {lab_pin.sym} 2460 50 0 0 {name=l114 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2420 80 0 0 {name=l115 sig_type=std_logic lab=PRENB}
C {lab_pin.sym} 2460 80 0 0 {name=l116 sig_type=std_logic lab=VDD}
T {NAND of PRENB, HOLD and RWL} 2480 88 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2640 80 0 0 {name=MPBP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {same as MPAP} 2680 88 0 0 0.15 0.15 {}
C {lab_pin.sym} 2660 110 0 0 {name=l117 sig_type=std_logic lab=PRE1}
C {lab_pin.sym} 2660 50 0 0 {name=l118 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2620 80 0 0 {name=l119 sig_type=std_logic lab=RWL}
C {lab_pin.sym} 2660 80 0 0 {name=l120 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2440 200 0 0 {name=MPAN l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {3u: three in series} 2480 208 0 0 0.15 0.15 {}
C {lab_pin.sym} 2460 170 0 0 {name=l121 sig_type=std_logic lab=PRE1}
C {lab_pin.sym} 2460 230 0 0 {name=l122 sig_type=std_logic lab=PN}
C {lab_pin.sym} 2420 200 0 0 {name=l123 sig_type=std_logic lab=PRENB}
C {lab_pin.sym} 2460 200 0 0 {name=l124 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2440 320 0 0 {name=MPBN l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {3u: three in series} 2480 328 0 0 0.15 0.15 {}
C {lab_pin.sym} 2460 290 0 0 {name=l125 sig_type=std_logic lab=PN}
C {lab_pin.sym} 2460 350 0 0 {name=l126 sig_type=std_logic lab=PN2}
C {lab_pin.sym} 2420 320 0 0 {name=l127 sig_type=std_logic lab=RWL}
C {lab_pin.sym} 2460 320 0 0 {name=l128 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2840 -160 0 0 {name=MP1P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {2u: first PRE buffer stage, drives MP2 and the channel wire} 2880 -152 0 0 0.15 0.15 {}
C {lab_pin.sym} 2860 -130 0 0 {name=l129 sig_type=std_logic lab=PRE2}
C {lab_pin.sym} 2860 -190 0 0 {name=l130 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2820 -160 0 0 {name=l131 sig_type=std_logic lab=PRE1}
C {lab_pin.sym} 2860 -160 0 0 {name=l132 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2840 -40 0 0 {name=MP1N l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {1.5u: as MPIN, on the PRE rise} 2880 -32 0 0 0.15 0.15 {}
C {lab_pin.sym} 2860 -70 0 0 {name=l133 sig_type=std_logic lab=PRE2}
C {lab_pin.sym} 2860 -10 0 0 {name=l134 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2820 -40 0 0 {name=l135 sig_type=std_logic lab=PRE1}
C {lab_pin.sym} 2860 -40 0 0 {name=l136 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2840 80 0 0 {name=MP2P l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2860 110 0 0 {name=l137 sig_type=std_logic lab=PRE}
C {lab_pin.sym} 2860 50 0 0 {name=l138 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2820 80 0 0 {name=l139 sig_type=std_logic lab=PRE2}
C {lab_pin.sym} 2860 80 0 0 {name=l140 sig_type=std_logic lab=VDD}
T {eight 2u gates and line} 2880 88 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2840 200 0 0 {name=MP2N l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {2u: half of MP2P} 2880 208 0 0 0.15 0.15 {}
C {lab_pin.sym} 2860 170 0 0 {name=l141 sig_type=std_logic lab=PRE}
C {lab_pin.sym} 2860 230 0 0 {name=l142 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2820 200 0 0 {name=l143 sig_type=std_logic lab=PRE2}
C {lab_pin.sym} 2860 200 0 0 {name=l144 sig_type=std_logic lab=VSS}
T {RWL and loads held on until PRE is back up} 700 420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 500 0 0 {name=MRCP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 760 470 0 0 {name=l1001 sig_type=std_logic lab=RVP}
C {lab_pin.sym} 760 530 0 0 {name=l1002 sig_type=std_logic lab=RWLON}
C {lab_pin.sym} 720 500 0 0 {name=l1003 sig_type=std_logic lab=RWLENB}
C {lab_pin.sym} 760 500 0 0 {name=l1004 sig_type=std_logic lab=VDD}
T {NAND of RWLENB and PRE: PRE returns only once SAENB is high, except on a reset} 780 508 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 500 0 0 {name=MREP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {same as MRCP} 1180 508 0 0 0.15 0.15 {}
C {lab_pin.sym} 1160 470 0 0 {name=l1009 sig_type=std_logic lab=RVP}
C {lab_pin.sym} 1160 530 0 0 {name=l1010 sig_type=std_logic lab=RWLON}
C {lab_pin.sym} 1120 500 0 0 {name=l1011 sig_type=std_logic lab=PRE}
C {lab_pin.sym} 1160 500 0 0 {name=l1012 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1340 400 0 0 {name=MRFP l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1360 370 0 0 {name=l1101 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1360 430 0 0 {name=l1102 sig_type=std_logic lab=RVP}
C {lab_pin.sym} 1320 400 0 0 {name=l1103 sig_type=std_logic lab=FSHI}
C {lab_pin.sym} 1360 400 0 0 {name=l1104 sig_type=std_logic lab=VDD}
T {read inhibit while FSOURCE is up: wide, so RWL rises as fast as before} 1380 408 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 620 0 0 {name=MRFN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1360 590 0 0 {name=l1105 sig_type=std_logic lab=RWLON}
C {lab_pin.sym} 1360 650 0 0 {name=l1106 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 620 0 0 {name=l1107 sig_type=std_logic lab=FSHI}
C {lab_pin.sym} 1360 620 0 0 {name=l1108 sig_type=std_logic lab=VSS}
T {holds RWL and the load switches off} 1380 628 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 620 0 0 {name=MRCN l=0.13u w=4.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 760 590 0 0 {name=l1013 sig_type=std_logic lab=RWLON}
C {lab_pin.sym} 760 650 0 0 {name=l1014 sig_type=std_logic lab=RC1}
C {lab_pin.sym} 720 620 0 0 {name=l1015 sig_type=std_logic lab=RWLENB}
C {lab_pin.sym} 760 620 0 0 {name=l1016 sig_type=std_logic lab=VSS}
T {4.5u in two fingers: two in series, RWL falls soon after PRE on a reset} 780 628 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 860 0 0 {name=MREN l=0.13u w=4.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {same as MRCN} 780 868 0 0 0.15 0.15 {}
C {lab_pin.sym} 760 830 0 0 {name=l1021 sig_type=std_logic lab=RC1}
C {lab_pin.sym} 760 890 0 0 {name=l1022 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 860 0 0 {name=l1023 sig_type=std_logic lab=PRE}
C {lab_pin.sym} 760 860 0 0 {name=l1024 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2440 440 0 0 {name=MPCP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2460 410 0 0 {name=l1025 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2460 470 0 0 {name=l1026 sig_type=std_logic lab=PRE1}
C {lab_pin.sym} 2420 440 0 0 {name=l1027 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 2460 440 0 0 {name=l1028 sig_type=std_logic lab=VDD}
T {PRE back before RWL falls} 2480 448 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2440 560 0 0 {name=MPCN l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {3u: three in series, as MPAN} 2480 568 0 0 0.15 0.15 {}
C {lab_pin.sym} 2460 530 0 0 {name=l1029 sig_type=std_logic lab=PN2}
C {lab_pin.sym} 2460 590 0 0 {name=l1030 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2420 560 0 0 {name=l1031 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 2460 560 0 0 {name=l1032 sig_type=std_logic lab=VSS}
T {RWL driver, each edge shaped in its own predriver} 3300 -240 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3340 -160 0 0 {name=MRPP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3360 -190 0 0 {name=l300 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3320 -160 0 0 {name=l301 sig_type=std_logic lab=RWLON}
C {lab_pin.sym} 3360 -130 0 0 {name=l302 sig_type=std_logic lab=RWLP}
C {lab_pin.sym} 3360 -160 0 0 {name=l303 sig_type=std_logic lab=VDD}
T {turns the RWL PMOS off fast} 3380 -152 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3340 -40 0 0 {name=MRPN l=0.3u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3360 -70 0 0 {name=l304 sig_type=std_logic lab=RWLP}
C {lab_pin.sym} 3320 -40 0 0 {name=l305 sig_type=std_logic lab=RWLON}
C {lab_pin.sym} 3360 -10 0 0 {name=l306 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3360 -40 0 0 {name=l307 sig_type=std_logic lab=VSS}
T {weak: RWL rises in about 0.5 ns at ff_hot, rise spike under 100 uA} 3380 -32 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3340 80 0 0 {name=MRNP l=0.13u w=0.35u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3360 50 0 0 {name=l308 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3320 80 0 0 {name=l309 sig_type=std_logic lab=RWLON}
C {lab_pin.sym} 3360 110 0 0 {name=l310 sig_type=std_logic lab=RWLN}
C {lab_pin.sym} 3360 80 0 0 {name=l311 sig_type=std_logic lab=VDD}
T {0.35u, weak against the 3.5u gate: slows the fall, whose coupling through the read NMOS sets the fuse current peak at the fast corners} 3380 88 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3340 200 0 0 {name=MRNN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3360 170 0 0 {name=l312 sig_type=std_logic lab=RWLN}
C {lab_pin.sym} 3320 200 0 0 {name=l313 sig_type=std_logic lab=RWLON}
C {lab_pin.sym} 3360 230 0 0 {name=l314 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3360 200 0 0 {name=l315 sig_type=std_logic lab=VSS}
T {turns the RWL NMOS off fast} 3380 208 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3340 320 0 0 {name=MR2P l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3360 290 0 0 {name=l316 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3320 320 0 0 {name=l317 sig_type=std_logic lab=RWLP}
C {lab_pin.sym} 3360 350 0 0 {name=l318 sig_type=std_logic lab=RWL}
C {lab_pin.sym} 3360 320 0 0 {name=l319 sig_type=std_logic lab=VDD}
T {8u: holds RWL within 30 mV of VDD while programmed bitlines rise} 3380 328 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3340 440 0 0 {name=MR2N l=0.13u w=3.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3360 410 0 0 {name=l320 sig_type=std_logic lab=RWL}
C {lab_pin.sym} 3320 440 0 0 {name=l321 sig_type=std_logic lab=RWLN}
C {lab_pin.sym} 3360 470 0 0 {name=l322 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3360 440 0 0 {name=l323 sig_type=std_logic lab=VSS}
T {3.5u: stiff static hold low, and RWL low within 2 ns of RST_N at ss_cold} 3380 448 0 0 0.15 0.15 {}
T {DVALID once SAEN has fallen at the far end} 3800 -240 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3840 -160 0 0 {name=MVAP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3860 -190 0 0 {name=l400 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3820 -160 0 0 {name=l401 sig_type=std_logic lab=DONE}
C {lab_pin.sym} 3860 -130 0 0 {name=l402 sig_type=std_logic lab=DVN}
C {lab_pin.sym} 3860 -160 0 0 {name=l403 sig_type=std_logic lab=VDD}
T {1u: on the DVALID path} 3880 -152 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3840 -40 0 0 {name=MVBP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3860 -70 0 0 {name=l404 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3820 -40 0 0 {name=l405 sig_type=std_logic lab=SAED}
C {lab_pin.sym} 3860 -10 0 0 {name=l406 sig_type=std_logic lab=DVN}
C {lab_pin.sym} 3860 -40 0 0 {name=l407 sig_type=std_logic lab=VDD}
T {1u: on the DVALID path} 3880 -32 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3840 80 0 0 {name=MVAN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3860 50 0 0 {name=l408 sig_type=std_logic lab=DVN}
C {lab_pin.sym} 3820 80 0 0 {name=l409 sig_type=std_logic lab=DONE}
C {lab_pin.sym} 3860 110 0 0 {name=l410 sig_type=std_logic lab=DVM}
C {lab_pin.sym} 3860 80 0 0 {name=l411 sig_type=std_logic lab=VSS}
T {2u: series pair pulls DVN down, DVALID rises on it} 3880 88 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3840 200 0 0 {name=MVBN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3860 170 0 0 {name=l412 sig_type=std_logic lab=DVM}
C {lab_pin.sym} 3820 200 0 0 {name=l413 sig_type=std_logic lab=SAED}
C {lab_pin.sym} 3860 230 0 0 {name=l414 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3860 200 0 0 {name=l415 sig_type=std_logic lab=VSS}
T {2u: as MVAN} 3880 208 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3840 320 0 0 {name=MVOP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3860 290 0 0 {name=l416 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3820 320 0 0 {name=l417 sig_type=std_logic lab=DVN}
C {lab_pin.sym} 3860 350 0 0 {name=l418 sig_type=std_logic lab=DVALID}
C {lab_pin.sym} 3860 320 0 0 {name=l419 sig_type=std_logic lab=VDD}
T {2u: drives the port and a gate load} 3880 328 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3840 440 0 0 {name=MVON l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3860 410 0 0 {name=l420 sig_type=std_logic lab=DVALID}
C {lab_pin.sym} 3820 440 0 0 {name=l421 sig_type=std_logic lab=DVN}
C {lab_pin.sym} 3860 470 0 0 {name=l422 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3860 440 0 0 {name=l423 sig_type=std_logic lab=VSS}
T {1u: half of MVOP} 3880 448 0 0 0.15 0.15 {}
T {HOLD as a third input: the load switches open when SAEN falls, before PRE pulls the bitlines down, so no bitline edge reaches LDNB or LDMB through a closed switch} 1540 -240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 440 0 0 {name=MNCP l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {3u: as MNAP} 1580 448 0 0 0.15 0.15 {}
C {lab_pin.sym} 1560 470 0 0 {name=l611 sig_type=std_logic lab=LDNB}
C {lab_pin.sym} 1560 410 0 0 {name=l612 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 440 0 0 {name=l613 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 1560 440 0 0 {name=l614 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 560 0 0 {name=MNCN l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {6u: bottom of the stack} 1580 568 0 0 0.15 0.15 {}
C {lab_pin.sym} 1560 530 0 0 {name=l615 sig_type=std_logic lab=LN2}
C {lab_pin.sym} 1560 590 0 0 {name=l616 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 560 0 0 {name=l617 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 1560 560 0 0 {name=l618 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1940 440 0 0 {name=MMCP l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {3u: as MMAP} 1980 448 0 0 0.15 0.15 {}
C {lab_pin.sym} 1960 470 0 0 {name=l619 sig_type=std_logic lab=LDMB}
C {lab_pin.sym} 1960 410 0 0 {name=l620 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1920 440 0 0 {name=l621 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 1960 440 0 0 {name=l622 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1940 560 0 0 {name=MMCN l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {6u: bottom of the stack} 1980 568 0 0 0.15 0.15 {}
C {lab_pin.sym} 1960 530 0 0 {name=l623 sig_type=std_logic lab=LM2}
C {lab_pin.sym} 1960 590 0 0 {name=l624 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1920 560 0 0 {name=l625 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 1960 560 0 0 {name=l626 sig_type=std_logic lab=VSS}
T {RWL held while PRE returns} 4300 -240 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4340 -160 0 0 {name=MRHP l=0.13u w=48u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4360 -190 0 0 {name=l1200 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4360 -130 0 0 {name=l1201 sig_type=std_logic lab=RWL}
C {lab_pin.sym} 4320 -160 0 0 {name=l1202 sig_type=std_logic lab=RWLH}
C {lab_pin.sym} 4360 -160 0 0 {name=l1203 sig_type=std_logic lab=VDD}
T {48u in twelve fingers: supplies the gate charge that the programmed columns draw from RWL as PRE discharges their fuse nodes; 32u left 124 uA in a margin read at ff_hot, 48u 100 uA} 4380 -152 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4340 -40 0 0 {name=MHAP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4360 -70 0 0 {name=l1204 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4360 -10 0 0 {name=l1205 sig_type=std_logic lab=RWLH}
C {lab_pin.sym} 4320 -40 0 0 {name=l1206 sig_type=std_logic lab=RWLON}
C {lab_pin.sym} 4360 -40 0 0 {name=l1207 sig_type=std_logic lab=VDD}
T {2u: releases the hold as soon as RWLON falls} 4380 -32 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4340 80 0 0 {name=MHBP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4360 50 0 0 {name=l1208 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4360 110 0 0 {name=l1209 sig_type=std_logic lab=RWLH}
C {lab_pin.sym} 4320 80 0 0 {name=l1210 sig_type=std_logic lab=RWLD}
C {lab_pin.sym} 4360 80 0 0 {name=l1211 sig_type=std_logic lab=VDD}
T {2u: keeps the hold off against the RWL rise coupled through MRHP} 4380 88 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4340 200 0 0 {name=MHAN l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4360 170 0 0 {name=l1212 sig_type=std_logic lab=RWLH}
C {lab_pin.sym} 4360 230 0 0 {name=l1213 sig_type=std_logic lab=HD}
C {lab_pin.sym} 4320 200 0 0 {name=l1214 sig_type=std_logic lab=RWLON}
C {lab_pin.sym} 4360 200 0 0 {name=l1215 sig_type=std_logic lab=VSS}
T {weak pair: the hold's gate reaches mid-rail 0.9 to 1.5 ns after RWL does, once RWL is past 90 %, so the rise keeps its shape} 4380 208 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4340 320 0 0 {name=MHBN l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4360 290 0 0 {name=l1216 sig_type=std_logic lab=HD}
C {lab_pin.sym} 4360 350 0 0 {name=l1217 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4320 320 0 0 {name=l1218 sig_type=std_logic lab=RWLD}
C {lab_pin.sym} 4360 320 0 0 {name=l1219 sig_type=std_logic lab=VSS}
T {same as MHAN} 4380 328 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4340 440 0 0 {name=MDIP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4360 410 0 0 {name=l1220 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4360 470 0 0 {name=l1221 sig_type=std_logic lab=RWLDB}
C {lab_pin.sym} 4320 440 0 0 {name=l1222 sig_type=std_logic lab=RWL}
C {lab_pin.sym} 4360 440 0 0 {name=l1223 sig_type=std_logic lab=VDD}
T {strong against MDIN: trips at 0.49 to 0.61 VDD over the corners, late in the RWL rise} 4380 448 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4340 560 0 0 {name=MDIN l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4360 530 0 0 {name=l1224 sig_type=std_logic lab=RWLDB}
C {lab_pin.sym} 4360 590 0 0 {name=l1225 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4320 560 0 0 {name=l1226 sig_type=std_logic lab=RWL}
C {lab_pin.sym} 4360 560 0 0 {name=l1227 sig_type=std_logic lab=VSS}
T {weak and long} 4380 568 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4340 680 0 0 {name=MDOP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4360 650 0 0 {name=l1228 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4360 710 0 0 {name=l1229 sig_type=std_logic lab=RWLD}
C {lab_pin.sym} 4320 680 0 0 {name=l1230 sig_type=std_logic lab=RWLDB}
C {lab_pin.sym} 4360 680 0 0 {name=l1231 sig_type=std_logic lab=VDD}
T {small: drives two gates; kicked 55 mV past VDD at sf_cold as RWLDB rises} 4380 688 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4340 800 0 0 {name=MDON l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4360 770 0 0 {name=l1232 sig_type=std_logic lab=RWLD}
C {lab_pin.sym} 4360 830 0 0 {name=l1233 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4320 800 0 0 {name=l1234 sig_type=std_logic lab=RWLDB}
C {lab_pin.sym} 4360 800 0 0 {name=l1235 sig_type=std_logic lab=VSS}
T {half of MDOP} 4380 808 0 0 0.15 0.15 {}
