v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vsa.sch  voltage sense latch and output latch} 0 -400 0 0 0.4 0.4 {}
C {iopin.sym} 40 -340 0 0 {name=p1 lab=CSO}
C {iopin.sym} 40 -320 0 0 {name=p2 lab=CSOB}
C {iopin.sym} 40 -300 0 0 {name=p3 lab=SAE}
C {iopin.sym} 40 -280 0 0 {name=p4 lab=Q}
C {iopin.sym} 40 -260 0 0 {name=p5 lab=VDD}
C {iopin.sym} 40 -240 0 0 {name=p6 lab=VSS}
T {StrongARM latch: NMOS inputs, which sit at the CSA mirror gate level} 0 -60 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MT l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l1 lab=TAIL}
C {lab_pin.sym} 220 30 0 1 {name=l2 lab=VSS}
C {lab_pin.sym} 180 0 0 0 {name=l3 lab=SAE}
C {lab_pin.sym} 220 0 0 1 {name=l4 lab=VSS}
T {tail switch} 290 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MI1 l=0.2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=X1}
C {lab_pin.sym} 420 30 0 1 {name=l6 lab=TAIL}
C {lab_pin.sym} 380 0 0 0 {name=l7 lab=CSO}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=VSS}
T {inputs are gates only, so CSO is never loaded once fired} 490 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MI2 l=0.2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l9 lab=X2}
C {lab_pin.sym} 620 30 0 1 {name=l10 lab=TAIL}
C {lab_pin.sym} 580 0 0 0 {name=l11 lab=CSOB}
C {lab_pin.sym} 620 0 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 150 0 0 {name=ML3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 120 0 1 {name=l13 lab=O}
C {lab_pin.sym} 420 180 0 1 {name=l14 lab=X1}
C {lab_pin.sym} 380 150 0 0 {name=l15 lab=OB}
C {lab_pin.sym} 420 150 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 150 0 0 {name=ML4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 120 0 1 {name=l17 lab=OB}
C {lab_pin.sym} 620 180 0 1 {name=l18 lab=X2}
C {lab_pin.sym} 580 150 0 0 {name=l19 lab=O}
C {lab_pin.sym} 620 150 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 300 0 0 {name=ML1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 420 330 0 1 {name=l22 lab=O}
C {lab_pin.sym} 380 300 0 0 {name=l23 lab=OB}
C {lab_pin.sym} 420 300 0 1 {name=l24 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 300 0 0 {name=ML2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 270 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 620 330 0 1 {name=l26 lab=OB}
C {lab_pin.sym} 580 300 0 0 {name=l27 lab=O}
C {lab_pin.sym} 620 300 0 1 {name=l28 lab=VDD}
T {precharge high while SAE is low} 0 390 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 450 0 0 {name=MR1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 420 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 220 480 0 1 {name=l30 lab=O}
C {lab_pin.sym} 180 450 0 0 {name=l31 lab=SAE}
C {lab_pin.sym} 220 450 0 1 {name=l32 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 450 0 0 {name=MR2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 420 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 420 480 0 1 {name=l34 lab=OB}
C {lab_pin.sym} 380 450 0 0 {name=l35 lab=SAE}
C {lab_pin.sym} 420 450 0 1 {name=l36 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 450 0 0 {name=MR3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 420 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 620 480 0 1 {name=l38 lab=X1}
C {lab_pin.sym} 580 450 0 0 {name=l39 lab=SAE}
C {lab_pin.sym} 620 450 0 1 {name=l40 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 450 0 0 {name=MR4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 420 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 820 480 0 1 {name=l42 lab=X2}
C {lab_pin.sym} 780 450 0 0 {name=l43 lab=SAE}
C {lab_pin.sym} 820 450 0 1 {name=l44 lab=VDD}
T {buffers: O and OB see equal loads whatever the output latch holds; the latch gates alone biased the decision towards the last value read} 0 540 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 600 0 0 {name=MP1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 570 0 1 {name=l45 lab=VDD}
C {lab_pin.sym} 220 630 0 1 {name=l46 lab=ON}
C {lab_pin.sym} 180 600 0 0 {name=l47 lab=O}
C {lab_pin.sym} 220 600 0 1 {name=l48 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 600 0 0 {name=MP2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} 420 630 0 1 {name=l50 lab=OBN}
C {lab_pin.sym} 380 600 0 0 {name=l51 lab=OB}
C {lab_pin.sym} 420 600 0 1 {name=l52 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 750 0 0 {name=MN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 720 0 1 {name=l53 lab=ON}
C {lab_pin.sym} 220 780 0 1 {name=l54 lab=VSS}
C {lab_pin.sym} 180 750 0 0 {name=l55 lab=O}
C {lab_pin.sym} 220 750 0 1 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 750 0 0 {name=MN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 720 0 1 {name=l57 lab=OBN}
C {lab_pin.sym} 420 780 0 1 {name=l58 lab=VSS}
C {lab_pin.sym} 380 750 0 0 {name=l59 lab=OB}
C {lab_pin.sym} 420 750 0 1 {name=l60 lab=VSS}
T {output latch holds Q until the next read: O low sets, OB low resets} 0 840 0 0 0.25 0.25 {}
T {NOR of ON and QI} 290 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 900 0 0 {name=MQ1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 870 0 1 {name=l61 lab=VDD}
C {lab_pin.sym} 220 930 0 1 {name=l62 lab=QA}
C {lab_pin.sym} 180 900 0 0 {name=l63 lab=ON}
C {lab_pin.sym} 220 900 0 1 {name=l64 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 900 0 0 {name=MQ2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 870 0 1 {name=l65 lab=QA}
C {lab_pin.sym} 420 930 0 1 {name=l66 lab=QIB}
C {lab_pin.sym} 380 900 0 0 {name=l67 lab=QI}
C {lab_pin.sym} 420 900 0 1 {name=l68 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1050 0 0 {name=MQ3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1020 0 1 {name=l69 lab=QIB}
C {lab_pin.sym} 220 1080 0 1 {name=l70 lab=VSS}
C {lab_pin.sym} 180 1050 0 0 {name=l71 lab=ON}
C {lab_pin.sym} 220 1050 0 1 {name=l72 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1050 0 0 {name=MQ4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1020 0 1 {name=l73 lab=QIB}
C {lab_pin.sym} 420 1080 0 1 {name=l74 lab=VSS}
C {lab_pin.sym} 380 1050 0 0 {name=l75 lab=QI}
C {lab_pin.sym} 420 1050 0 1 {name=l76 lab=VSS}
T {NOR of OBN and QIB} 690 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 900 0 0 {name=MQ5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 870 0 1 {name=l85 lab=VDD}
C {lab_pin.sym} 620 930 0 1 {name=l86 lab=QB}
C {lab_pin.sym} 580 900 0 0 {name=l87 lab=OBN}
C {lab_pin.sym} 620 900 0 1 {name=l88 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 900 0 0 {name=MQ6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 870 0 1 {name=l89 lab=QB}
C {lab_pin.sym} 820 930 0 1 {name=l90 lab=QI}
C {lab_pin.sym} 780 900 0 0 {name=l91 lab=QIB}
C {lab_pin.sym} 820 900 0 1 {name=l92 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1050 0 0 {name=MQ7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1020 0 1 {name=l93 lab=QI}
C {lab_pin.sym} 620 1080 0 1 {name=l94 lab=VSS}
C {lab_pin.sym} 580 1050 0 0 {name=l95 lab=OBN}
C {lab_pin.sym} 620 1050 0 1 {name=l96 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1050 0 0 {name=MQ8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1020 0 1 {name=l97 lab=QI}
C {lab_pin.sym} 820 1080 0 1 {name=l98 lab=VSS}
C {lab_pin.sym} 780 1050 0 0 {name=l99 lab=QIB}
C {lab_pin.sym} 820 1050 0 1 {name=l100 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 600 0 0 {name=MO1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 570 0 1 {name=l77 lab=VDD}
C {lab_pin.sym} 1020 630 0 1 {name=l78 lab=Q}
C {lab_pin.sym} 980 600 0 0 {name=l79 lab=QIB}
C {lab_pin.sym} 1020 600 0 1 {name=l80 lab=VDD}
T {drives the pin} 1090 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 750 0 0 {name=MO2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 720 0 1 {name=l81 lab=Q}
C {lab_pin.sym} 1020 780 0 1 {name=l82 lab=VSS}
C {lab_pin.sym} 980 750 0 0 {name=l83 lab=QIB}
C {lab_pin.sym} 1020 750 0 1 {name=l84 lab=VSS}
