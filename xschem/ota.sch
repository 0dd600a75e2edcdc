v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ota.sch  class-AB buffer for the level generators} 0 -200 0 0 0.4 0.4 {}
C {ipin.sym} -400 -160 0 0 {name=p1 lab=INP}
C {ipin.sym} -400 -140 0 0 {name=p2 lab=INN}
C {opin.sym} -400 -120 0 0 {name=p3 lab=OUT}
C {ipin.sym} -400 -100 0 0 {name=p4 lab=EN}
C {iopin.sym} -400 -80 0 0 {name=p5 lab=IBIAS}
C {iopin.sym} -400 -60 0 0 {name=p6 lab=VDD}
C {iopin.sym} -400 -40 0 0 {name=p7 lab=VSS}
T {enable} 0 160 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 360 0 0 {name=MEP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 330 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 40 360 0 0 {name=l2 sig_type=std_logic lab=EN}
C {lab_pin.sym} 80 390 0 1 {name=l3 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 80 360 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 360 0 0 {name=MEN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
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
C {sg13g2_pr/sg13_lv_pmos.sym} 1660 360 0 0 {name=MOFFP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1680 330 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1640 360 0 0 {name=l22 sig_type=std_logic lab=END}
C {lab_pin.sym} 1680 390 0 1 {name=l23 sig_type=std_logic lab=PG}
C {lab_pin.sym} 1680 360 0 1 {name=l24 sig_type=std_logic lab=VDD}
T {output devices off until the delayed enable} 1730 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 520 0 0 {name=MOFFN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 490 0 1 {name=l25 sig_type=std_logic lab=NG}
C {lab_pin.sym} 40 520 0 0 {name=l26 sig_type=std_logic lab=ENDB}
C {lab_pin.sym} 80 550 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 80 520 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {bias} 0 680 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 880 0 0 {name=MB0 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 850 0 1 {name=l29 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 40 880 0 0 {name=l30 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 80 910 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 80 880 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {diode for the outside source} 130 870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 880 0 0 {name=MB1 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 400 850 0 1 {name=l33 sig_type=std_logic lab=BIASP}
C {lab_pin.sym} 360 880 0 0 {name=l34 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 400 910 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 400 880 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 880 0 0 {name=MB2 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 850 0 1 {name=l37 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 680 880 0 0 {name=l38 sig_type=std_logic lab=BIASP}
C {lab_pin.sym} 720 910 0 1 {name=l39 sig_type=std_logic lab=BIASP}
C {lab_pin.sym} 720 880 0 1 {name=l40 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 880 0 0 {name=MTAIL l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1040 850 0 1 {name=l41 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1000 880 0 0 {name=l42 sig_type=std_logic lab=BIASP}
C {lab_pin.sym} 1040 910 0 1 {name=l43 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 1040 880 0 1 {name=l44 sig_type=std_logic lab=VDD}
T {four times IBIAS} 1090 870 0 0 0.2 0.2 {}
T {wake kicks: the enable edge couples each bias node to about its level, so the ota starts within a few ns} 0 1040 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 60 1240 0 0 {name=CKI model=cap_cmim w=4.5u l=4.5u m=1 spiceprefix=X}
C {lab_pin.sym} 60 1210 0 0 {name=l45 sig_type=std_logic lab=ENBB}
C {lab_pin.sym} 60 1270 0 0 {name=l46 sig_type=std_logic lab=IBIAS}
C {sg13g2_pr/cap_cmim.sym} 380 1240 0 0 {name=CKB model=cap_cmim w=9.3u l=9.3u m=1 spiceprefix=X}
C {lab_pin.sym} 380 1210 0 0 {name=l47 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 380 1270 0 0 {name=l48 sig_type=std_logic lab=BIASP}
T {input pair, pmos for inputs down to 0.25 V} 0 1400 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 1600 0 0 {name=M1 l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 1570 0 1 {name=l49 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 40 1600 0 0 {name=l50 sig_type=std_logic lab=INP}
C {lab_pin.sym} 80 1630 0 1 {name=l51 sig_type=std_logic lab=LEFT}
C {lab_pin.sym} 80 1600 0 1 {name=l52 sig_type=std_logic lab=VDD}
T {small gates, so the compensated dividers on the inputs land true; 1.2 mV threshold sigma} 130 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 1600 0 0 {name=M2 l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 400 1570 0 1 {name=l53 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 360 1600 0 0 {name=l54 sig_type=std_logic lab=INN}
C {lab_pin.sym} 400 1630 0 1 {name=l55 sig_type=std_logic lab=RIGHT}
C {lab_pin.sym} 400 1600 0 1 {name=l56 sig_type=std_logic lab=VDD}
T {4 um x 2 um: the NMOS mirror pairs set most of the input offset} 770 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1600 0 0 {name=M3 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 1570 0 1 {name=l57 sig_type=std_logic lab=LEFT}
C {lab_pin.sym} 680 1600 0 0 {name=l58 sig_type=std_logic lab=LEFT}
C {lab_pin.sym} 720 1630 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 1600 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 1600 0 0 {name=M4 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1040 1570 0 1 {name=l61 sig_type=std_logic lab=RIGHT}
C {lab_pin.sym} 1000 1600 0 0 {name=l62 sig_type=std_logic lab=RIGHT}
C {lab_pin.sym} 1040 1630 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1040 1600 0 1 {name=l64 sig_type=std_logic lab=VSS}
T {current subtraction: each output diode carries the pair imbalance plus I0} 0 1760 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 1960 0 0 {name=M5 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 1930 0 1 {name=l65 sig_type=std_logic lab=MIRP}
C {lab_pin.sym} 40 1960 0 0 {name=l66 sig_type=std_logic lab=LEFT}
C {lab_pin.sym} 80 1990 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 80 1960 0 1 {name=l68 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 1960 0 0 {name=M7 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 400 1930 0 1 {name=l69 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 360 1960 0 0 {name=l70 sig_type=std_logic lab=MIRP}
C {lab_pin.sym} 400 1990 0 1 {name=l71 sig_type=std_logic lab=MIRP}
C {lab_pin.sym} 400 1960 0 1 {name=l72 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1960 0 0 {name=M8 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 1930 0 1 {name=l73 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 680 1960 0 0 {name=l74 sig_type=std_logic lab=MIRP}
C {lab_pin.sym} 720 1990 0 1 {name=l75 sig_type=std_logic lab=PG}
C {lab_pin.sym} 720 1960 0 1 {name=l76 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 1960 0 0 {name=M6 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1040 1930 0 1 {name=l77 sig_type=std_logic lab=PG}
C {lab_pin.sym} 1000 1960 0 0 {name=l78 sig_type=std_logic lab=RIGHT}
C {lab_pin.sym} 1040 1990 0 1 {name=l79 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1040 1960 0 1 {name=l80 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1340 1960 0 0 {name=M9 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1360 1930 0 1 {name=l81 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1320 1960 0 0 {name=l82 sig_type=std_logic lab=MIRP}
C {lab_pin.sym} 1360 1990 0 1 {name=l83 sig_type=std_logic lab=NG}
C {lab_pin.sym} 1360 1960 0 1 {name=l84 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1660 1960 0 0 {name=M10 l=2u w=3.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 1930 0 1 {name=l85 sig_type=std_logic lab=NG}
C {lab_pin.sym} 1640 1960 0 0 {name=l86 sig_type=std_logic lab=RIGHT}
C {lab_pin.sym} 1680 1990 0 1 {name=l87 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1680 1960 0 1 {name=l88 sig_type=std_logic lab=VSS}
T {narrower than M6: trims the systematic offset near zero at ss, where read stability is lowest} 1730 1950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 2120 0 0 {name=MI0N l=2u w=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 2090 0 1 {name=l89 sig_type=std_logic lab=PG}
C {lab_pin.sym} 40 2120 0 0 {name=l90 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 80 2150 0 1 {name=l91 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 80 2120 0 1 {name=l92 sig_type=std_logic lab=VSS}
T {I0, an eighth of IBIAS} 130 2110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 2120 0 0 {name=MI0P l=1u w=0.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 400 2090 0 1 {name=l93 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 360 2120 0 0 {name=l94 sig_type=std_logic lab=BIASP}
C {lab_pin.sym} 400 2150 0 1 {name=l95 sig_type=std_logic lab=NG}
C {lab_pin.sym} 400 2120 0 1 {name=l96 sig_type=std_logic lab=VDD}
T {class-AB output: 32-fold mirrors of the two diodes, so only the rail capacitance compensates} 0 2280 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 2480 0 0 {name=MDP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 2450 0 1 {name=l97 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 40 2480 0 0 {name=l98 sig_type=std_logic lab=PG}
C {lab_pin.sym} 80 2510 0 1 {name=l99 sig_type=std_logic lab=PG}
C {lab_pin.sym} 80 2480 0 1 {name=l100 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 2480 0 0 {name=MOUT l=0.13u w=16u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 400 2450 0 1 {name=l101 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 360 2480 0 0 {name=l102 sig_type=std_logic lab=PG}
C {lab_pin.sym} 400 2510 0 1 {name=l103 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 400 2480 0 1 {name=l104 sig_type=std_logic lab=VDD}
T {32 fingers of MDP at minimum length, so PG stays fast: 4 IBIAS standing, about 36 times the tail at full imbalance} 450 2470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 2480 0 0 {name=MDN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 2450 0 1 {name=l105 sig_type=std_logic lab=NG}
C {lab_pin.sym} 680 2480 0 0 {name=l106 sig_type=std_logic lab=NG}
C {lab_pin.sym} 720 2510 0 1 {name=l107 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 2480 0 1 {name=l108 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 2480 0 0 {name=MSINK l=0.13u w=16u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1040 2450 0 1 {name=l109 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1000 2480 0 0 {name=l110 sig_type=std_logic lab=NG}
C {lab_pin.sym} 1040 2510 0 1 {name=l111 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1040 2480 0 1 {name=l112 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 3400 0 0 {name=MEP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 3370 0 1 {name=l901 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 40 3400 0 0 {name=l902 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 80 3430 0 1 {name=l903 sig_type=std_logic lab=ENBB}
C {lab_pin.sym} 80 3400 0 1 {name=l904 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 3400 0 0 {name=MEN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 400 3370 0 1 {name=l905 sig_type=std_logic lab=ENBB}
C {lab_pin.sym} 360 3400 0 0 {name=l906 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 400 3430 0 1 {name=l907 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 400 3400 0 1 {name=l908 sig_type=std_logic lab=VSS}
T {late enable: its edge comes after the standby holds let go, so the kicks that it drives are not shunted} 480 3390 0 0 0.2 0.2 {}
T {delayed output enable: the rail lands by charge sharing while the ota biases itself} 0 3560 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 60 3760 0 0 {name=RDLY w=0.5e-6 l=24e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 60 3730 0 0 {name=l909 sig_type=std_logic lab=EN}
C {lab_pin.sym} 60 3790 0 0 {name=l910 sig_type=std_logic lab=ENR}
T {about 4 ns with CDLY at tt; longer at ss, where the share is slowest} 130 3750 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 380 3760 0 0 {name=CDLY model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 380 3730 0 0 {name=l911 sig_type=std_logic lab=ENR}
C {lab_pin.sym} 380 3790 0 0 {name=l912 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 3760 0 0 {name=MDLP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 3730 0 1 {name=l913 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 680 3760 0 0 {name=l914 sig_type=std_logic lab=ENR}
C {lab_pin.sym} 720 3790 0 1 {name=l915 sig_type=std_logic lab=ENDB}
C {lab_pin.sym} 720 3760 0 1 {name=l916 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 3760 0 0 {name=MDLN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1040 3730 0 1 {name=l917 sig_type=std_logic lab=ENDB}
C {lab_pin.sym} 1000 3760 0 0 {name=l918 sig_type=std_logic lab=ENR}
C {lab_pin.sym} 1040 3790 0 1 {name=l919 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1040 3760 0 1 {name=l920 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1340 3760 0 0 {name=MDLP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1360 3730 0 1 {name=l921 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1320 3760 0 0 {name=l922 sig_type=std_logic lab=ENDB}
C {lab_pin.sym} 1360 3790 0 1 {name=l923 sig_type=std_logic lab=END}
C {lab_pin.sym} 1360 3760 0 1 {name=l924 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1660 3760 0 0 {name=MDLN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 3730 0 1 {name=l925 sig_type=std_logic lab=END}
C {lab_pin.sym} 1640 3760 0 0 {name=l926 sig_type=std_logic lab=ENDB}
C {lab_pin.sym} 1680 3790 0 1 {name=l927 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1680 3760 0 1 {name=l928 sig_type=std_logic lab=VSS}
T {bleeds: half of IBIAS into each mirror diode, so neither side starves while the pair is steered and the output recovers within a few ns} 0 3920 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 4120 0 0 {name=MBLL l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 4090 0 1 {name=l929 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 40 4120 0 0 {name=l930 sig_type=std_logic lab=BIASP}
C {lab_pin.sym} 80 4150 0 1 {name=l931 sig_type=std_logic lab=LEFT}
C {lab_pin.sym} 80 4120 0 1 {name=l932 sig_type=std_logic lab=VDD}
T {4 um2 each: their mismatch adds under 0.5 mV of offset} 130 4110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 4120 0 0 {name=MBLR l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 400 4090 0 1 {name=l933 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 360 4120 0 0 {name=l934 sig_type=std_logic lab=BIASP}
C {lab_pin.sym} 400 4150 0 1 {name=l935 sig_type=std_logic lab=RIGHT}
C {lab_pin.sym} 400 4120 0 1 {name=l936 sig_type=std_logic lab=VDD}
