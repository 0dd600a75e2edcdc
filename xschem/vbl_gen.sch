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
T {bias reference} 0 480 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 680 0 0 {name=MR1 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 650 0 1 {name=l17 sig_type=std_logic lab=BIASN}
C {lab_pin.sym} 40 680 0 0 {name=l18 sig_type=std_logic lab=BIASN}
C {lab_pin.sym} 80 710 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 80 680 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 680 0 0 {name=MR2 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 400 650 0 1 {name=l21 sig_type=std_logic lab=BIASP}
C {lab_pin.sym} 360 680 0 0 {name=l22 sig_type=std_logic lab=BIASN}
C {lab_pin.sym} 400 710 0 1 {name=l23 sig_type=std_logic lab=DEGEN}
C {lab_pin.sym} 400 680 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {four repeated devices give the 4:1 density ratio} 450 670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 680 0 0 {name=MR3 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 650 0 1 {name=l25 sig_type=std_logic lab=BIASP}
C {lab_pin.sym} 680 680 0 0 {name=l26 sig_type=std_logic lab=BIASN}
C {lab_pin.sym} 720 710 0 1 {name=l27 sig_type=std_logic lab=DEGEN}
C {lab_pin.sym} 720 680 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 680 0 0 {name=MR4 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1040 650 0 1 {name=l29 sig_type=std_logic lab=BIASP}
C {lab_pin.sym} 1000 680 0 0 {name=l30 sig_type=std_logic lab=BIASN}
C {lab_pin.sym} 1040 710 0 1 {name=l31 sig_type=std_logic lab=DEGEN}
C {lab_pin.sym} 1040 680 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 680 0 0 {name=MR5 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1360 650 0 1 {name=l33 sig_type=std_logic lab=BIASP}
C {lab_pin.sym} 1320 680 0 0 {name=l34 sig_type=std_logic lab=BIASN}
C {lab_pin.sym} 1360 710 0 1 {name=l35 sig_type=std_logic lab=DEGEN}
C {lab_pin.sym} 1360 680 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1660 680 0 0 {name=MR6 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1680 650 0 1 {name=l37 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1640 680 0 0 {name=l38 sig_type=std_logic lab=BIASP}
C {lab_pin.sym} 1680 710 0 1 {name=l39 sig_type=std_logic lab=BIASN}
C {lab_pin.sym} 1680 680 0 1 {name=l40 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 840 0 0 {name=MR7 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 810 0 1 {name=l41 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 40 840 0 0 {name=l42 sig_type=std_logic lab=BIASP}
C {lab_pin.sym} 80 870 0 1 {name=l43 sig_type=std_logic lab=BIASP}
C {lab_pin.sym} 80 840 0 1 {name=l44 sig_type=std_logic lab=VDD}
C {sg13g2_pr/rppd.sym} 380 840 0 0 {name=RREF w=1e-6 l=140e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 380 810 0 0 {name=l45 sig_type=std_logic lab=DEGEN}
C {lab_pin.sym} 380 870 0 0 {name=l46 sig_type=std_logic lab=VSS}
T {sets about 2 uA at tt} 410 830 0 0 0.2 0.2 {}
T {start-up} 0 960 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 1160 0 0 {name=MS1 l=10u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 1130 0 1 {name=l47 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 40 1160 0 0 {name=l48 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 80 1190 0 1 {name=l49 sig_type=std_logic lab=KICK}
C {lab_pin.sym} 80 1160 0 1 {name=l50 sig_type=std_logic lab=VDD}
T {weak pull-up, tens of nA once running} 130 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 1160 0 0 {name=MS2 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 400 1130 0 1 {name=l51 sig_type=std_logic lab=KICK}
C {lab_pin.sym} 360 1160 0 0 {name=l52 sig_type=std_logic lab=BIASN}
C {lab_pin.sym} 400 1190 0 1 {name=l53 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 400 1160 0 1 {name=l54 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1160 0 0 {name=MS3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 1130 0 1 {name=l55 sig_type=std_logic lab=KICK}
C {lab_pin.sym} 680 1160 0 0 {name=l56 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 720 1190 0 1 {name=l57 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 1160 0 1 {name=l58 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 1160 0 0 {name=MS4 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1040 1130 0 1 {name=l59 sig_type=std_logic lab=BIASP}
C {lab_pin.sym} 1000 1160 0 0 {name=l60 sig_type=std_logic lab=KICK}
C {lab_pin.sym} 1040 1190 0 1 {name=l61 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1040 1160 0 1 {name=l62 sig_type=std_logic lab=VSS}
T {pulls the pmos gates down until BIASN rises} 1090 1150 0 0 0.2 0.2 {}
T {bias outputs} 0 1280 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 1480 0 0 {name=MIO l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 1450 0 1 {name=l63 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 40 1480 0 0 {name=l64 sig_type=std_logic lab=BIASP}
C {lab_pin.sym} 80 1510 0 1 {name=l65 sig_type=std_logic lab=IBO}
C {lab_pin.sym} 80 1480 0 1 {name=l66 sig_type=std_logic lab=VDD}
T {own ota} 130 1470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 1480 0 0 {name=MIW l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 400 1450 0 1 {name=l67 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 360 1480 0 0 {name=l68 sig_type=std_logic lab=BIASP}
C {lab_pin.sym} 400 1510 0 1 {name=l69 sig_type=std_logic lab=IBW}
C {lab_pin.sym} 400 1480 0 1 {name=l70 sig_type=std_logic lab=VDD}
T {vwl_gen ota} 450 1470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1480 0 0 {name=MIR l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 1450 0 1 {name=l71 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 680 1480 0 0 {name=l72 sig_type=std_logic lab=BIASP}
C {lab_pin.sym} 720 1510 0 1 {name=l73 sig_type=std_logic lab=IBR}
C {lab_pin.sym} 720 1480 0 1 {name=l74 sig_type=std_logic lab=VDD}
T {sense bias ota} 770 1470 0 0 0.2 0.2 {}
T {reference divider, VDD x 0.325} 0 1600 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 60 1800 0 0 {name=RTOP w=0.5e-6 l=108e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 60 1770 0 0 {name=l75 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 60 1830 0 0 {name=l76 sig_type=std_logic lab=REF}
C {sg13g2_pr/rhigh.sym} 380 1800 0 0 {name=RBOT w=0.5e-6 l=52e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 380 1770 0 0 {name=l77 sig_type=std_logic lab=REF}
C {lab_pin.sym} 380 1830 0 0 {name=l78 sig_type=std_logic lab=FOOT}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1800 0 0 {name=MFOOT l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 1770 0 1 {name=l79 sig_type=std_logic lab=FOOT}
C {lab_pin.sym} 680 1800 0 0 {name=l80 sig_type=std_logic lab=EN}
C {lab_pin.sym} 720 1830 0 1 {name=l81 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 1800 0 1 {name=l82 sig_type=std_logic lab=VSS}
T {opens the divider in standby} 770 1790 0 0 0.2 0.2 {}
T {gain of two, so the ota input stays inside its pmos range} 0 1920 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 60 2120 0 0 {name=RFB1 w=0.5e-6 l=100e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 60 2090 0 0 {name=l83 sig_type=std_logic lab=VBL}
C {lab_pin.sym} 60 2150 0 0 {name=l84 sig_type=std_logic lab=FB}
C {sg13g2_pr/rhigh.sym} 380 2120 0 0 {name=RFB2 w=0.5e-6 l=100e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 380 2090 0 0 {name=l85 sig_type=std_logic lab=FB}
C {lab_pin.sym} 380 2150 0 0 {name=l86 sig_type=std_logic lab=VSS}
T {buffer and reservoir} 0 2240 0 0 0.25 0.25 {}
C {ota.sym} 120 2440 0 0 {name=XBUF}
C {lab_pin.sym} 40 2410 0 0 {name=l87 sig_type=std_logic lab=REF}
C {lab_pin.sym} 40 2430 0 0 {name=l88 sig_type=std_logic lab=FB}
C {lab_pin.sym} 40 2450 0 0 {name=l89 sig_type=std_logic lab=EN}
C {lab_pin.sym} 40 2470 0 0 {name=l90 sig_type=std_logic lab=IBO}
C {lab_pin.sym} 200 2410 0 1 {name=l91 sig_type=std_logic lab=VBL}
C {lab_pin.sym} 200 2430 0 1 {name=l92 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 200 2450 0 1 {name=l93 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 60 2760 0 0 {name=CRES model=cap_cmim w=100u l=100u m=1 spiceprefix=X}
C {lab_pin.sym} 60 2730 0 0 {name=l94 sig_type=std_logic lab=VBL}
C {lab_pin.sym} 60 2790 0 0 {name=l95 sig_type=std_logic lab=VSS}
T {15 pF keeps the rise from 0.3 pC of write charge under 30 mV} 90 2750 0 0 0.2 0.2 {}
