v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {wl_driver.sch  wordline pair driver between VSSA and V_WL} 0 -400 0 0 0.4 0.4 {}
C {iopin.sym} 40 -340 0 0 {name=p1 lab=SEL}
C {iopin.sym} 40 -320 0 0 {name=p2 lab=RW_EN}
C {iopin.sym} 40 -300 0 0 {name=p3 lab=W_EN}
C {iopin.sym} 40 -280 0 0 {name=p4 lab=VWL}
C {iopin.sym} 40 -260 0 0 {name=p5 lab=VSSA}
C {iopin.sym} 40 -240 0 0 {name=p6 lab=WLRW}
C {iopin.sym} 40 -220 0 0 {name=p7 lab=WLW}
C {iopin.sym} 40 -200 0 0 {name=p8 lab=VDD}
C {iopin.sym} 40 -180 0 0 {name=p9 lab=VSS}
T {select gates} 0 -60 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MA1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 220 30 0 1 {name=l2 lab=ARN}
C {lab_pin.sym} 180 0 0 0 {name=l3 lab=SEL}
C {lab_pin.sym} 220 0 0 1 {name=l4 lab=VDD}
T {NAND of SEL and RW_EN} 290 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MA2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 420 30 0 1 {name=l6 lab=ARN}
C {lab_pin.sym} 380 0 0 0 {name=l7 lab=RW_EN}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 150 0 0 {name=MA3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 120 0 1 {name=l9 lab=ARN}
C {lab_pin.sym} 220 180 0 1 {name=l10 lab=AR1}
C {lab_pin.sym} 180 150 0 0 {name=l11 lab=SEL}
C {lab_pin.sym} 220 150 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 300 0 0 {name=MA4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 270 0 1 {name=l13 lab=AR1}
C {lab_pin.sym} 220 330 0 1 {name=l14 lab=VSS}
C {lab_pin.sym} 180 300 0 0 {name=l15 lab=RW_EN}
C {lab_pin.sym} 220 300 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MA5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 620 30 0 1 {name=l18 lab=AR}
C {lab_pin.sym} 580 0 0 0 {name=l19 lab=ARN}
C {lab_pin.sym} 620 0 0 1 {name=l20 lab=VDD}
T {drives the pull-up gate} 690 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 150 0 0 {name=MA6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 120 0 1 {name=l21 lab=AR}
C {lab_pin.sym} 620 180 0 1 {name=l22 lab=VSS}
C {lab_pin.sym} 580 150 0 0 {name=l23 lab=ARN}
C {lab_pin.sym} 620 150 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MB1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 820 30 0 1 {name=l26 lab=AWN}
C {lab_pin.sym} 780 0 0 0 {name=l27 lab=SEL}
C {lab_pin.sym} 820 0 0 1 {name=l28 lab=VDD}
T {NAND of SEL and W_EN} 890 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=MB2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 1020 30 0 1 {name=l30 lab=AWN}
C {lab_pin.sym} 980 0 0 0 {name=l31 lab=W_EN}
C {lab_pin.sym} 1020 0 0 1 {name=l32 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 150 0 0 {name=MB3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 120 0 1 {name=l33 lab=AWN}
C {lab_pin.sym} 820 180 0 1 {name=l34 lab=AW1}
C {lab_pin.sym} 780 150 0 0 {name=l35 lab=SEL}
C {lab_pin.sym} 820 150 0 1 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 300 0 0 {name=MB4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 270 0 1 {name=l37 lab=AW1}
C {lab_pin.sym} 820 330 0 1 {name=l38 lab=VSS}
C {lab_pin.sym} 780 300 0 0 {name=l39 lab=W_EN}
C {lab_pin.sym} 820 300 0 1 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MB5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 1220 30 0 1 {name=l42 lab=AW}
C {lab_pin.sym} 1180 0 0 0 {name=l43 lab=AWN}
C {lab_pin.sym} 1220 0 0 1 {name=l44 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 150 0 0 {name=MB6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 120 0 1 {name=l45 lab=AW}
C {lab_pin.sym} 1220 180 0 1 {name=l46 lab=VSS}
C {lab_pin.sym} 1180 150 0 0 {name=l47 lab=AWN}
C {lab_pin.sym} 1220 150 0 1 {name=l48 lab=VSS}
T {output stages: NMOS pull-up passes V_WL with VDD on its gate} 0 390 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 450 0 0 {name=MUR l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 420 0 1 {name=l49 lab=VWL}
C {lab_pin.sym} 220 480 0 1 {name=l50 lab=WLRW}
C {lab_pin.sym} 180 450 0 0 {name=l51 lab=AR}
C {lab_pin.sym} 220 450 0 1 {name=l52 lab=VSS}
T {charges 16 cell nodes, about 0.7 pF, in 0.2 ns} 290 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 450 0 0 {name=MDR l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 420 0 1 {name=l53 lab=WLRW}
C {lab_pin.sym} 420 480 0 1 {name=l54 lab=VSSA}
C {lab_pin.sym} 380 450 0 0 {name=l55 lab=ARN}
C {lab_pin.sym} 420 450 0 1 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 450 0 0 {name=MUW l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 420 0 1 {name=l57 lab=VWL}
C {lab_pin.sym} 620 480 0 1 {name=l58 lab=WLW}
C {lab_pin.sym} 580 450 0 0 {name=l59 lab=AW}
C {lab_pin.sym} 620 450 0 1 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 450 0 0 {name=MDW l=0.13u w=32u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 420 0 1 {name=l61 lab=WLW}
C {lab_pin.sym} 820 480 0 1 {name=l62 lab=VSSA}
C {lab_pin.sym} 780 450 0 0 {name=l63 lab=AWN}
C {lab_pin.sym} 820 450 0 1 {name=l64 lab=VSS}
T {sinks 16 cell currents in a read, about 6 mV above VSSA at ff, 105 C, 1.32 V} 890 430 0 0 0.2 0.2 {}
