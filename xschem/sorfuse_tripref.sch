v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------------} -40 -340 0 0 0.4 0.4 {}
T {sorfuse_tripref.sch    trip reference servoing the load bias} -40 -310 0 0 0.4 0.4 {}
T {--------------------------------------------------} -40 -280 0 0 0.4 0.4 {}
C {ipin.sym} 0 -200 0 0 {name=pEN lab=EN}
C {opin.sym} 0 -170 0 0 {name=pVBIAS lab=VBIAS}
C {opin.sym} 0 -140 0 0 {name=pENB lab=ENB}
C {opin.sym} 0 -50 0 0 {name=pENH lab=ENH}
C {ipin.sym} 0 -20 0 0 {name=pRBL lab=RBL}
C {ipin.sym} 0 10 0 0 {name=pRSO lab=RSO}
C {iopin.sym} 0 40 0 0 {name=pRFN lab=RFN}
C {iopin.sym} 0 -110 0 0 {name=pVDD lab=VDD}
C {iopin.sym} 0 -80 0 0 {name=pVSS lab=VSS}
T {enable buffer} 200 -240 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 -160 0 0 {name=MEBP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 -190 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 -160 0 0 {name=l2 sig_type=std_logic lab=EN}
C {lab_pin.sym} 260 -130 0 0 {name=l3 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 260 -160 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {minimum: static, light load} 280 -152 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 -40 0 0 {name=MEBN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 -70 0 0 {name=l5 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 220 -40 0 0 {name=l6 sig_type=std_logic lab=EN}
C {lab_pin.sym} 260 -10 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 260 -40 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {minimum} 280 -32 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 120 0 0 {name=MEHP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 90 0 0 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 120 0 0 {name=l10 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 260 150 0 0 {name=l11 sig_type=std_logic lab=ENH}
C {lab_pin.sym} 260 120 0 0 {name=l12 sig_type=std_logic lab=VDD}
T {minimum} 280 128 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 240 0 0 {name=MEHN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 210 0 0 {name=l13 sig_type=std_logic lab=ENH}
C {lab_pin.sym} 220 240 0 0 {name=l14 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 260 270 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 260 240 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {minimum} 280 248 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 760 260 0 0 {name=RREF w=2e-6 l=122e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 760 230 0 0 {name=l29 sig_type=std_logic lab=RFN}
C {lab_pin.sym} 760 290 0 0 {name=l30 sig_type=std_logic lab=VSS}
T {2u x 122u rppd: 15.8 kOhm, four times a 4 kOhm static trip; the columns trip 5 to 35 % higher in the 4 ns window} 780 268 0 0 0.15 0.15 {}
T {threshold copy, input on output} 1800 -240 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1840 -160 0 0 {name=MTEP l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1860 -190 0 0 {name=l51 sig_type=std_logic lab=TCP}
C {lab_pin.sym} 1820 -160 0 0 {name=l52 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1860 -130 0 0 {name=l53 sig_type=std_logic lab=VM}
C {lab_pin.sym} 1860 -160 0 0 {name=l54 sig_type=std_logic lab=VDD}
T {sense sizes: a narrower copy misses the replica threshold by 30 mV} 1880 -152 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1840 -40 0 0 {name=MTIP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1860 -70 0 0 {name=l55 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 -40 0 0 {name=l56 sig_type=std_logic lab=VM}
C {lab_pin.sym} 1860 -10 0 0 {name=l57 sig_type=std_logic lab=TCP}
C {lab_pin.sym} 1860 -40 0 0 {name=l58 sig_type=std_logic lab=VDD}
T {same ratio as the column inverter} 1880 -32 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1840 120 0 0 {name=MTIN l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1860 90 0 0 {name=l59 sig_type=std_logic lab=TCN}
C {lab_pin.sym} 1820 120 0 0 {name=l60 sig_type=std_logic lab=VM}
C {lab_pin.sym} 1860 150 0 0 {name=l61 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1860 120 0 0 {name=l62 sig_type=std_logic lab=VSS}
T {same} 1880 128 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1840 240 0 0 {name=MTEN l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1860 210 0 0 {name=l63 sig_type=std_logic lab=VM}
C {lab_pin.sym} 1820 240 0 0 {name=l64 sig_type=std_logic lab=ENH}
C {lab_pin.sym} 1860 270 0 0 {name=l65 sig_type=std_logic lab=TCN}
C {lab_pin.sym} 1860 240 0 0 {name=l66 sig_type=std_logic lab=VSS}
T {same} 1880 248 0 0 0.15 0.15 {}
T {gain setting} 2300 -240 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} 2340 -120 0 0 {name=RSH w=0.5e-6 l=16.85e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2340 -150 0 0 {name=l67 sig_type=std_logic lab=RBL}
C {lab_pin.sym} 2340 -90 0 0 {name=l68 sig_type=std_logic lab=VM}
T {50 kOhm: caps the replica bitline gain, no current at balance; 100 kOhm left 44 deg at sf_cold once the replica sense stage had its enable devices next to the output} 2360 -112 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 2340 60 0 0 {name=RAV w=0.5e-6 l=6.66e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2340 30 0 0 {name=l69 sig_type=std_logic lab=RSO}
C {lab_pin.sym} 2340 90 0 0 {name=l70 sig_type=std_logic lab=VM}
T {20 kOhm: sense stage gain near 4, flat over corners} 2360 68 0 0 0.15 0.15 {}
T {error amplifier} 2800 -240 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2840 -160 0 0 {name=MAMD l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2860 -190 0 0 {name=l71 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2820 -160 0 0 {name=l72 sig_type=std_logic lab=MIR}
C {lab_pin.sym} 2860 -130 0 0 {name=l73 sig_type=std_logic lab=MIR}
C {lab_pin.sym} 2860 -160 0 0 {name=l74 sig_type=std_logic lab=VDD}
T {mirror, long for low offset} 2880 -152 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3240 -160 0 0 {name=MAMO l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3260 -190 0 0 {name=l75 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3220 -160 0 0 {name=l76 sig_type=std_logic lab=MIR}
C {lab_pin.sym} 3260 -130 0 0 {name=l77 sig_type=std_logic lab=VBIAS}
C {lab_pin.sym} 3260 -160 0 0 {name=l78 sig_type=std_logic lab=VDD}
T {same as MAMD} 3280 -152 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2840 -20 0 0 {name=MAIB l=4u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2860 -50 0 0 {name=l79 sig_type=std_logic lab=MIR}
C {lab_pin.sym} 2820 -20 0 0 {name=l80 sig_type=std_logic lab=VM}
C {lab_pin.sym} 2860 10 0 0 {name=l81 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2860 -20 0 0 {name=l82 sig_type=std_logic lab=VSS}
T {1.5u/4u: its gm sets the crossover, 1 MHz at fs_hot to 19 MHz at sf_cold} 2880 -12 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3240 -20 0 0 {name=MAIA l=4u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3260 -50 0 0 {name=l83 sig_type=std_logic lab=VBIAS}
C {lab_pin.sym} 3220 -20 0 0 {name=l84 sig_type=std_logic lab=RSO}
C {lab_pin.sym} 3260 10 0 0 {name=l85 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3260 -20 0 0 {name=l86 sig_type=std_logic lab=VSS}
T {same as MAIB} 3280 -12 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3240 110 0 0 {name=MAST l=0.6u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3260 80 0 0 {name=l87 sig_type=std_logic lab=VBIAS}
C {lab_pin.sym} 3220 110 0 0 {name=l88 sig_type=std_logic lab=RSO}
C {lab_pin.sym} 3260 140 0 0 {name=l89 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3260 110 0 0 {name=l90 sig_type=std_logic lab=VSS}
T {hv 8u: off while RSO sits near VM, slews VBIAS down at start-up, start-up under 1 us at fs_hot} 3280 118 0 0 0.15 0.15 {}
T {bias line} 2800 160 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 2860 260 0 0 {name=CBIAS model=cap_cmim w=63.2e-6 l=63.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2860 230 0 0 {name=l91 sig_type=std_logic lab=VBIAS}
C {lab_pin.sym} 2860 290 0 0 {name=l92 sig_type=std_logic lab=VSS}
T {two 6 pF units (the kit's largest MIM is 75 um a side): dominant pole, and the charge the load switches kick into VBIAS spreads over 12 pF} 2880 268 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2860 380 0 0 {name=CBIAS2 model=cap_cmim w=63.2e-6 l=63.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2860 350 0 0 {name=l93 sig_type=std_logic lab=VBIAS}
C {lab_pin.sym} 2860 410 0 0 {name=l94 sig_type=std_logic lab=VSS}
T {power down} 3700 -240 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3740 -160 0 0 {name=MDB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3760 -190 0 0 {name=l95 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3720 -160 0 0 {name=l96 sig_type=std_logic lab=ENH}
C {lab_pin.sym} 3760 -130 0 0 {name=l97 sig_type=std_logic lab=VBIAS}
C {lab_pin.sym} 3760 -160 0 0 {name=l98 sig_type=std_logic lab=VDD}
T {VBIAS to VDD: column loads off} 3780 -152 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3740 -20 0 0 {name=MDM l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3760 -50 0 0 {name=l99 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3720 -20 0 0 {name=l100 sig_type=std_logic lab=ENH}
C {lab_pin.sym} 3760 10 0 0 {name=l101 sig_type=std_logic lab=MIR}
C {lab_pin.sym} 3760 -20 0 0 {name=l102 sig_type=std_logic lab=VDD}
T {mirror off} 3780 -12 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3740 120 0 0 {name=MDS l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3760 90 0 0 {name=l103 sig_type=std_logic lab=RSO}
C {lab_pin.sym} 3720 120 0 0 {name=l104 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 3760 150 0 0 {name=l105 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3760 120 0 0 {name=l106 sig_type=std_logic lab=VSS}
T {amplifier inputs low} 3780 128 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3740 240 0 0 {name=MDT l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3760 210 0 0 {name=l107 sig_type=std_logic lab=VM}
C {lab_pin.sym} 3720 240 0 0 {name=l108 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 3760 270 0 0 {name=l109 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3760 240 0 0 {name=l110 sig_type=std_logic lab=VSS}
T {same} 3780 248 0 0 0.15 0.15 {}
T {up-slew assist} 4200 -240 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4240 -160 0 0 {name=MUDP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4260 -190 0 0 {name=l200 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4220 -160 0 0 {name=l201 sig_type=std_logic lab=RBL}
C {lab_pin.sym} 4260 -130 0 0 {name=l202 sig_type=std_logic lab=UPB}
C {lab_pin.sym} 4260 -160 0 0 {name=l203 sig_type=std_logic lab=VDD}
T {strong against MUDN: trips about 0.2 V above the replica bitline at balance} 4280 -152 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4240 -40 0 0 {name=MUDN l=4u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4260 -70 0 0 {name=l204 sig_type=std_logic lab=UPB}
C {lab_pin.sym} 4220 -40 0 0 {name=l205 sig_type=std_logic lab=RBL}
C {lab_pin.sym} 4260 -10 0 0 {name=l206 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4260 -40 0 0 {name=l207 sig_type=std_logic lab=VSS}
T {weak and long: about 1 uA at balance, none in power-down} 4280 -32 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4240 320 0 0 {name=MAUP l=2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4260 290 0 0 {name=l216 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4220 320 0 0 {name=l217 sig_type=std_logic lab=UPB}
C {lab_pin.sym} 4260 350 0 0 {name=l218 sig_type=std_logic lab=VBIAS}
C {lab_pin.sym} 4260 320 0 0 {name=l219 sig_type=std_logic lab=VDD}
T {pulls VBIAS up while the replica bitline sits far too high} 4280 328 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4240 480 0 0 {name=MAUR l=1u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4260 450 0 0 {name=l300 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4220 480 0 0 {name=l301 sig_type=std_logic lab=RSO}
C {lab_pin.sym} 4260 510 0 0 {name=l302 sig_type=std_logic lab=VBIAS}
C {lab_pin.sym} 4260 480 0 0 {name=l303 sig_type=std_logic lab=VDD}
T {thick oxide for its high threshold: little gain at balance, lifts VBIAS while RSO sits low after a VDD ramp; 1.2u since VBIAS holds 12 pF: 0.3u took 1185 ns and 0.6u 1059 ns at ss_cold, 2.4u left 60.8 deg at sf_cold} 4280 488 0 0 0.15 0.15 {}
T {down-slew assist} 4700 -240 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4740 -160 0 0 {name=MDDP l=2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4760 -190 0 0 {name=l400 sig_type=std_logic lab=ENH}
C {lab_pin.sym} 4720 -160 0 0 {name=l401 sig_type=std_logic lab=RBL}
C {lab_pin.sym} 4760 -130 0 0 {name=l402 sig_type=std_logic lab=DN}
C {lab_pin.sym} 4760 -160 0 0 {name=l403 sig_type=std_logic lab=VDD}
T {weak and long, supplied from ENH: off in power-down, 0.2 to 1.4 uA at balance} 4780 -152 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4740 -40 0 0 {name=MDDN l=0.25u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4760 -70 0 0 {name=l404 sig_type=std_logic lab=DN}
C {lab_pin.sym} 4720 -40 0 0 {name=l405 sig_type=std_logic lab=RBL}
C {lab_pin.sym} 4760 -10 0 0 {name=l406 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4760 -40 0 0 {name=l407 sig_type=std_logic lab=VSS}
T {strong against MDDP: DN rises only while the replica bitline sits well below balance} 4780 -32 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4740 80 0 0 {name=MDDR l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4760 50 0 0 {name=l408 sig_type=std_logic lab=DN}
C {lab_pin.sym} 4720 80 0 0 {name=l409 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 4760 110 0 0 {name=l410 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4760 80 0 0 {name=l411 sig_type=std_logic lab=VSS}
T {holds DN low in power-down} 4780 88 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4740 200 0 0 {name=MADN l=0.6u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4760 170 0 0 {name=l412 sig_type=std_logic lab=VBIAS}
C {lab_pin.sym} 4720 200 0 0 {name=l413 sig_type=std_logic lab=DN}
C {lab_pin.sym} 4760 230 0 0 {name=l414 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4760 200 0 0 {name=l415 sig_type=std_logic lab=VSS}
T {hv 4u: pulls VBIAS down until the replica bitline nears balance; 8u overshot at ff_hot} 4780 208 0 0 0.15 0.15 {}
