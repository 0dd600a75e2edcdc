v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {por.sch  power detector and REFSET driver} 0 -400 0 0 0.4 0.4 {}
C {iopin.sym} 40 -340 0 0 {name=p1 lab=RSET}
C {iopin.sym} 40 -320 0 0 {name=p2 lab=VSSA}
C {iopin.sym} 40 -300 0 0 {name=p3 lab=REFSET}
C {iopin.sym} 40 -280 0 0 {name=p4 lab=RST_N}
C {iopin.sym} 40 -260 0 0 {name=p5 lab=VDD}
C {iopin.sym} 40 -240 0 0 {name=p6 lab=VSS}
T {half-supply divider: two equal PMOS diodes, each body on its own source} 0 -60 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MDT l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 220 30 0 1 {name=l2 lab=DIV}
C {lab_pin.sym} 180 0 0 0 {name=l3 lab=DIV}
C {lab_pin.sym} 220 0 0 1 {name=l4 lab=VDD}
T {long: 0.1 uA at ff, 105 C} 290 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MDB l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l5 lab=DIV}
C {lab_pin.sym} 620 30 0 1 {name=l6 lab=VSS}
C {lab_pin.sym} 580 0 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 620 0 0 1 {name=l8 lab=DIV}
C {sg13g2_pr/cap_cmim.sym} 900 0 0 0 {name=CDT model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 900 -30 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 900 30 0 1 {name=l10 lab=DIV}
T {equal caps hold DIV on a 1 us ramp} 960 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=CDB model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 1 {name=l11 lab=DIV}
C {lab_pin.sym} 1200 30 0 1 {name=l12 lab=VSS}
T {trip where VDD - DIV equals the hv NMOS threshold less the lv one: both move alike over corners} 0 140 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=MLV l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 1 {name=l13 lab=A}
C {lab_pin.sym} 220 230 0 1 {name=l14 lab=S}
C {lab_pin.sym} 180 200 0 0 {name=l15 lab=DIV}
C {lab_pin.sym} 220 200 0 1 {name=l16 lab=VSS}
T {equal L with MHV} 290 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 200 0 0 {name=MHV l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l17 lab=B}
C {lab_pin.sym} 620 230 0 1 {name=l18 lab=S}
C {lab_pin.sym} 580 200 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} 620 200 0 1 {name=l20 lab=VSS}
T {four times MLV: centres the trip near 0.74 V and flattens it over temperature} 690 180 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1200 200 0 0 {name=RT w=0.5e-6 l=4000u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 170 0 1 {name=l21 lab=S}
C {lab_pin.sym} 1200 230 0 1 {name=l22 lab=VSS}
T {tail, 12 MOhm: 0.1 uA after the trip at ff} 1260 180 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1500 200 0 0 {name=RB w=0.5e-6 l=1350u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 170 0 1 {name=l23 lab=S}
C {lab_pin.sym} 1500 230 0 1 {name=l24 lab=SB}
T {boost, 4 MOhm, only while the supply rises} 1560 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 260 0 0 {name=MBS l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 230 0 1 {name=l25 lab=SB}
C {lab_pin.sym} 1720 290 0 1 {name=l26 lab=VSS}
C {lab_pin.sym} 1680 260 0 0 {name=l27 lab=DETX}
C {lab_pin.sym} 1720 260 0 1 {name=l28 lab=VSS}
T {current comparator: X is high below the trip} 0 390 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 450 0 0 {name=MPA l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 420 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 220 480 0 1 {name=l30 lab=A}
C {lab_pin.sym} 180 450 0 0 {name=l31 lab=A}
C {lab_pin.sym} 220 450 0 1 {name=l32 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 450 0 0 {name=MPB l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 420 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 420 480 0 1 {name=l34 lab=B}
C {lab_pin.sym} 380 450 0 0 {name=l35 lab=B}
C {lab_pin.sym} 420 450 0 1 {name=l36 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 450 0 0 {name=MPX l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 420 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 620 480 0 1 {name=l38 lab=X}
C {lab_pin.sym} 580 450 0 0 {name=l39 lab=A}
C {lab_pin.sym} 620 450 0 1 {name=l40 lab=VDD}
T {half copies} 690 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 450 0 0 {name=MPC l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 420 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 820 480 0 1 {name=l42 lab=C}
C {lab_pin.sym} 780 450 0 0 {name=l43 lab=B}
C {lab_pin.sym} 820 450 0 1 {name=l44 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 450 0 0 {name=MNC l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 420 0 1 {name=l45 lab=C}
C {lab_pin.sym} 1020 480 0 1 {name=l46 lab=VSS}
C {lab_pin.sym} 980 450 0 0 {name=l47 lab=C}
C {lab_pin.sym} 1020 450 0 1 {name=l48 lab=VSS}
T {hv: the lv NMOS leaks nA at ff, 105 C} 1090 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 450 0 0 {name=MNX l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 420 0 1 {name=l49 lab=X}
C {lab_pin.sym} 1420 480 0 1 {name=l50 lab=VSS}
C {lab_pin.sym} 1380 450 0 0 {name=l51 lab=C}
C {lab_pin.sym} 1420 450 0 1 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 650 0 0 {name=MNH l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 620 0 1 {name=l53 lab=X}
C {lab_pin.sym} 1020 680 0 1 {name=l54 lab=HN}
C {lab_pin.sym} 980 650 0 0 {name=l55 lab=C}
C {lab_pin.sym} 1020 650 0 1 {name=l56 lab=VSS}
T {hysteresis: half more sink after the trip} 1090 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 650 0 0 {name=MSH l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 620 0 1 {name=l57 lab=HN}
C {lab_pin.sym} 1420 680 0 1 {name=l58 lab=VSS}
C {lab_pin.sym} 1380 650 0 0 {name=l59 lab=DET}
C {lab_pin.sym} 1420 650 0 1 {name=l60 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 200 650 0 0 {name=CX model=cap_cmim w=2u l=2u m=1 spiceprefix=X}
C {lab_pin.sym} 200 620 0 1 {name=l61 lab=VDD}
C {lab_pin.sym} 200 680 0 1 {name=l62 lab=X}
T {X follows the supply before the comparator wakes} 260 630 0 0 0.2 0.2 {}
T {detector output and VSSA hold} 0 840 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 900 0 0 {name=MI1P l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 870 0 1 {name=l63 lab=VDD}
C {lab_pin.sym} 220 930 0 1 {name=l64 lab=DET}
C {lab_pin.sym} 180 900 0 0 {name=l65 lab=X}
C {lab_pin.sym} 220 900 0 1 {name=l66 lab=VDD}
T {weak: DET stays low until X is clearly low} 290 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 900 0 0 {name=MI1N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 870 0 1 {name=l67 lab=DET}
C {lab_pin.sym} 620 930 0 1 {name=l68 lab=VSS}
C {lab_pin.sym} 580 900 0 0 {name=l69 lab=X}
C {lab_pin.sym} 620 900 0 1 {name=l70 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 900 0 0 {name=MI2P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 870 0 1 {name=l71 lab=VDD}
C {lab_pin.sym} 820 930 0 1 {name=l72 lab=DETX}
C {lab_pin.sym} 780 900 0 0 {name=l73 lab=DET}
C {lab_pin.sym} 820 900 0 1 {name=l74 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 900 0 0 {name=MI2N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 870 0 1 {name=l75 lab=DETX}
C {lab_pin.sym} 1020 930 0 1 {name=l76 lab=VSS}
C {lab_pin.sym} 980 900 0 0 {name=l77 lab=DET}
C {lab_pin.sym} 1020 900 0 1 {name=l78 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 900 0 0 {name=MVH l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 870 0 1 {name=l79 lab=VSSA}
C {lab_pin.sym} 1320 930 0 1 {name=l80 lab=VSS}
C {lab_pin.sym} 1280 900 0 0 {name=l81 lab=DETX}
C {lab_pin.sym} 1320 900 0 1 {name=l82 lab=VSS}
T {VSSA at VSS until the trip, so the reference row can be preset} 1390 880 0 0 0.2 0.2 {}
T {REFSET gate: pull-down only when the supply is good and RSET is low} 0 1090 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1150 0 0 {name=MN1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1120 0 1 {name=l83 lab=VDD}
C {lab_pin.sym} 220 1180 0 1 {name=l84 lab=PN1}
C {lab_pin.sym} 180 1150 0 0 {name=l85 lab=DETX}
C {lab_pin.sym} 220 1150 0 1 {name=l86 lab=VDD}
T {NOR of DETX and RSET} 290 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1300 0 0 {name=MN2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1270 0 1 {name=l87 lab=PN1}
C {lab_pin.sym} 220 1330 0 1 {name=l88 lab=PDB}
C {lab_pin.sym} 180 1300 0 0 {name=l89 lab=RSET}
C {lab_pin.sym} 220 1300 0 1 {name=l90 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1150 0 0 {name=MN3N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1120 0 1 {name=l91 lab=PDB}
C {lab_pin.sym} 420 1180 0 1 {name=l92 lab=VSS}
C {lab_pin.sym} 380 1150 0 0 {name=l93 lab=DETX}
C {lab_pin.sym} 420 1150 0 1 {name=l94 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1150 0 0 {name=MN4N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1120 0 1 {name=l95 lab=PDB}
C {lab_pin.sym} 620 1180 0 1 {name=l96 lab=VSS}
C {lab_pin.sym} 580 1150 0 0 {name=l97 lab=RSET}
C {lab_pin.sym} 620 1150 0 1 {name=l98 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1150 0 0 {name=MB1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1120 0 1 {name=l99 lab=VDD}
C {lab_pin.sym} 820 1180 0 1 {name=l100 lab=PD}
C {lab_pin.sym} 780 1150 0 0 {name=l101 lab=PDB}
C {lab_pin.sym} 820 1150 0 1 {name=l102 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1300 0 0 {name=MB2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1270 0 1 {name=l103 lab=PD}
C {lab_pin.sym} 820 1330 0 1 {name=l104 lab=VSS}
C {lab_pin.sym} 780 1300 0 0 {name=l105 lab=PDB}
C {lab_pin.sym} 820 1300 0 1 {name=l106 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1150 0 0 {name=MB3 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1120 0 1 {name=l107 lab=VDD}
C {lab_pin.sym} 1020 1180 0 1 {name=l108 lab=PG}
C {lab_pin.sym} 980 1150 0 0 {name=l109 lab=PD}
C {lab_pin.sym} 1020 1150 0 1 {name=l110 lab=VDD}
T {drives both output gates, about 60 fF} 1090 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1300 0 0 {name=MB4 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1270 0 1 {name=l111 lab=PG}
C {lab_pin.sym} 1020 1330 0 1 {name=l112 lab=VSS}
C {lab_pin.sym} 980 1300 0 0 {name=l113 lab=PD}
C {lab_pin.sym} 1020 1300 0 1 {name=l114 lab=VSS}
T {output: sinks 16 reference currents in a read within 20 mV, and lifts the REFSET line in 0.3 ns} 0 1440 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1500 0 0 {name=MOU l=0.13u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1470 0 1 {name=l115 lab=VDD}
C {lab_pin.sym} 220 1530 0 1 {name=l116 lab=REFSET}
C {lab_pin.sym} 180 1500 0 0 {name=l117 lab=PG}
C {lab_pin.sym} 220 1500 0 1 {name=l118 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1500 0 0 {name=MOD l=0.13u w=32u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1470 0 1 {name=l119 lab=REFSET}
C {lab_pin.sym} 420 1530 0 1 {name=l120 lab=VSSA}
C {lab_pin.sym} 380 1500 0 0 {name=l121 lab=PG}
C {lab_pin.sym} 420 1500 0 1 {name=l122 lab=VSS}
T {logic reset: RST_N is set some 20 to 200 ns after PG turns on, and cleared at once by DETX} 0 1690 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1750 0 0 {name=MD1P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1720 0 1 {name=l123 lab=VDD}
C {lab_pin.sym} 220 1780 0 1 {name=l124 lab=PGB}
C {lab_pin.sym} 180 1750 0 0 {name=l125 lab=PG}
C {lab_pin.sym} 220 1750 0 1 {name=l126 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1900 0 0 {name=MD1N l=40u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1870 0 1 {name=l127 lab=PGB}
C {lab_pin.sym} 220 1930 0 1 {name=l128 lab=VSS}
C {lab_pin.sym} 180 1900 0 0 {name=l129 lab=PG}
C {lab_pin.sym} 220 1900 0 1 {name=l130 lab=VSS}
T {slow fall, so REFSET is down before RST_N rises} 290 1880 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 1900 0 0 {name=CD model=cap_cmim w=2u l=2u m=1 spiceprefix=X}
C {lab_pin.sym} 600 1870 0 1 {name=l131 lab=PGB}
C {lab_pin.sym} 600 1930 0 1 {name=l132 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1750 0 0 {name=MD2P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1720 0 1 {name=l133 lab=VDD}
C {lab_pin.sym} 820 1780 0 1 {name=l134 lab=PGD}
C {lab_pin.sym} 780 1750 0 0 {name=l135 lab=PGB}
C {lab_pin.sym} 820 1750 0 1 {name=l136 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1900 0 0 {name=MD2N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1870 0 1 {name=l137 lab=PGD}
C {lab_pin.sym} 820 1930 0 1 {name=l138 lab=VSS}
C {lab_pin.sym} 780 1900 0 0 {name=l139 lab=PGB}
C {lab_pin.sym} 820 1900 0 1 {name=l140 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1750 0 0 {name=MR1P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1720 0 1 {name=l141 lab=VDD}
C {lab_pin.sym} 1020 1780 0 1 {name=l142 lab=RN1}
C {lab_pin.sym} 980 1750 0 0 {name=l143 lab=DETX}
C {lab_pin.sym} 1020 1750 0 1 {name=l144 lab=VDD}
T {RST_N = NOR(DETX, QB): drives about 25 flop reset pins} 1090 1730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1900 0 0 {name=MR2P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1870 0 1 {name=l145 lab=RN1}
C {lab_pin.sym} 1020 1930 0 1 {name=l146 lab=RST_N}
C {lab_pin.sym} 980 1900 0 0 {name=l147 lab=QB}
C {lab_pin.sym} 1020 1900 0 1 {name=l148 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1900 0 0 {name=MR3N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1870 0 1 {name=l149 lab=RST_N}
C {lab_pin.sym} 1220 1930 0 1 {name=l150 lab=VSS}
C {lab_pin.sym} 1180 1900 0 0 {name=l151 lab=DETX}
C {lab_pin.sym} 1220 1900 0 1 {name=l152 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1900 0 0 {name=MR4N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1870 0 1 {name=l153 lab=RST_N}
C {lab_pin.sym} 1420 1930 0 1 {name=l154 lab=VSS}
C {lab_pin.sym} 1380 1900 0 0 {name=l155 lab=QB}
C {lab_pin.sym} 1420 1900 0 1 {name=l156 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1750 0 0 {name=MQ1P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1720 0 1 {name=l157 lab=VDD}
C {lab_pin.sym} 1620 1780 0 1 {name=l158 lab=QN1}
C {lab_pin.sym} 1580 1750 0 0 {name=l159 lab=PGD}
C {lab_pin.sym} 1620 1750 0 1 {name=l160 lab=VDD}
T {QB = NOR(PGD, RST_N)} 1690 1730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1900 0 0 {name=MQ2P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1870 0 1 {name=l161 lab=QN1}
C {lab_pin.sym} 1620 1930 0 1 {name=l162 lab=QB}
C {lab_pin.sym} 1580 1900 0 0 {name=l163 lab=RST_N}
C {lab_pin.sym} 1620 1900 0 1 {name=l164 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1900 0 0 {name=MQ3N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1870 0 1 {name=l165 lab=QB}
C {lab_pin.sym} 1820 1930 0 1 {name=l166 lab=VSS}
C {lab_pin.sym} 1780 1900 0 0 {name=l167 lab=PGD}
C {lab_pin.sym} 1820 1900 0 1 {name=l168 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1900 0 0 {name=MQ4N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1870 0 1 {name=l169 lab=QB}
C {lab_pin.sym} 2020 1930 0 1 {name=l170 lab=VSS}
C {lab_pin.sym} 1980 1900 0 0 {name=l171 lab=RST_N}
C {lab_pin.sym} 2020 1900 0 1 {name=l172 lab=VSS}
