v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------------} -40 -340 0 0 0.4 0.4 {}
T {sorfuse_pgdrv.sch    fuse program driver with level shifter} -40 -310 0 0 0.4 0.4 {}
T {--------------------------------------------------} -40 -280 0 0 0.4 0.4 {}
C {ipin.sym} 0 -200 0 0 {name=pSEL lab=SEL}
C {iopin.sym} 0 -170 0 0 {name=pFN lab=FN}
C {iopin.sym} 0 -140 0 0 {name=pFSOURCE lab=FSOURCE}
C {iopin.sym} 0 -110 0 0 {name=pVDD lab=VDD}
C {iopin.sym} 0 -80 0 0 {name=pVSS lab=VSS}
T {select inverter} 200 -240 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 -160 0 0 {name=MIP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 -130 0 0 {name=l1 sig_type=std_logic lab=SELB}
C {lab_pin.sym} 260 -190 0 0 {name=l2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 -160 0 0 {name=l3 sig_type=std_logic lab=SEL}
C {lab_pin.sym} 260 -160 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {0.3u: SELB drives about 20 fF of hv gates} 280 -152 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 -40 0 0 {name=MIN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 -70 0 0 {name=l5 sig_type=std_logic lab=SELB}
C {lab_pin.sym} 260 -10 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 -40 0 0 {name=l7 sig_type=std_logic lab=SEL}
C {lab_pin.sym} 260 -40 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {minimum width, SELB falls in under 0.4 ns} 280 -32 0 0 0.15 0.15 {}
T {level shifter} 700 -240 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 740 -160 0 0 {name=MLP1 l=2u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 760 -130 0 0 {name=l9 sig_type=std_logic lab=LSB}
C {lab_pin.sym} 760 -190 0 0 {name=l10 sig_type=std_logic lab=FSOURCE}
C {lab_pin.sym} 720 -160 0 0 {name=l11 sig_type=std_logic lab=LS}
C {lab_pin.sym} 760 -160 0 0 {name=l12 sig_type=std_logic lab=FSOURCE}
T {0.3u/2u: MLN1 still flips it at VDD 0.9 V, ss_cold, 3.6 V} 780 -152 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 -160 0 0 {name=MLP2 l=2u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 -130 0 0 {name=l13 sig_type=std_logic lab=LS}
C {lab_pin.sym} 1060 -190 0 0 {name=l14 sig_type=std_logic lab=FSOURCE}
C {lab_pin.sym} 1020 -160 0 0 {name=l15 sig_type=std_logic lab=LSB}
C {lab_pin.sym} 1060 -160 0 0 {name=l16 sig_type=std_logic lab=FSOURCE}
T {same as MLP1} 1080 -152 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 740 -40 0 0 {name=MLN1 l=0.6u w=6u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 760 -70 0 0 {name=l17 sig_type=std_logic lab=LSB}
C {lab_pin.sym} 760 -10 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 -40 0 0 {name=l19 sig_type=std_logic lab=SEL}
C {lab_pin.sym} 760 -40 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {6u: LS flips in 1.3 ns at 1.08 V, ss_cold, 3.6 V} 780 -32 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 -40 0 0 {name=MLN2 l=0.6u w=6u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -70 0 0 {name=l21 sig_type=std_logic lab=LS}
C {lab_pin.sym} 1060 -10 0 0 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 -40 0 0 {name=l23 sig_type=std_logic lab=SELB}
C {lab_pin.sym} 1060 -40 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {same as MLN1} 1080 -32 0 0 0.15 0.15 {}
T {program gate buffer} 1400 -240 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 -160 0 0 {name=MB1P l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 -130 0 0 {name=l25 sig_type=std_logic lab=PGB}
C {lab_pin.sym} 1460 -190 0 0 {name=l26 sig_type=std_logic lab=FSOURCE}
C {lab_pin.sym} 1420 -160 0 0 {name=l27 sig_type=std_logic lab=LS}
C {lab_pin.sym} 1460 -160 0 0 {name=l28 sig_type=std_logic lab=FSOURCE}
T {small: light load on LS} 1480 -152 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 -40 0 0 {name=MB1N l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 -70 0 0 {name=l29 sig_type=std_logic lab=PGB}
C {lab_pin.sym} 1460 -10 0 0 {name=l30 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 -40 0 0 {name=l31 sig_type=std_logic lab=LS}
C {lab_pin.sym} 1460 -40 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {small: light load on LS} 1480 -32 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1740 -160 0 0 {name=MB2P l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1760 -130 0 0 {name=l33 sig_type=std_logic lab=PG}
C {lab_pin.sym} 1760 -190 0 0 {name=l34 sig_type=std_logic lab=FSOURCE}
C {lab_pin.sym} 1720 -160 0 0 {name=l35 sig_type=std_logic lab=PGB}
C {lab_pin.sym} 1760 -160 0 0 {name=l36 sig_type=std_logic lab=FSOURCE}
T {1u: PG at 90% within 10 ns of SEL, a slow FN fall kicks RWL less} 1780 -152 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1740 -40 0 0 {name=MB2N l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1760 -70 0 0 {name=l37 sig_type=std_logic lab=PG}
C {lab_pin.sym} 1760 -10 0 0 {name=l38 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1720 -40 0 0 {name=l39 sig_type=std_logic lab=PGB}
C {lab_pin.sym} 1760 -40 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {2u: PG down within 2.5 ns at every corner} 1780 -32 0 0 0.15 0.15 {}
T {program gate hold} 1400 120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 200 0 0 {name=MH l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 170 0 0 {name=l41 sig_type=std_logic lab=PG}
C {lab_pin.sym} 1460 230 0 0 {name=l42 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 200 0 0 {name=l43 sig_type=std_logic lab=SELB}
C {lab_pin.sym} 1460 200 0 0 {name=l44 sig_type=std_logic lab=VSS}
T {2u: PG under 1 mV 5 ns after SEL falls, FSOURCE at 0 V too} 1480 208 0 0 0.15 0.15 {}
T {program device} 2100 -240 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2140 -100 0 0 {name=MP l=0.6u w=100u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2160 -130 0 0 {name=l45 sig_type=std_logic lab=FN}
C {lab_pin.sym} 2160 -70 0 0 {name=l46 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 -100 0 0 {name=l47 sig_type=std_logic lab=PG}
C {lab_pin.sym} 2160 -100 0 0 {name=l48 sig_type=std_logic lab=VSS}
T {100u in 20 fingers: 21 mA at 3.0 V, ss, 85 C, and 46 fF on FN} 2180 -92 0 0 0.15 0.15 {}
T {select load} 200 120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 200 0 0 {name=MCN l=2u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 260 170 0 0 {name=l53 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 260 230 0 0 {name=l54 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 200 0 0 {name=l55 sig_type=std_logic lab=SEL}
C {lab_pin.sym} 260 200 0 0 {name=l56 sig_type=std_logic lab=VSS}
T {20u/2u: about 200 fF while SEL is high} 280 208 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 320 0 0 {name=MCP l=2u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 260 290 0 0 {name=l57 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 260 350 0 0 {name=l58 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 320 0 0 {name=l59 sig_type=std_logic lab=SEL}
C {lab_pin.sym} 260 320 0 0 {name=l60 sig_type=std_logic lab=VDD}
T {same as MCN, while SEL is low} 280 328 0 0 0.15 0.15 {}
T {The sequencer cell's own feedthrough drives SEL past the rail at the start of each edge.} 200 400 0 0 0.2 0.2 {}
T {The gate load divides that charge down, and slows SEL, which also shrinks the kick on SELB.} 200 425 0 0 0.2 0.2 {}
