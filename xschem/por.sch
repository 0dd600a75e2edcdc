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
T {supply divider: 4.5 MOhm of rhigh keeps the detector near 0.3 uA} 0 -60 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 200 0 0 0 {name=RD1 w=0.5e-6 l=686e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 200 30 0 1 {name=l2 lab=DIV}
T {2.0 MOhm} 260 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 400 0 0 0 {name=RD2 w=0.5e-6 l=836e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -30 0 1 {name=l3 lab=DIV}
C {lab_pin.sym} 400 30 0 1 {name=l4 lab=VSS}
T {2.5 MOhm: DIV is 0.55 VDD} 460 -20 0 0 0.2 0.2 {}
T {threshold: an NMOS against a 50 nA load, so the supply is good near 0.8 V} 0 90 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 150 0 0 {name=MPL l=20u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 120 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 220 180 0 1 {name=l6 lab=DETB}
C {lab_pin.sym} 180 150 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 220 150 0 1 {name=l8 lab=VDD}
T {long: about 50 nA} 290 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 150 0 0 {name=MND l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 120 0 1 {name=l9 lab=DETB}
C {lab_pin.sym} 420 180 0 1 {name=l10 lab=VSS}
C {lab_pin.sym} 380 150 0 0 {name=l11 lab=DIV}
C {lab_pin.sym} 420 150 0 1 {name=l12 lab=VSS}
T {short channel, whose threshold moves least over corners} 490 130 0 0 0.2 0.2 {}
T {Schmitt trigger, so a slow ramp gives one clean edge} 0 240 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 300 0 0 {name=MS1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 270 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 220 330 0 1 {name=l14 lab=S1}
C {lab_pin.sym} 180 300 0 0 {name=l15 lab=DETB}
C {lab_pin.sym} 220 300 0 1 {name=l16 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 450 0 0 {name=MS2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 420 0 1 {name=l17 lab=S1}
C {lab_pin.sym} 220 480 0 1 {name=l18 lab=DET}
C {lab_pin.sym} 180 450 0 0 {name=l19 lab=DETB}
C {lab_pin.sym} 220 450 0 1 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 300 0 0 {name=MS3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 1 {name=l21 lab=VSS}
C {lab_pin.sym} 420 330 0 1 {name=l22 lab=S1}
C {lab_pin.sym} 380 300 0 0 {name=l23 lab=DET}
C {lab_pin.sym} 420 300 0 1 {name=l24 lab=VDD}
T {hysteresis} 490 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=MS4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 270 0 1 {name=l25 lab=DET}
C {lab_pin.sym} 620 330 0 1 {name=l26 lab=S2}
C {lab_pin.sym} 580 300 0 0 {name=l27 lab=DETB}
C {lab_pin.sym} 620 300 0 1 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 450 0 0 {name=MS5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 420 0 1 {name=l29 lab=S2}
C {lab_pin.sym} 620 480 0 1 {name=l30 lab=VSS}
C {lab_pin.sym} 580 450 0 0 {name=l31 lab=DETB}
C {lab_pin.sym} 620 450 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 300 0 0 {name=MS6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 270 0 1 {name=l33 lab=S2}
C {lab_pin.sym} 820 330 0 1 {name=l34 lab=VDD}
C {lab_pin.sym} 780 300 0 0 {name=l35 lab=DET}
C {lab_pin.sym} 820 300 0 1 {name=l36 lab=VSS}
T {hysteresis} 890 280 0 0 0.2 0.2 {}
T {DET is high once the supply is good: the reset and the REFSET preset end with it} 0 540 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 600 0 0 {name=MR1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 570 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 220 630 0 1 {name=l38 lab=RST_N}
C {lab_pin.sym} 180 600 0 0 {name=l39 lab=DETX}
C {lab_pin.sym} 220 600 0 1 {name=l40 lab=VDD}
T {releases the logic reset} 290 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=MR2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 1 {name=l41 lab=RST_N}
C {lab_pin.sym} 420 630 0 1 {name=l42 lab=VSS}
C {lab_pin.sym} 380 600 0 0 {name=l43 lab=DETX}
C {lab_pin.sym} 420 600 0 1 {name=l44 lab=VSS}
T {REFSET pull-down only when the supply is good and neither preset nor reference stop is asked} 0 690 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 750 0 0 {name=MN1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 720 0 1 {name=l45 lab=VDD}
C {lab_pin.sym} 220 780 0 1 {name=l46 lab=PN1}
C {lab_pin.sym} 180 750 0 0 {name=l47 lab=DETX}
C {lab_pin.sym} 220 750 0 1 {name=l48 lab=VDD}
T {NOR of DETX and RSET} 290 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 900 0 0 {name=MN2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 870 0 1 {name=l49 lab=PN1}
C {lab_pin.sym} 220 930 0 1 {name=l50 lab=PDB}
C {lab_pin.sym} 180 900 0 0 {name=l51 lab=RSET}
C {lab_pin.sym} 220 900 0 1 {name=l52 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 750 0 0 {name=MN3N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 720 0 1 {name=l53 lab=PDB}
C {lab_pin.sym} 420 780 0 1 {name=l54 lab=VSS}
C {lab_pin.sym} 380 750 0 0 {name=l55 lab=DETX}
C {lab_pin.sym} 420 750 0 1 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 750 0 0 {name=MN4N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 720 0 1 {name=l57 lab=PDB}
C {lab_pin.sym} 620 780 0 1 {name=l58 lab=VSS}
C {lab_pin.sym} 580 750 0 0 {name=l59 lab=RSET}
C {lab_pin.sym} 620 750 0 1 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 750 0 0 {name=MB1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 720 0 1 {name=l61 lab=VDD}
C {lab_pin.sym} 820 780 0 1 {name=l62 lab=PD}
C {lab_pin.sym} 780 750 0 0 {name=l63 lab=PDB}
C {lab_pin.sym} 820 750 0 1 {name=l64 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 900 0 0 {name=MB2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 870 0 1 {name=l65 lab=PD}
C {lab_pin.sym} 820 930 0 1 {name=l66 lab=VSS}
C {lab_pin.sym} 780 900 0 0 {name=l67 lab=PDB}
C {lab_pin.sym} 820 900 0 1 {name=l68 lab=VSS}
T {output: sinks 16 reference currents in a read within 20 mV, and lifts the REFSET line in 0.3 ns} 0 990 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1050 0 0 {name=MOU l=0.13u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1020 0 1 {name=l69 lab=VDD}
C {lab_pin.sym} 220 1080 0 1 {name=l70 lab=REFSET}
C {lab_pin.sym} 180 1050 0 0 {name=l71 lab=PG}
C {lab_pin.sym} 220 1050 0 1 {name=l72 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1050 0 0 {name=MOD l=0.13u w=32u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1020 0 1 {name=l73 lab=REFSET}
C {lab_pin.sym} 420 1080 0 1 {name=l74 lab=VSSA}
C {lab_pin.sym} 380 1050 0 0 {name=l75 lab=PG}
C {lab_pin.sym} 420 1050 0 1 {name=l76 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 600 0 0 {name=MX1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 570 0 1 {name=l201 lab=VDD}
C {lab_pin.sym} 1020 630 0 1 {name=l202 lab=DETX}
C {lab_pin.sym} 980 600 0 0 {name=l203 lab=DET}
C {lab_pin.sym} 1020 600 0 1 {name=l204 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=MX2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 1 {name=l205 lab=DETX}
C {lab_pin.sym} 1220 630 0 1 {name=l206 lab=VSS}
C {lab_pin.sym} 1180 600 0 0 {name=l207 lab=DET}
C {lab_pin.sym} 1220 600 0 1 {name=l208 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 750 0 0 {name=MB3 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 720 0 1 {name=l301 lab=VDD}
C {lab_pin.sym} 1020 780 0 1 {name=l302 lab=PG}
C {lab_pin.sym} 980 750 0 0 {name=l303 lab=PD}
C {lab_pin.sym} 1020 750 0 1 {name=l304 lab=VDD}
T {drives both output gates, about 60 fF} 1090 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 900 0 0 {name=MB4 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 870 0 1 {name=l305 lab=PG}
C {lab_pin.sym} 1020 930 0 1 {name=l306 lab=VSS}
C {lab_pin.sym} 980 900 0 0 {name=l307 lab=PD}
C {lab_pin.sym} 1020 900 0 1 {name=l308 lab=VSS}
