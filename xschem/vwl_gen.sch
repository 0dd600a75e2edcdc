v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vwl_gen.sch  wordline level between two replica trip points} 0 -200 0 0 0.4 0.4 {}
C {ipin.sym} -400 -160 0 0 {name=p1 lab=EN}
C {iopin.sym} -400 -140 0 0 {name=p2 lab=VBL}
C {iopin.sym} -400 -120 0 0 {name=p3 lab=VRD}
C {iopin.sym} -400 -100 0 0 {name=p4 lab=IBW}
C {opin.sym} -400 -80 0 0 {name=p5 lab=VWL}
C {iopin.sym} -400 -60 0 0 {name=p6 lab=VDD}
C {iopin.sym} -400 -40 0 0 {name=p7 lab=VSS}
T {read replica, cell devices powered from VRD} 0 160 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 360 0 0 {name=MPR1 l=0.6u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 330 0 1 {name=l1 sig_type=std_logic lab=VRD}
C {lab_pin.sym} 40 360 0 0 {name=l2 sig_type=std_logic lab=READTRIP}
C {lab_pin.sym} 80 390 0 1 {name=l3 sig_type=std_logic lab=READTRIP}
C {lab_pin.sym} 80 360 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {3 read replicas, 16 uA each at tt} 130 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 360 0 0 {name=MNR1 l=0.85u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 400 330 0 1 {name=l5 sig_type=std_logic lab=READTRIP}
C {lab_pin.sym} 360 360 0 0 {name=l6 sig_type=std_logic lab=READTRIP}
C {lab_pin.sym} 400 390 0 1 {name=l7 sig_type=std_logic lab=RSR}
C {lab_pin.sym} 400 360 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 360 0 0 {name=MPR2 l=0.6u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 330 0 1 {name=l9 sig_type=std_logic lab=VRD}
C {lab_pin.sym} 680 360 0 0 {name=l10 sig_type=std_logic lab=READTRIP}
C {lab_pin.sym} 720 390 0 1 {name=l11 sig_type=std_logic lab=READTRIP}
C {lab_pin.sym} 720 360 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 360 0 0 {name=MNR2 l=0.85u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1040 330 0 1 {name=l13 sig_type=std_logic lab=READTRIP}
C {lab_pin.sym} 1000 360 0 0 {name=l14 sig_type=std_logic lab=READTRIP}
C {lab_pin.sym} 1040 390 0 1 {name=l15 sig_type=std_logic lab=RSR}
C {lab_pin.sym} 1040 360 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1340 360 0 0 {name=MPR3 l=0.6u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1360 330 0 1 {name=l17 sig_type=std_logic lab=VRD}
C {lab_pin.sym} 1320 360 0 0 {name=l18 sig_type=std_logic lab=READTRIP}
C {lab_pin.sym} 1360 390 0 1 {name=l19 sig_type=std_logic lab=READTRIP}
C {lab_pin.sym} 1360 360 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1660 360 0 0 {name=MNR3 l=0.85u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 330 0 1 {name=l21 sig_type=std_logic lab=READTRIP}
C {lab_pin.sym} 1640 360 0 0 {name=l22 sig_type=std_logic lab=READTRIP}
C {lab_pin.sym} 1680 390 0 1 {name=l23 sig_type=std_logic lab=RSR}
C {lab_pin.sym} 1680 360 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {write replica, cell devices powered from VBL} 0 480 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 680 0 0 {name=MPW1 l=0.6u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 650 0 1 {name=l25 sig_type=std_logic lab=VBL}
C {lab_pin.sym} 40 680 0 0 {name=l26 sig_type=std_logic lab=WRITETRIP}
C {lab_pin.sym} 80 710 0 1 {name=l27 sig_type=std_logic lab=WRITETRIP}
C {lab_pin.sym} 80 680 0 1 {name=l28 sig_type=std_logic lab=VDD}
T {8 write replicas, for a low output resistance at ss} 130 670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 680 0 0 {name=MNW1 l=0.85u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 400 650 0 1 {name=l29 sig_type=std_logic lab=WRITETRIP}
C {lab_pin.sym} 360 680 0 0 {name=l30 sig_type=std_logic lab=WRITETRIP}
C {lab_pin.sym} 400 710 0 1 {name=l31 sig_type=std_logic lab=RSW}
C {lab_pin.sym} 400 680 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 680 0 0 {name=MPW2 l=0.6u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 650 0 1 {name=l33 sig_type=std_logic lab=VBL}
C {lab_pin.sym} 680 680 0 0 {name=l34 sig_type=std_logic lab=WRITETRIP}
C {lab_pin.sym} 720 710 0 1 {name=l35 sig_type=std_logic lab=WRITETRIP}
C {lab_pin.sym} 720 680 0 1 {name=l36 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 680 0 0 {name=MNW2 l=0.85u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1040 650 0 1 {name=l37 sig_type=std_logic lab=WRITETRIP}
C {lab_pin.sym} 1000 680 0 0 {name=l38 sig_type=std_logic lab=WRITETRIP}
C {lab_pin.sym} 1040 710 0 1 {name=l39 sig_type=std_logic lab=RSW}
C {lab_pin.sym} 1040 680 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1340 680 0 0 {name=MPW3 l=0.6u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1360 650 0 1 {name=l41 sig_type=std_logic lab=VBL}
C {lab_pin.sym} 1320 680 0 0 {name=l42 sig_type=std_logic lab=WRITETRIP}
C {lab_pin.sym} 1360 710 0 1 {name=l43 sig_type=std_logic lab=WRITETRIP}
C {lab_pin.sym} 1360 680 0 1 {name=l44 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1660 680 0 0 {name=MNW3 l=0.85u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 650 0 1 {name=l45 sig_type=std_logic lab=WRITETRIP}
C {lab_pin.sym} 1640 680 0 0 {name=l46 sig_type=std_logic lab=WRITETRIP}
C {lab_pin.sym} 1680 710 0 1 {name=l47 sig_type=std_logic lab=RSW}
C {lab_pin.sym} 1680 680 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 840 0 0 {name=MPW4 l=0.6u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 810 0 1 {name=l49 sig_type=std_logic lab=VBL}
C {lab_pin.sym} 40 840 0 0 {name=l50 sig_type=std_logic lab=WRITETRIP}
C {lab_pin.sym} 80 870 0 1 {name=l51 sig_type=std_logic lab=WRITETRIP}
C {lab_pin.sym} 80 840 0 1 {name=l52 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 840 0 0 {name=MNW4 l=0.85u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 400 810 0 1 {name=l53 sig_type=std_logic lab=WRITETRIP}
C {lab_pin.sym} 360 840 0 0 {name=l54 sig_type=std_logic lab=WRITETRIP}
C {lab_pin.sym} 400 870 0 1 {name=l55 sig_type=std_logic lab=RSW}
C {lab_pin.sym} 400 840 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 840 0 0 {name=MPW5 l=0.6u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 810 0 1 {name=l57 sig_type=std_logic lab=VBL}
C {lab_pin.sym} 680 840 0 0 {name=l58 sig_type=std_logic lab=WRITETRIP}
C {lab_pin.sym} 720 870 0 1 {name=l59 sig_type=std_logic lab=WRITETRIP}
C {lab_pin.sym} 720 840 0 1 {name=l60 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 840 0 0 {name=MNW5 l=0.85u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1040 810 0 1 {name=l61 sig_type=std_logic lab=WRITETRIP}
C {lab_pin.sym} 1000 840 0 0 {name=l62 sig_type=std_logic lab=WRITETRIP}
C {lab_pin.sym} 1040 870 0 1 {name=l63 sig_type=std_logic lab=RSW}
C {lab_pin.sym} 1040 840 0 1 {name=l64 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1340 840 0 0 {name=MPW6 l=0.6u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1360 810 0 1 {name=l65 sig_type=std_logic lab=VBL}
C {lab_pin.sym} 1320 840 0 0 {name=l66 sig_type=std_logic lab=WRITETRIP}
C {lab_pin.sym} 1360 870 0 1 {name=l67 sig_type=std_logic lab=WRITETRIP}
C {lab_pin.sym} 1360 840 0 1 {name=l68 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1660 840 0 0 {name=MNW6 l=0.85u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 810 0 1 {name=l69 sig_type=std_logic lab=WRITETRIP}
C {lab_pin.sym} 1640 840 0 0 {name=l70 sig_type=std_logic lab=WRITETRIP}
C {lab_pin.sym} 1680 870 0 1 {name=l71 sig_type=std_logic lab=RSW}
C {lab_pin.sym} 1680 840 0 1 {name=l72 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 1000 0 0 {name=MPW7 l=0.6u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 970 0 1 {name=l73 sig_type=std_logic lab=VBL}
C {lab_pin.sym} 40 1000 0 0 {name=l74 sig_type=std_logic lab=WRITETRIP}
C {lab_pin.sym} 80 1030 0 1 {name=l75 sig_type=std_logic lab=WRITETRIP}
C {lab_pin.sym} 80 1000 0 1 {name=l76 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 1000 0 0 {name=MNW7 l=0.85u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 400 970 0 1 {name=l77 sig_type=std_logic lab=WRITETRIP}
C {lab_pin.sym} 360 1000 0 0 {name=l78 sig_type=std_logic lab=WRITETRIP}
C {lab_pin.sym} 400 1030 0 1 {name=l79 sig_type=std_logic lab=RSW}
C {lab_pin.sym} 400 1000 0 1 {name=l80 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1000 0 0 {name=MPW8 l=0.6u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 970 0 1 {name=l81 sig_type=std_logic lab=VBL}
C {lab_pin.sym} 680 1000 0 0 {name=l82 sig_type=std_logic lab=WRITETRIP}
C {lab_pin.sym} 720 1030 0 1 {name=l83 sig_type=std_logic lab=WRITETRIP}
C {lab_pin.sym} 720 1000 0 1 {name=l84 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 1000 0 0 {name=MNW8 l=0.85u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1040 970 0 1 {name=l85 sig_type=std_logic lab=WRITETRIP}
C {lab_pin.sym} 1000 1000 0 0 {name=l86 sig_type=std_logic lab=WRITETRIP}
C {lab_pin.sym} 1040 1030 0 1 {name=l87 sig_type=std_logic lab=RSW}
C {lab_pin.sym} 1040 1000 0 1 {name=l88 sig_type=std_logic lab=VSS}
T {V_WL reference at 38% of the way from the write trip to the read trip, where the cell, which flips on both inverters, has equal read and write stability} 0 1120 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 60 1320 0 0 {name=RMIDR w=0.5e-6 l=620e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 60 1290 0 0 {name=l89 sig_type=std_logic lab=READTRIP}
C {lab_pin.sym} 60 1350 0 0 {name=l90 sig_type=std_logic lab=MID}
T {3 MOhm in all, so the weak write replica is loaded by under 60 nA} 90 1310 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 380 1320 0 0 {name=RMIDW w=0.5e-6 l=380e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 380 1290 0 0 {name=l91 sig_type=std_logic lab=MID}
C {lab_pin.sym} 380 1350 0 0 {name=l92 sig_type=std_logic lab=WRITETRIP}
T {buffer and decoupling} 0 1440 0 0 0.25 0.25 {}
C {ota.sym} 120 1640 0 0 {name=XBUF}
C {lab_pin.sym} 40 1610 0 0 {name=l93 sig_type=std_logic lab=MID}
C {lab_pin.sym} 40 1630 0 0 {name=l94 sig_type=std_logic lab=VWL}
C {lab_pin.sym} 40 1650 0 0 {name=l95 sig_type=std_logic lab=EN}
C {lab_pin.sym} 40 1670 0 0 {name=l96 sig_type=std_logic lab=IBW}
C {lab_pin.sym} 200 1610 0 1 {name=l97 sig_type=std_logic lab=VWL}
C {lab_pin.sym} 200 1630 0 1 {name=l98 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 200 1650 0 1 {name=l99 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 60 1960 0 0 {name=CDEC model=cap_cmim w=130u l=130u m=1 spiceprefix=X}
C {lab_pin.sym} 60 1930 0 0 {name=l100 sig_type=std_logic lab=VWL}
C {lab_pin.sym} 60 1990 0 0 {name=l101 sig_type=std_logic lab=VSS}
T {25 pF holds the droop of a 0.4 pC read under 20 mV} 90 1950 0 0 0.2 0.2 {}
T {replica footers: off in standby, when VRD is held at VDD} -400 2400 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 2460 0 0 {name=MNENR l=0.13u w=40u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 2430 0 1 {name=l701 lab=RSR}
C {lab_pin.sym} -180 2490 0 1 {name=l702 lab=VSS}
C {lab_pin.sym} -220 2460 0 0 {name=l703 lab=EN}
C {lab_pin.sym} -180 2460 0 1 {name=l704 lab=VSS}
T {under 2 mV at the 50 uA of the read replicas} -110 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2460 0 0 {name=MNENW l=0.13u w=40u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2430 0 1 {name=l705 lab=RSW}
C {lab_pin.sym} 20 2490 0 1 {name=l706 lab=VSS}
C {lab_pin.sym} -20 2460 0 0 {name=l707 lab=EN}
C {lab_pin.sym} 20 2460 0 1 {name=l708 lab=VSS}
