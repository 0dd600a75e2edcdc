v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ota.sch  unity-gain buffer for the level generators} 0 -200 0 0 0.4 0.4 {}
C {ipin.sym} -400 -160 0 0 {name=p1 lab=INP}
C {ipin.sym} -400 -140 0 0 {name=p2 lab=INN}
C {opin.sym} -400 -120 0 0 {name=p3 lab=OUT}
C {ipin.sym} -400 -100 0 0 {name=p4 lab=EN}
C {iopin.sym} -400 -80 0 0 {name=p5 lab=IBIAS}
C {iopin.sym} -400 -60 0 0 {name=p6 lab=VDD}
C {iopin.sym} -400 -40 0 0 {name=p7 lab=VSS}
T {enable} 0 160 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 360 0 0 {name=MEP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 330 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 40 360 0 0 {name=l2 sig_type=std_logic lab=EN}
C {lab_pin.sym} 80 390 0 1 {name=l3 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 80 360 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 360 0 0 {name=MEN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 400 330 0 1 {name=l5 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 360 360 0 0 {name=l6 sig_type=std_logic lab=EN}
C {lab_pin.sym} 400 390 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 400 360 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 360 0 0 {name=MOFFB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 330 0 1 {name=l9 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 680 360 0 0 {name=l10 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 720 390 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 360 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 360 0 0 {name=MOFFT l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1040 330 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1000 360 0 0 {name=l14 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1040 390 0 1 {name=l15 sig_type=std_logic lab=BIASP}
C {lab_pin.sym} 1040 360 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1340 360 0 0 {name=MOFFM l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1360 330 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1320 360 0 0 {name=l18 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1360 390 0 1 {name=l19 sig_type=std_logic lab=MIRP}
C {lab_pin.sym} 1360 360 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1660 360 0 0 {name=MOFFX l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1680 330 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1640 360 0 0 {name=l22 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1680 390 0 1 {name=l23 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 1680 360 0 1 {name=l24 sig_type=std_logic lab=VDD}
T {holds the output device off, so OUT is released} 1730 350 0 0 0.2 0.2 {}
T {bias} 0 480 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 680 0 0 {name=MB0 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 650 0 1 {name=l25 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 40 680 0 0 {name=l26 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 80 710 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 80 680 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {diode for the outside source} 130 670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 680 0 0 {name=MB1 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 400 650 0 1 {name=l29 sig_type=std_logic lab=BIASP}
C {lab_pin.sym} 360 680 0 0 {name=l30 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 400 710 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 400 680 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 680 0 0 {name=MB2 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 650 0 1 {name=l33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 680 680 0 0 {name=l34 sig_type=std_logic lab=BIASP}
C {lab_pin.sym} 720 710 0 1 {name=l35 sig_type=std_logic lab=BIASP}
C {lab_pin.sym} 720 680 0 1 {name=l36 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 680 0 0 {name=MTAIL l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1040 650 0 1 {name=l37 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1000 680 0 0 {name=l38 sig_type=std_logic lab=BIASP}
C {lab_pin.sym} 1040 710 0 1 {name=l39 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 1040 680 0 1 {name=l40 sig_type=std_logic lab=VDD}
T {tail equals IBIAS} 1090 670 0 0 0.2 0.2 {}
T {input pair, pmos for inputs down to 0.25 V} 0 800 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 1000 0 0 {name=M1 l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 970 0 1 {name=l41 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 40 1000 0 0 {name=l42 sig_type=std_logic lab=INP}
C {lab_pin.sym} 80 1030 0 1 {name=l43 sig_type=std_logic lab=LEFT}
C {lab_pin.sym} 80 1000 0 1 {name=l44 sig_type=std_logic lab=VDD}
T {16 um2 each, 0.6 mV threshold sigma} 130 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 1000 0 0 {name=M2 l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 400 970 0 1 {name=l45 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 360 1000 0 0 {name=l46 sig_type=std_logic lab=INN}
C {lab_pin.sym} 400 1030 0 1 {name=l47 sig_type=std_logic lab=RIGHT}
C {lab_pin.sym} 400 1000 0 1 {name=l48 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1000 0 0 {name=M3 l=8u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 970 0 1 {name=l49 sig_type=std_logic lab=LEFT}
C {lab_pin.sym} 680 1000 0 0 {name=l50 sig_type=std_logic lab=LEFT}
C {lab_pin.sym} 720 1030 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 1000 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {long loads in strong inversion keep their offset share low} 770 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 1000 0 0 {name=M4 l=8u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1040 970 0 1 {name=l53 sig_type=std_logic lab=RIGHT}
C {lab_pin.sym} 1000 1000 0 0 {name=l54 sig_type=std_logic lab=RIGHT}
C {lab_pin.sym} 1040 1030 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1040 1000 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 1000 0 0 {name=M5 l=8u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1360 970 0 1 {name=l57 sig_type=std_logic lab=MIRP}
C {lab_pin.sym} 1320 1000 0 0 {name=l58 sig_type=std_logic lab=LEFT}
C {lab_pin.sym} 1360 1030 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1360 1000 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1660 1000 0 0 {name=M6 l=8u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 970 0 1 {name=l61 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 1640 1000 0 0 {name=l62 sig_type=std_logic lab=RIGHT}
C {lab_pin.sym} 1680 1030 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1680 1000 0 1 {name=l64 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 1160 0 0 {name=M7 l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 1130 0 1 {name=l65 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 40 1160 0 0 {name=l66 sig_type=std_logic lab=MIRP}
C {lab_pin.sym} 80 1190 0 1 {name=l67 sig_type=std_logic lab=MIRP}
C {lab_pin.sym} 80 1160 0 1 {name=l68 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 1160 0 0 {name=M8 l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 400 1130 0 1 {name=l69 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 360 1160 0 0 {name=l70 sig_type=std_logic lab=MIRP}
C {lab_pin.sym} 400 1190 0 1 {name=l71 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 400 1160 0 1 {name=l72 sig_type=std_logic lab=VDD}
T {output stage} 0 1280 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 1480 0 0 {name=MOUT l=1u w=40u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 1450 0 1 {name=l73 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 40 1480 0 0 {name=l74 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 80 1510 0 1 {name=l75 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 80 1480 0 1 {name=l76 sig_type=std_logic lab=VDD}
T {wide for the wake and droop current, 1u for gain} 130 1470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 1480 0 0 {name=MSINK1 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 400 1450 0 1 {name=l77 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 360 1480 0 0 {name=l78 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 400 1510 0 1 {name=l79 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 400 1480 0 1 {name=l80 sig_type=std_logic lab=VSS}
T {four sinks give 4 x IBIAS of class-A current} 450 1470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1480 0 0 {name=MSINK2 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 1450 0 1 {name=l81 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 680 1480 0 0 {name=l82 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 720 1510 0 1 {name=l83 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 1480 0 1 {name=l84 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 1480 0 0 {name=MSINK3 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1040 1450 0 1 {name=l85 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1000 1480 0 0 {name=l86 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 1040 1510 0 1 {name=l87 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1040 1480 0 1 {name=l88 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 1480 0 0 {name=MSINK4 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1360 1450 0 1 {name=l89 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1320 1480 0 0 {name=l90 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 1360 1510 0 1 {name=l91 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1360 1480 0 1 {name=l92 sig_type=std_logic lab=VSS}
T {Miller compensation} 0 1600 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 60 1800 0 0 {name=CC model=cap_cmim w=50u l=50u m=1 spiceprefix=X}
C {lab_pin.sym} 60 1770 0 0 {name=l93 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 60 1830 0 0 {name=l94 sig_type=std_logic lab=ZERO}
T {3.75 pF sets the unity gain near 0.8 MHz with 25 pF on the rail} 90 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 380 1800 0 0 {name=RZ w=0.5e-6 l=120e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 380 1770 0 0 {name=l95 sig_type=std_logic lab=ZERO}
C {lab_pin.sym} 380 1830 0 0 {name=l96 sig_type=std_logic lab=OUT}
T {62 kOhm puts a left-half-plane zero near the output pole} 410 1790 0 0 0.2 0.2 {}
