v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vbl_gen.sch  write bitline level and bias reference} 0 -200 0 0 0.4 0.4 {}
C {ipin.sym} -400 -160 0 0 {name=p1 lab=EN}
C {opin.sym} -400 -140 0 0 {name=p2 lab=VBL}
C {opin.sym} -400 -120 0 0 {name=p3 lab=IBW}
C {opin.sym} -400 -100 0 0 {name=p4 lab=IBR}
C {iopin.sym} -400 -80 0 0 {name=p5 lab=VDD}
C {iopin.sym} -400 -60 0 0 {name=p6 lab=VSS}
T {enable} 0 160 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 360 0 0 {name=MEP l=0.13u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 330 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 40 360 0 0 {name=l2 sig_type=std_logic lab=EN}
C {lab_pin.sym} 80 390 0 1 {name=l3 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 80 360 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 360 0 0 {name=MEN l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 400 330 0 1 {name=l5 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 360 360 0 0 {name=l6 sig_type=std_logic lab=EN}
C {lab_pin.sym} 400 390 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 400 360 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 360 0 0 {name=MOFFP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 330 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 680 360 0 0 {name=l10 sig_type=std_logic lab=EN}
C {lab_pin.sym} 720 390 0 1 {name=l11 sig_type=std_logic lab=BIASP}
C {lab_pin.sym} 720 360 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 360 0 0 {name=MOFFN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1040 330 0 1 {name=l13 sig_type=std_logic lab=BIASN}
C {lab_pin.sym} 1000 360 0 0 {name=l14 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1040 390 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1040 360 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {bias reference} 0 520 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 720 0 0 {name=MR1 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 690 0 1 {name=l17 sig_type=std_logic lab=BIASN}
C {lab_pin.sym} 40 720 0 0 {name=l18 sig_type=std_logic lab=BIASN}
C {lab_pin.sym} 80 750 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 80 720 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 720 0 0 {name=MR2 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 400 690 0 1 {name=l21 sig_type=std_logic lab=BIASP}
C {lab_pin.sym} 360 720 0 0 {name=l22 sig_type=std_logic lab=BIASN}
C {lab_pin.sym} 400 750 0 1 {name=l23 sig_type=std_logic lab=DEGEN}
C {lab_pin.sym} 400 720 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {four repeated devices give the 4:1 density ratio} 450 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 720 0 0 {name=MR3 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 690 0 1 {name=l25 sig_type=std_logic lab=BIASP}
C {lab_pin.sym} 680 720 0 0 {name=l26 sig_type=std_logic lab=BIASN}
C {lab_pin.sym} 720 750 0 1 {name=l27 sig_type=std_logic lab=DEGEN}
C {lab_pin.sym} 720 720 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 720 0 0 {name=MR4 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1040 690 0 1 {name=l29 sig_type=std_logic lab=BIASP}
C {lab_pin.sym} 1000 720 0 0 {name=l30 sig_type=std_logic lab=BIASN}
C {lab_pin.sym} 1040 750 0 1 {name=l31 sig_type=std_logic lab=DEGEN}
C {lab_pin.sym} 1040 720 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 720 0 0 {name=MR5 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1360 690 0 1 {name=l33 sig_type=std_logic lab=BIASP}
C {lab_pin.sym} 1320 720 0 0 {name=l34 sig_type=std_logic lab=BIASN}
C {lab_pin.sym} 1360 750 0 1 {name=l35 sig_type=std_logic lab=DEGEN}
C {lab_pin.sym} 1360 720 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1660 720 0 0 {name=MR6 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1680 690 0 1 {name=l37 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1640 720 0 0 {name=l38 sig_type=std_logic lab=BIASP}
C {lab_pin.sym} 1680 750 0 1 {name=l39 sig_type=std_logic lab=BIASN}
C {lab_pin.sym} 1680 720 0 1 {name=l40 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 880 0 0 {name=MR7 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 850 0 1 {name=l41 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 40 880 0 0 {name=l42 sig_type=std_logic lab=BIASP}
C {lab_pin.sym} 80 910 0 1 {name=l43 sig_type=std_logic lab=BIASP}
C {lab_pin.sym} 80 880 0 1 {name=l44 sig_type=std_logic lab=VDD}
C {sg13g2_pr/rppd.sym} 380 880 0 0 {name=RREF w=1e-6 l=195e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 380 850 0 0 {name=l45 sig_type=std_logic lab=DEGEN}
C {lab_pin.sym} 380 910 0 0 {name=l46 sig_type=std_logic lab=VSS}
T {sets about 2 uA at tt} 450 870 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 700 880 0 0 {name=CKP model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {lab_pin.sym} 700 850 0 0 {name=l47 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 700 910 0 0 {name=l48 sig_type=std_logic lab=BIASP}
T {wake kick: couples BIASP down to about its level} 770 870 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1020 880 0 0 {name=CKN model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {lab_pin.sym} 1020 850 0 0 {name=l49 sig_type=std_logic lab=ENBB}
C {lab_pin.sym} 1020 910 0 0 {name=l50 sig_type=std_logic lab=BIASN}
T {start-up} 0 1040 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 1240 0 0 {name=MS1 l=10u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 1210 0 1 {name=l51 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 40 1240 0 0 {name=l52 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 80 1270 0 1 {name=l53 sig_type=std_logic lab=KICK}
C {lab_pin.sym} 80 1240 0 1 {name=l54 sig_type=std_logic lab=VDD}
T {weak pull-up, tens of nA once running} 130 1230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 1240 0 0 {name=MS2 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 400 1210 0 1 {name=l55 sig_type=std_logic lab=KICK}
C {lab_pin.sym} 360 1240 0 0 {name=l56 sig_type=std_logic lab=BIASN}
C {lab_pin.sym} 400 1270 0 1 {name=l57 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 400 1240 0 1 {name=l58 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1240 0 0 {name=MS3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 1210 0 1 {name=l59 sig_type=std_logic lab=KICK}
C {lab_pin.sym} 680 1240 0 0 {name=l60 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 720 1270 0 1 {name=l61 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 1240 0 1 {name=l62 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 1240 0 0 {name=MS4 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1040 1210 0 1 {name=l63 sig_type=std_logic lab=BIASP}
C {lab_pin.sym} 1000 1240 0 0 {name=l64 sig_type=std_logic lab=KICK}
C {lab_pin.sym} 1040 1270 0 1 {name=l65 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1040 1240 0 1 {name=l66 sig_type=std_logic lab=VSS}
T {pulls the pmos gates down until BIASN rises} 1090 1230 0 0 0.2 0.2 {}
T {bias outputs} 0 1400 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 1600 0 0 {name=MIO l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 1570 0 1 {name=l67 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 40 1600 0 0 {name=l68 sig_type=std_logic lab=BIASP}
C {lab_pin.sym} 80 1630 0 1 {name=l69 sig_type=std_logic lab=IBO}
C {lab_pin.sym} 80 1600 0 1 {name=l70 sig_type=std_logic lab=VDD}
T {own ota: the write replicas draw 23 uA at ff, 105 C} 130 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 1600 0 0 {name=MIW l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 400 1570 0 1 {name=l71 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 360 1600 0 0 {name=l72 sig_type=std_logic lab=BIASP}
C {lab_pin.sym} 400 1630 0 1 {name=l73 sig_type=std_logic lab=IBW}
C {lab_pin.sym} 400 1600 0 1 {name=l74 sig_type=std_logic lab=VDD}
T {vwl_gen ota, as strong as this one, so a read is restored within its cycle} 450 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1600 0 0 {name=MIR l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 1570 0 1 {name=l75 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 680 1600 0 0 {name=l76 sig_type=std_logic lab=BIASP}
C {lab_pin.sym} 720 1630 0 1 {name=l77 sig_type=std_logic lab=IBR}
C {lab_pin.sym} 720 1600 0 1 {name=l78 sig_type=std_logic lab=VDD}
T {sense bias ota} 770 1590 0 0 0.2 0.2 {}
T {reference divider, VDD x 0.368: with the ota offset V_BL is 0.79 V at 1.08 V, V_WL plus the cell NMOS threshold with body effect plus 50 mV at ss, -40 C; compensated so REF lands on its level when the footer closes} 0 1760 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 60 1960 0 0 {name=RTOP w=0.5e-6 l=101.12e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 60 1930 0 0 {name=l79 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 60 1990 0 0 {name=l80 sig_type=std_logic lab=REF}
C {sg13g2_pr/rhigh.sym} 380 1960 0 0 {name=RBOT w=0.5e-6 l=58.88e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 380 1930 0 0 {name=l81 sig_type=std_logic lab=REF}
C {lab_pin.sym} 380 1990 0 0 {name=l82 sig_type=std_logic lab=FOOT}
C {sg13g2_pr/cap_cmim.sym} 700 1960 0 0 {name=CTOP model=cap_cmim w=45.92u l=45.92u m=1 spiceprefix=X}
C {lab_pin.sym} 700 1930 0 0 {name=l83 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 700 1990 0 0 {name=l84 sig_type=std_logic lab=REF}
T {capacitors in the inverse ratio of the resistors} 770 1950 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1020 1960 0 0 {name=CBOT model=cap_cmim w=60.18u l=60.18u m=1 spiceprefix=X}
C {lab_pin.sym} 1020 1930 0 0 {name=l85 sig_type=std_logic lab=REF}
C {lab_pin.sym} 1020 1990 0 0 {name=l86 sig_type=std_logic lab=FOOT}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 1960 0 0 {name=MFOOT l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1360 1930 0 1 {name=l87 sig_type=std_logic lab=FOOT}
C {lab_pin.sym} 1320 1960 0 0 {name=l88 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1360 1990 0 1 {name=l89 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1360 1960 0 1 {name=l90 sig_type=std_logic lab=VSS}
T {opens the divider in standby} 1410 1950 0 0 0.2 0.2 {}
T {gain of two, so the ota input stays inside its pmos range} 0 2120 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 60 2320 0 0 {name=RFB1 w=0.5e-6 l=100e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 60 2290 0 0 {name=l91 sig_type=std_logic lab=VBL}
C {lab_pin.sym} 60 2350 0 0 {name=l92 sig_type=std_logic lab=FB}
C {sg13g2_pr/rhigh.sym} 380 2320 0 0 {name=RFB2 w=0.5e-6 l=100e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 380 2290 0 0 {name=l93 sig_type=std_logic lab=FB}
C {lab_pin.sym} 380 2350 0 0 {name=l94 sig_type=std_logic lab=FBFOOT}
C {sg13g2_pr/cap_cmim.sym} 700 2320 0 0 {name=CFB1 model=cap_cmim w=45u l=45u m=1 spiceprefix=X}
C {lab_pin.sym} 700 2290 0 0 {name=l95 sig_type=std_logic lab=VBL}
C {lab_pin.sym} 700 2350 0 0 {name=l96 sig_type=std_logic lab=FB}
T {FB follows VBL at once} 770 2310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1020 2320 0 0 {name=CFB2 model=cap_cmim w=45.2u l=45.2u m=1 spiceprefix=X}
C {lab_pin.sym} 1020 2290 0 0 {name=l97 sig_type=std_logic lab=FB}
C {lab_pin.sym} 1020 2350 0 0 {name=l98 sig_type=std_logic lab=FBFOOT}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 2320 0 0 {name=MFBF l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1360 2290 0 1 {name=l99 sig_type=std_logic lab=FBFOOT}
C {lab_pin.sym} 1320 2320 0 0 {name=l100 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1360 2350 0 1 {name=l101 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1360 2320 0 1 {name=l102 sig_type=std_logic lab=VSS}
T {footer, so no current flows in standby} 1410 2310 0 0 0.2 0.2 {}
T {buffer and reservoir} 0 2480 0 0 0.25 0.25 {}
C {ota.sym} 120 2680 0 0 {name=XBUF}
C {lab_pin.sym} 40 2650 0 0 {name=l103 sig_type=std_logic lab=REF}
C {lab_pin.sym} 40 2670 0 0 {name=l104 sig_type=std_logic lab=FB}
C {lab_pin.sym} 40 2690 0 0 {name=l105 sig_type=std_logic lab=EN}
C {lab_pin.sym} 40 2710 0 0 {name=l106 sig_type=std_logic lab=IBO}
C {lab_pin.sym} 200 2650 0 1 {name=l107 sig_type=std_logic lab=VBL}
C {lab_pin.sym} 200 2670 0 1 {name=l108 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 200 2690 0 1 {name=l109 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 380 2680 0 0 {name=CRES model=cap_cmim w=154u l=154u m=1 spiceprefix=X}
C {lab_pin.sym} 380 2650 0 0 {name=l110 sig_type=std_logic lab=VBL}
C {lab_pin.sym} 380 2710 0 0 {name=l111 sig_type=std_logic lab=VSS}
T {35 pF on the rail, always; a write returns up to 1.1 pC within 2 ns} 450 2670 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 700 2680 0 0 {name=CWAKE model=cap_cmim w=89.8u l=89.8u m=1 spiceprefix=X}
C {lab_pin.sym} 700 2650 0 0 {name=l112 sig_type=std_logic lab=SHARE}
C {lab_pin.sym} 700 2710 0 0 {name=l113 sig_type=std_logic lab=VSS}
T {12.2 pF held at VSS in standby; the rail lands near 0.72 VDD, between its levels at ff and ss} 770 2670 0 0 0.2 0.2 {}
T {wake by charge sharing: the rail, held at VDD in standby, is joined to the discharged CWAKE at EN and lands near 0.72 VDD} 0 2840 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 3040 0 0 {name=MCLAMP l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 3010 0 1 {name=l114 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 40 3040 0 0 {name=l115 sig_type=std_logic lab=EN}
C {lab_pin.sym} 80 3070 0 1 {name=l116 sig_type=std_logic lab=VBL}
C {lab_pin.sym} 80 3040 0 1 {name=l117 sig_type=std_logic lab=VDD}
T {no write driver switch leaks while the rail sits at VDD} 130 3030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 3040 0 0 {name=MPD l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 400 3010 0 1 {name=l118 sig_type=std_logic lab=SHARE}
C {lab_pin.sym} 360 3040 0 0 {name=l119 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 400 3070 0 1 {name=l120 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 400 3040 0 1 {name=l121 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 3040 0 0 {name=MSHP l=0.13u w=240u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1040 3010 0 1 {name=l126 sig_type=std_logic lab=VBL}
C {lab_pin.sym} 1000 3040 0 0 {name=l127 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1040 3070 0 1 {name=l128 sig_type=std_logic lab=SHARE}
C {lab_pin.sym} 1040 3040 0 1 {name=l129 sig_type=std_logic lab=VDD}
T {PMOS alone: an NMOS switch here leaked 7 uA from the clamped rail at ff and 105 C} 1090 3030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 3400 0 0 {name=MEP2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 3370 0 1 {name=l901 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 40 3400 0 0 {name=l902 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 80 3430 0 1 {name=l903 sig_type=std_logic lab=ENBB}
C {lab_pin.sym} 80 3400 0 1 {name=l904 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 3400 0 0 {name=MEN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 400 3370 0 1 {name=l905 sig_type=std_logic lab=ENBB}
C {lab_pin.sym} 360 3400 0 0 {name=l906 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 400 3430 0 1 {name=l907 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 400 3400 0 1 {name=l908 sig_type=std_logic lab=VSS}
T {late enable: its edge comes after the standby holds let go, so the kicks that it drives are not shunted} 480 3390 0 0 0.2 0.2 {}
