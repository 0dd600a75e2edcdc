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
T {enable} 0 160 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 360 0 0 {name=MEP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 330 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 40 360 0 0 {name=l2 sig_type=std_logic lab=EN}
C {lab_pin.sym} 80 390 0 1 {name=l3 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 80 360 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 360 0 0 {name=MEN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 400 330 0 1 {name=l5 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 360 360 0 0 {name=l6 sig_type=std_logic lab=EN}
C {lab_pin.sym} 400 390 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 400 360 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {read replica, cell devices powered from VRD} 0 520 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 720 0 0 {name=MPR1 l=0.3u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 690 0 1 {name=l9 sig_type=std_logic lab=VRD}
C {lab_pin.sym} 40 720 0 0 {name=l10 sig_type=std_logic lab=READTRIP}
C {lab_pin.sym} 80 750 0 1 {name=l11 sig_type=std_logic lab=READTRIP}
C {lab_pin.sym} 80 720 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {one PMOS over two NMOS: the trip falls by a PTAT step that follows the cell flip at 105 C} 130 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 720 0 0 {name=MNR1 l=0.85u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 400 690 0 1 {name=l13 sig_type=std_logic lab=READTRIP}
C {lab_pin.sym} 360 720 0 0 {name=l14 sig_type=std_logic lab=READTRIP}
C {lab_pin.sym} 400 750 0 1 {name=l15 sig_type=std_logic lab=RSR}
C {lab_pin.sym} 400 720 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 720 0 0 {name=MNR2 l=0.85u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1040 690 0 1 {name=l21 sig_type=std_logic lab=READTRIP}
C {lab_pin.sym} 1000 720 0 0 {name=l22 sig_type=std_logic lab=READTRIP}
C {lab_pin.sym} 1040 750 0 1 {name=l23 sig_type=std_logic lab=RSR}
C {lab_pin.sym} 1040 720 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {write replica, cell devices powered from VBL} 0 880 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 1080 0 0 {name=MPW1 l=0.3u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 1050 0 1 {name=l33 sig_type=std_logic lab=VBL}
C {lab_pin.sym} 40 1080 0 0 {name=l34 sig_type=std_logic lab=WRITETRIP}
C {lab_pin.sym} 80 1110 0 1 {name=l35 sig_type=std_logic lab=WRITETRIP}
C {lab_pin.sym} 80 1080 0 1 {name=l36 sig_type=std_logic lab=VDD}
T {2 write replicas of 4 uA at tt and 11 uA at ff, 105 C. Eight pulled V_BL 66 mV low there} 130 1070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 1080 0 0 {name=MNW1 l=0.85u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 400 1050 0 1 {name=l37 sig_type=std_logic lab=WRITETRIP}
C {lab_pin.sym} 360 1080 0 0 {name=l38 sig_type=std_logic lab=WRITETRIP}
C {lab_pin.sym} 400 1110 0 1 {name=l39 sig_type=std_logic lab=RSW}
C {lab_pin.sym} 400 1080 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1080 0 0 {name=MPW2 l=0.3u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 1050 0 1 {name=l41 sig_type=std_logic lab=VBL}
C {lab_pin.sym} 680 1080 0 0 {name=l42 sig_type=std_logic lab=WRITETRIP}
C {lab_pin.sym} 720 1110 0 1 {name=l43 sig_type=std_logic lab=WRITETRIP}
C {lab_pin.sym} 720 1080 0 1 {name=l44 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 1080 0 0 {name=MNW2 l=0.85u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1040 1050 0 1 {name=l45 sig_type=std_logic lab=WRITETRIP}
C {lab_pin.sym} 1000 1080 0 0 {name=l46 sig_type=std_logic lab=WRITETRIP}
C {lab_pin.sym} 1040 1110 0 1 {name=l47 sig_type=std_logic lab=RSW}
C {lab_pin.sym} 1040 1080 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {V_WL reference at 71% of the way from the write trip to the stepped read trip. Read stability is lowest at ss, -40 C, where the read current needs V_WL high} 0 1560 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 60 1760 0 0 {name=RMIDR w=0.5e-6 l=286e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 60 1730 0 0 {name=l97 sig_type=std_logic lab=READTRIP}
C {lab_pin.sym} 60 1790 0 0 {name=l98 sig_type=std_logic lab=MID}
T {3 MOhm in all, so the weak write replica is loaded by under 60 nA} 130 1750 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 380 1760 0 0 {name=RMIDW w=0.5e-6 l=714e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 380 1730 0 0 {name=l99 sig_type=std_logic lab=MID}
C {lab_pin.sym} 380 1790 0 0 {name=l100 sig_type=std_logic lab=WRITETRIP}
C {sg13g2_pr/cap_cmim.sym} 700 1760 0 0 {name=CMIDR model=cap_cmim w=27.43u l=27.43u m=1 spiceprefix=X}
C {lab_pin.sym} 700 1730 0 0 {name=l101 sig_type=std_logic lab=READTRIP}
C {lab_pin.sym} 700 1790 0 0 {name=l102 sig_type=std_logic lab=MID}
T {capacitors in the exact inverse ratio of the resistors} 770 1750 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1020 1760 0 0 {name=CMIDW model=cap_cmim w=17.36u l=17.36u m=1 spiceprefix=X}
C {lab_pin.sym} 1020 1730 0 0 {name=l103 sig_type=std_logic lab=MID}
C {lab_pin.sym} 1020 1790 0 0 {name=l104 sig_type=std_logic lab=WRITETRIP}
T {MID lands on its level when the replicas start} 1090 1750 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1340 1760 0 0 {name=CKM model=cap_cmim w=7u l=7u m=1 spiceprefix=X}
C {lab_pin.sym} 1340 1730 0 0 {name=l105 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1340 1790 0 0 {name=l106 sig_type=std_logic lab=MID}
T {returns the charge that the divider parasitics hold from standby} 1410 1750 0 0 0.2 0.2 {}
T {buffer and decoupling} 0 1920 0 0 0.25 0.25 {}
C {ota.sym} 120 2120 0 0 {name=XBUF}
C {lab_pin.sym} 40 2090 0 0 {name=l107 sig_type=std_logic lab=MID}
C {lab_pin.sym} 40 2110 0 0 {name=l108 sig_type=std_logic lab=VWL}
C {lab_pin.sym} 40 2130 0 0 {name=l109 sig_type=std_logic lab=EN}
C {lab_pin.sym} 40 2150 0 0 {name=l110 sig_type=std_logic lab=IBW}
C {lab_pin.sym} 200 2090 0 1 {name=l111 sig_type=std_logic lab=VWL}
C {lab_pin.sym} 200 2110 0 1 {name=l112 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 200 2130 0 1 {name=l113 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 380 2120 0 0 {name=CDEC model=cap_cmim w=136u l=136u m=1 spiceprefix=X}
C {lab_pin.sym} 380 2090 0 0 {name=l114 sig_type=std_logic lab=VWL}
C {lab_pin.sym} 380 2150 0 0 {name=l115 sig_type=std_logic lab=VSS}
T {28 pF, 43 pF with CWAKE: a read steps the rail by under 10 mV and the loop keeps 65 degrees at ff} 450 2110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 700 2120 0 0 {name=CWAKE model=cap_cmim w=99u l=99u m=1 spiceprefix=X}
C {lab_pin.sym} 700 2090 0 0 {name=l116 sig_type=std_logic lab=SHARE}
C {lab_pin.sym} 700 2150 0 0 {name=l117 sig_type=std_logic lab=VSS}
T {14.8 pF held at VDD in standby; the rail lands near 0.35 VDD, the middle of its levels (0.31 VDD at fs to 0.38 VDD at sf)} 770 2110 0 0 0.2 0.2 {}
T {wake by charge sharing: CWAKE, held at VDD in standby, is joined to the discharged rail at EN and lands it within a few tens of mV of its level} 0 2280 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 2480 0 0 {name=MPRE l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 2450 0 1 {name=l118 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 40 2480 0 0 {name=l119 sig_type=std_logic lab=EN}
C {lab_pin.sym} 80 2510 0 1 {name=l120 sig_type=std_logic lab=SHARE}
C {lab_pin.sym} 80 2480 0 1 {name=l121 sig_type=std_logic lab=VDD}
T {recharges CWAKE within a standby cycle} 130 2470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 2480 0 0 {name=MSHA l=0.13u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 400 2450 0 1 {name=l122 sig_type=std_logic lab=SHARE}
C {lab_pin.sym} 360 2480 0 0 {name=l123 sig_type=std_logic lab=EN}
C {lab_pin.sym} 400 2510 0 1 {name=l124 sig_type=std_logic lab=SHM}
C {lab_pin.sym} 400 2480 0 1 {name=l125 sig_type=std_logic lab=VSS}
T {stacked pair of minimum length, about 50 Ohm; in standby the middle node rises and cuts the leakage tenfold} 450 2470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 2560 0 0 {name=MSHB l=0.13u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 400 2530 0 1 {name=l138 sig_type=std_logic lab=SHM}
C {lab_pin.sym} 360 2560 0 0 {name=l139 sig_type=std_logic lab=EN}
C {lab_pin.sym} 400 2590 0 1 {name=l140 sig_type=std_logic lab=VWL}
C {lab_pin.sym} 400 2560 0 1 {name=l141 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 2480 0 0 {name=MPD l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 2450 0 1 {name=l126 sig_type=std_logic lab=VWL}
C {lab_pin.sym} 680 2480 0 0 {name=l127 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 720 2510 0 1 {name=l128 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 2480 0 1 {name=l129 sig_type=std_logic lab=VSS}
T {rail held at VSS in standby} 770 2470 0 0 0.2 0.2 {}
T {replica footers: off in standby, when VRD is held at VDD} 0 2640 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 2840 0 0 {name=MNENR l=0.13u w=40u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 2810 0 1 {name=l130 sig_type=std_logic lab=RSR}
C {lab_pin.sym} 40 2840 0 0 {name=l131 sig_type=std_logic lab=EN}
C {lab_pin.sym} 80 2870 0 1 {name=l132 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 80 2840 0 1 {name=l133 sig_type=std_logic lab=VSS}
T {under 2 mV at the 50 uA of the read replicas; minimum length, because halo devices leak least there} 130 2830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 2840 0 0 {name=MNENW l=0.13u w=40u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 400 2810 0 1 {name=l134 sig_type=std_logic lab=RSW}
C {lab_pin.sym} 360 2840 0 0 {name=l135 sig_type=std_logic lab=EN}
C {lab_pin.sym} 400 2870 0 1 {name=l136 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 400 2840 0 1 {name=l137 sig_type=std_logic lab=VSS}
