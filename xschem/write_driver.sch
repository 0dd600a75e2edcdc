v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {write_driver.sch  lowers one bitline to V_BL, holds the other} 0 -400 0 0 0.4 0.4 {}
C {iopin.sym} 40 -340 0 0 {name=p1 lab=WD}
C {iopin.sym} 40 -320 0 0 {name=p2 lab=WR_EN}
C {iopin.sym} 40 -300 0 0 {name=p3 lab=BL}
C {iopin.sym} 40 -280 0 0 {name=p4 lab=BLB}
C {iopin.sym} 40 -260 0 0 {name=p5 lab=VBL}
C {iopin.sym} 40 -240 0 0 {name=p6 lab=VDD}
C {iopin.sym} 40 -220 0 0 {name=p7 lab=VSS}
T {data decode} 0 -60 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MD1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 220 30 0 1 {name=l2 lab=S1N}
C {lab_pin.sym} 180 0 0 0 {name=l3 lab=WD}
C {lab_pin.sym} 220 0 0 1 {name=l4 lab=VDD}
T {NAND of WD and WR_EN: lower BL} 290 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MD2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 420 30 0 1 {name=l6 lab=S1N}
C {lab_pin.sym} 380 0 0 0 {name=l7 lab=WR_EN}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 150 0 0 {name=MD3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 120 0 1 {name=l9 lab=S1N}
C {lab_pin.sym} 220 180 0 1 {name=l10 lab=D1}
C {lab_pin.sym} 180 150 0 0 {name=l11 lab=WD}
C {lab_pin.sym} 220 150 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 300 0 0 {name=MD4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 270 0 1 {name=l13 lab=D1}
C {lab_pin.sym} 220 330 0 1 {name=l14 lab=VSS}
C {lab_pin.sym} 180 300 0 0 {name=l15 lab=WR_EN}
C {lab_pin.sym} 220 300 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MD5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 620 30 0 1 {name=l18 lab=S1}
C {lab_pin.sym} 580 0 0 0 {name=l19 lab=S1N}
C {lab_pin.sym} 620 0 0 1 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 150 0 0 {name=MD6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 120 0 1 {name=l21 lab=S1}
C {lab_pin.sym} 620 180 0 1 {name=l22 lab=VSS}
C {lab_pin.sym} 580 150 0 0 {name=l23 lab=S1N}
C {lab_pin.sym} 620 150 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MD7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 820 30 0 1 {name=l26 lab=WDN}
C {lab_pin.sym} 780 0 0 0 {name=l27 lab=WD}
C {lab_pin.sym} 820 0 0 1 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 150 0 0 {name=MD8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 120 0 1 {name=l29 lab=WDN}
C {lab_pin.sym} 820 180 0 1 {name=l30 lab=VSS}
C {lab_pin.sym} 780 150 0 0 {name=l31 lab=WD}
C {lab_pin.sym} 820 150 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=MD9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 1020 30 0 1 {name=l34 lab=S0N}
C {lab_pin.sym} 980 0 0 0 {name=l35 lab=WDN}
C {lab_pin.sym} 1020 0 0 1 {name=l36 lab=VDD}
T {NAND of WD inverted and WR_EN: lower BLB} 1090 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MD10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 1220 30 0 1 {name=l38 lab=S0N}
C {lab_pin.sym} 1180 0 0 0 {name=l39 lab=WR_EN}
C {lab_pin.sym} 1220 0 0 1 {name=l40 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 150 0 0 {name=MD11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 120 0 1 {name=l41 lab=S0N}
C {lab_pin.sym} 1020 180 0 1 {name=l42 lab=D0}
C {lab_pin.sym} 980 150 0 0 {name=l43 lab=WDN}
C {lab_pin.sym} 1020 150 0 1 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 300 0 0 {name=MD12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 270 0 1 {name=l45 lab=D0}
C {lab_pin.sym} 1020 330 0 1 {name=l46 lab=VSS}
C {lab_pin.sym} 980 300 0 0 {name=l47 lab=WR_EN}
C {lab_pin.sym} 1020 300 0 1 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=MD13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} 1420 30 0 1 {name=l50 lab=S0}
C {lab_pin.sym} 1380 0 0 0 {name=l51 lab=S0N}
C {lab_pin.sym} 1420 0 0 1 {name=l52 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 150 0 0 {name=MD14 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 120 0 1 {name=l53 lab=S0}
C {lab_pin.sym} 1420 180 0 1 {name=l54 lab=VSS}
C {lab_pin.sym} 1380 150 0 0 {name=l55 lab=S0N}
C {lab_pin.sym} 1420 150 0 1 {name=l56 lab=VSS}
T {follower gate: one PMOS threshold below V_BL, biased only in writes} 0 390 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 450 0 0 {name=MRP l=0.13u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 420 0 1 {name=l57 lab=VBL}
C {lab_pin.sym} 220 480 0 1 {name=l58 lab=VG}
C {lab_pin.sym} 180 450 0 0 {name=l59 lab=VG}
C {lab_pin.sym} 220 450 0 1 {name=l60 lab=VDD}
T {as wide as M13, so M13 carries about 2.5 uA once BL is at V_BL: 16 columns at 20 uA pulled the rail down by 6 mV/ns in every write} 290 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 450 0 0 {name=MRN l=4u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 420 0 1 {name=l61 lab=VG}
C {lab_pin.sym} 420 480 0 1 {name=l62 lab=VSS}
C {lab_pin.sym} 380 450 0 0 {name=l63 lab=WR_EN}
C {lab_pin.sym} 420 450 0 1 {name=l64 lab=VSS}
T {about 2.5 uA, from the rail} 490 430 0 0 0.2 0.2 {}
T {lowering paths stop near V_BL by themselves, then the weak rail switches trim them} 0 540 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 600 0 0 {name=M13 l=0.13u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 570 0 1 {name=l65 lab=BL}
C {lab_pin.sym} 220 630 0 1 {name=l66 lab=N13}
C {lab_pin.sym} 180 600 0 0 {name=l67 lab=VG}
C {lab_pin.sym} 220 600 0 1 {name=l68 lab=VDD}
T {16 um: the bitline of a column of ones carries the high node of every cell} 290 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 750 0 0 {name=M15 l=0.13u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 720 0 1 {name=l69 lab=N13}
C {lab_pin.sym} 220 780 0 1 {name=l70 lab=VSS}
C {lab_pin.sym} 180 750 0 0 {name=l71 lab=S1}
C {lab_pin.sym} 220 750 0 1 {name=l72 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 600 0 0 {name=M11 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 1 {name=l73 lab=VBL}
C {lab_pin.sym} 420 630 0 1 {name=l74 lab=BL}
C {lab_pin.sym} 380 600 0 0 {name=l75 lab=S1N}
C {lab_pin.sym} 420 600 0 1 {name=l76 lab=VDD}
T {holds BL at V_BL against M13; at 8 um half of each lowering passed into the rail} 490 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 600 0 0 {name=M14 l=0.13u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 1 {name=l77 lab=BLB}
C {lab_pin.sym} 620 630 0 1 {name=l78 lab=N14}
C {lab_pin.sym} 580 600 0 0 {name=l79 lab=VG}
C {lab_pin.sym} 620 600 0 1 {name=l80 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 750 0 0 {name=M16 l=0.13u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 720 0 1 {name=l81 lab=N14}
C {lab_pin.sym} 620 780 0 1 {name=l82 lab=VSS}
C {lab_pin.sym} 580 750 0 0 {name=l83 lab=S0}
C {lab_pin.sym} 620 750 0 1 {name=l84 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 600 0 0 {name=M12 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 570 0 1 {name=l85 lab=VBL}
C {lab_pin.sym} 820 630 0 1 {name=l86 lab=BLB}
C {lab_pin.sym} 780 600 0 0 {name=l87 lab=S0N}
C {lab_pin.sym} 820 600 0 1 {name=l88 lab=VDD}
T {other bitline held at VDD for the whole write} 0 840 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 900 0 0 {name=MH1 l=0.13u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 870 0 1 {name=l89 lab=VDD}
C {lab_pin.sym} 220 930 0 1 {name=l90 lab=BL}
C {lab_pin.sym} 180 900 0 0 {name=l91 lab=S0N}
C {lab_pin.sym} 220 900 0 1 {name=l92 lab=VDD}
T {60 uA of cell current drops under 20 mV} 290 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 900 0 0 {name=MH2 l=0.13u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 870 0 1 {name=l93 lab=VDD}
C {lab_pin.sym} 420 930 0 1 {name=l94 lab=BLB}
C {lab_pin.sym} 380 900 0 0 {name=l95 lab=S1N}
C {lab_pin.sym} 420 900 0 1 {name=l96 lab=VDD}
T {write enable inverted for the follower gate kick} 0 1000 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1060 0 0 {name=MWIP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1030 0 1 {name=l97 lab=VDD}
C {lab_pin.sym} 220 1090 0 1 {name=l98 lab=WRB}
C {lab_pin.sym} 180 1060 0 0 {name=l99 lab=WR_EN}
C {lab_pin.sym} 220 1060 0 1 {name=l100 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1060 0 0 {name=MWIN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1030 0 1 {name=l101 lab=WRB}
C {lab_pin.sym} 420 1090 0 1 {name=l102 lab=VSS}
C {lab_pin.sym} 380 1060 0 0 {name=l103 lab=WR_EN}
C {lab_pin.sym} 420 1060 0 1 {name=l104 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1000 1060 0 0 {name=CKG model=cap_cmim w=3u l=3u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 1030 0 0 {name=l129 lab=WRB}
C {lab_pin.sym} 1000 1090 0 0 {name=l130 lab=VG}
T {write-edge kick: VG starts near its level instead of waiting on the weak MRN} 1070 1050 0 0 0.2 0.2 {}
