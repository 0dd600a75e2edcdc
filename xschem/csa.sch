v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {csa.sch  integrating current sense amplifier of one column} 0 -400 0 0 0.4 0.4 {}
C {iopin.sym} 40 -340 0 0 {name=p1 lab=BL}
C {iopin.sym} 40 -320 0 0 {name=p2 lab=BLB}
C {iopin.sym} 40 -300 0 0 {name=p3 lab=RD_EN}
C {iopin.sym} 40 -280 0 0 {name=p4 lab=WR_EN}
C {iopin.sym} 40 -260 0 0 {name=p5 lab=EQ}
C {iopin.sym} 40 -240 0 0 {name=p6 lab=VBI}
C {iopin.sym} 40 -220 0 0 {name=p7 lab=VBP}
C {iopin.sym} 40 -200 0 0 {name=p8 lab=VPC}
C {iopin.sym} 40 -180 0 0 {name=p9 lab=CSO}
C {iopin.sym} 40 -160 0 0 {name=p10 lab=CSOB}
C {iopin.sym} 40 -140 0 0 {name=p11 lab=VDD}
C {iopin.sym} 40 -120 0 0 {name=p12 lab=VSS}
T {local controls} 0 -60 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MPI l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 220 30 0 1 {name=l2 lab=RDB}
C {lab_pin.sym} 180 0 0 0 {name=l3 lab=RD_EN}
C {lab_pin.sym} 220 0 0 1 {name=l4 lab=VDD}
T {drives 64 um of switch gate: I0 must come on close behind the mirror foot, or the bitlines dip} 290 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 150 0 0 {name=MNI l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 120 0 1 {name=l5 lab=RDB}
C {lab_pin.sym} 220 180 0 1 {name=l6 lab=VSS}
C {lab_pin.sym} 180 150 0 0 {name=l7 lab=RD_EN}
C {lab_pin.sym} 220 150 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MPW l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 420 30 0 1 {name=l10 lab=WRB}
C {lab_pin.sym} 380 0 0 0 {name=l11 lab=WR_EN}
C {lab_pin.sym} 420 0 0 1 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 150 0 0 {name=MNW l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 120 0 1 {name=l13 lab=WRB}
C {lab_pin.sym} 420 180 0 1 {name=l14 lab=VSS}
C {lab_pin.sym} 380 150 0 0 {name=l15 lab=WR_EN}
C {lab_pin.sym} 420 150 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MPD1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 620 30 0 1 {name=l18 lab=WD1B}
C {lab_pin.sym} 580 0 0 0 {name=l19 lab=WR_EN}
C {lab_pin.sym} 620 0 0 1 {name=l20 lab=VDD}
T {slow inverters: restore lasts about 1 ns} 690 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 150 0 0 {name=MND1 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 120 0 1 {name=l21 lab=WD1B}
C {lab_pin.sym} 620 180 0 1 {name=l22 lab=VSS}
C {lab_pin.sym} 580 150 0 0 {name=l23 lab=WR_EN}
C {lab_pin.sym} 620 150 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MPD2 l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 820 30 0 1 {name=l26 lab=WD2}
C {lab_pin.sym} 780 0 0 0 {name=l27 lab=WD1B}
C {lab_pin.sym} 820 0 0 1 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 150 0 0 {name=MND2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 120 0 1 {name=l29 lab=WD2}
C {lab_pin.sym} 820 180 0 1 {name=l30 lab=VSS}
C {lab_pin.sym} 780 150 0 0 {name=l31 lab=WD1B}
C {lab_pin.sym} 820 150 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=MPD3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 1020 30 0 1 {name=l34 lab=WD3B}
C {lab_pin.sym} 980 0 0 0 {name=l35 lab=WD2}
C {lab_pin.sym} 1020 0 0 1 {name=l36 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 150 0 0 {name=MND3 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 120 0 1 {name=l37 lab=WD3B}
C {lab_pin.sym} 1020 180 0 1 {name=l38 lab=VSS}
C {lab_pin.sym} 980 150 0 0 {name=l39 lab=WD2}
C {lab_pin.sym} 1020 150 0 1 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MPD4 l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 1220 30 0 1 {name=l42 lab=WD4}
C {lab_pin.sym} 1180 0 0 0 {name=l43 lab=WD3B}
C {lab_pin.sym} 1220 0 0 1 {name=l44 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 150 0 0 {name=MND4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 120 0 1 {name=l45 lab=WD4}
C {lab_pin.sym} 1220 180 0 1 {name=l46 lab=VSS}
C {lab_pin.sym} 1180 150 0 0 {name=l47 lab=WD3B}
C {lab_pin.sym} 1220 150 0 1 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=MPN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} 1420 30 0 1 {name=l50 lab=RSTB}
C {lab_pin.sym} 1380 0 0 0 {name=l51 lab=WRB}
C {lab_pin.sym} 1420 0 0 1 {name=l52 lab=VDD}
T {NAND: restore after WR_EN falls} 1490 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=MPN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l53 lab=VDD}
C {lab_pin.sym} 1620 30 0 1 {name=l54 lab=RSTB}
C {lab_pin.sym} 1580 0 0 0 {name=l55 lab=WD4}
C {lab_pin.sym} 1620 0 0 1 {name=l56 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 150 0 0 {name=MNN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 120 0 1 {name=l57 lab=RSTB}
C {lab_pin.sym} 1420 180 0 1 {name=l58 lab=RN1}
C {lab_pin.sym} 1380 150 0 0 {name=l59 lab=WRB}
C {lab_pin.sym} 1420 150 0 1 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 300 0 0 {name=MNN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 270 0 1 {name=l61 lab=RN1}
C {lab_pin.sym} 1420 330 0 1 {name=l62 lab=VSS}
C {lab_pin.sym} 1380 300 0 0 {name=l63 lab=WD4}
C {lab_pin.sym} 1420 300 0 1 {name=l64 lab=VSS}
T {restore to VDD after a write, then hold at the read level} 0 390 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 450 0 0 {name=MPV1 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 420 0 1 {name=l65 lab=VDD}
C {lab_pin.sym} 220 480 0 1 {name=l66 lab=BL}
C {lab_pin.sym} 180 450 0 0 {name=l67 lab=RSTB}
C {lab_pin.sym} 220 450 0 1 {name=l68 lab=VDD}
T {lifts 0.5 pF from V_BL in 1 ns} 290 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 450 0 0 {name=MPV2 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 420 0 1 {name=l69 lab=VDD}
C {lab_pin.sym} 420 480 0 1 {name=l70 lab=BLB}
C {lab_pin.sym} 380 450 0 0 {name=l71 lab=RSTB}
C {lab_pin.sym} 420 450 0 1 {name=l72 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 450 0 0 {name=MPR1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 420 0 1 {name=l73 lab=VPC}
C {lab_pin.sym} 620 480 0 1 {name=l74 lab=PR1}
C {lab_pin.sym} 580 450 0 0 {name=l75 lab=RD_EN}
C {lab_pin.sym} 620 450 0 1 {name=l76 lab=VDD}
T {precharge to the read level, so a read starts settled} 690 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 600 0 0 {name=MPR2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 1 {name=l77 lab=PR1}
C {lab_pin.sym} 620 630 0 1 {name=l78 lab=PR2}
C {lab_pin.sym} 580 600 0 0 {name=l79 lab=WR_EN}
C {lab_pin.sym} 620 600 0 1 {name=l80 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 750 0 0 {name=MPR3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 720 0 1 {name=l81 lab=PR2}
C {lab_pin.sym} 620 780 0 1 {name=l82 lab=BL}
C {lab_pin.sym} 580 750 0 0 {name=l83 lab=WD4}
C {lab_pin.sym} 620 750 0 1 {name=l84 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 450 0 0 {name=MPR4 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 420 0 1 {name=l85 lab=VPC}
C {lab_pin.sym} 820 480 0 1 {name=l86 lab=PR4}
C {lab_pin.sym} 780 450 0 0 {name=l87 lab=RD_EN}
C {lab_pin.sym} 820 450 0 1 {name=l88 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 600 0 0 {name=MPR5 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 570 0 1 {name=l89 lab=PR4}
C {lab_pin.sym} 820 630 0 1 {name=l90 lab=PR5}
C {lab_pin.sym} 780 600 0 0 {name=l91 lab=WR_EN}
C {lab_pin.sym} 820 600 0 1 {name=l92 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 750 0 0 {name=MPR6 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 720 0 1 {name=l93 lab=PR5}
C {lab_pin.sym} 820 780 0 1 {name=l94 lab=BLB}
C {lab_pin.sym} 780 750 0 0 {name=l95 lab=WD4}
C {lab_pin.sym} 820 750 0 1 {name=l96 lab=VDD}
T {bias sources: gate held at VBI, switched at the source so the bias line is not kicked} 0 840 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 900 0 0 {name=MPS1 l=0.13u w=32u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 870 0 1 {name=l97 lab=VDD}
C {lab_pin.sym} 220 930 0 1 {name=l98 lab=SB1}
C {lab_pin.sym} 180 900 0 0 {name=l99 lab=RDB}
C {lab_pin.sym} 220 900 0 1 {name=l100 lab=VDD}
T {drops under 10 mV} 290 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 900 0 0 {name=MPS2 l=0.13u w=32u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 870 0 1 {name=l101 lab=VDD}
C {lab_pin.sym} 420 930 0 1 {name=l102 lab=SB2}
C {lab_pin.sym} 380 900 0 0 {name=l103 lab=RDB}
C {lab_pin.sym} 420 900 0 1 {name=l104 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1050 0 0 {name=MPB1 l=1u w=32u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1020 0 1 {name=l105 lab=SB1}
C {lab_pin.sym} 220 1080 0 1 {name=l106 lab=BL}
C {lab_pin.sym} 180 1050 0 0 {name=l107 lab=VBI}
C {lab_pin.sym} 220 1050 0 1 {name=l108 lab=VDD}
T {I0 near 70 uA, so a loaded bitline settles in under 0.5 ns} 290 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1050 0 0 {name=MPB2 l=1u w=32u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1020 0 1 {name=l109 lab=SB2}
C {lab_pin.sym} 420 1080 0 1 {name=l110 lab=BLB}
C {lab_pin.sym} 380 1050 0 0 {name=l111 lab=VBI}
C {lab_pin.sym} 420 1050 0 1 {name=l112 lab=VDD}
T {common-gate inputs MP5 to MP8} 0 1140 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1200 0 0 {name=MP5 l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1170 0 1 {name=l301 lab=BL}
C {lab_pin.sym} 220 1230 0 1 {name=l302 lab=CSO}
C {lab_pin.sym} 180 1200 0 0 {name=l303 lab=VBP}
C {lab_pin.sym} 220 1200 0 1 {name=l304 lab=VDD}
T {wide for gm on the loaded bitline} 290 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1200 0 0 {name=MP7 l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1170 0 1 {name=l305 lab=BL}
C {lab_pin.sym} 420 1230 0 1 {name=l306 lab=G5}
C {lab_pin.sym} 380 1200 0 0 {name=l307 lab=VBP}
C {lab_pin.sym} 420 1200 0 1 {name=l308 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1200 0 0 {name=MP6 l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1170 0 1 {name=l309 lab=BLB}
C {lab_pin.sym} 620 1230 0 1 {name=l310 lab=CSOB}
C {lab_pin.sym} 580 1200 0 0 {name=l311 lab=VBP}
C {lab_pin.sym} 620 1200 0 1 {name=l312 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1200 0 0 {name=MP8 l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1170 0 1 {name=l313 lab=BLB}
C {lab_pin.sym} 820 1230 0 1 {name=l314 lab=G7}
C {lab_pin.sym} 780 1200 0 0 {name=l315 lab=VBP}
C {lab_pin.sym} 820 1200 0 1 {name=l316 lab=VDD}
T {mirrors MN5 to MN8, footed so no current flows outside reads} 0 1290 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1350 0 0 {name=MN5 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1320 0 1 {name=l317 lab=G5}
C {lab_pin.sym} 220 1380 0 1 {name=l318 lab=FOOT}
C {lab_pin.sym} 180 1350 0 0 {name=l319 lab=G5}
C {lab_pin.sym} 220 1350 0 1 {name=l320 lab=VSS}
T {long: 2% current matching} 290 1330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1350 0 0 {name=MN6 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1320 0 1 {name=l321 lab=CSOB}
C {lab_pin.sym} 420 1380 0 1 {name=l322 lab=FOOT}
C {lab_pin.sym} 380 1350 0 0 {name=l323 lab=G5}
C {lab_pin.sym} 420 1350 0 1 {name=l324 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1350 0 0 {name=MN7 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1320 0 1 {name=l325 lab=G7}
C {lab_pin.sym} 620 1380 0 1 {name=l326 lab=FOOT}
C {lab_pin.sym} 580 1350 0 0 {name=l327 lab=G7}
C {lab_pin.sym} 620 1350 0 1 {name=l328 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1350 0 0 {name=MN8 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1320 0 1 {name=l329 lab=CSO}
C {lab_pin.sym} 820 1380 0 1 {name=l330 lab=FOOT}
C {lab_pin.sym} 780 1350 0 0 {name=l331 lab=G7}
C {lab_pin.sym} 820 1350 0 1 {name=l332 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1350 0 0 {name=MNF l=0.13u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1320 0 1 {name=l333 lab=FOOT}
C {lab_pin.sym} 1020 1380 0 1 {name=l334 lab=VSS}
C {lab_pin.sym} 980 1350 0 0 {name=l335 lab=RD_EN}
C {lab_pin.sym} 1020 1350 0 1 {name=l336 lab=VSS}
T {equaliser: all four mirrors become diodes until after WL_RW rises; wide transmission gates carry the imbalance of 35 uA mirrors within a few mV} 0 1440 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1500 0 0 {name=MNE1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1470 0 1 {name=l401 lab=CSO}
C {lab_pin.sym} 220 1530 0 1 {name=l402 lab=CSOB}
C {lab_pin.sym} 180 1500 0 0 {name=l403 lab=EQ}
C {lab_pin.sym} 220 1500 0 1 {name=l404 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1500 0 0 {name=MNE2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1470 0 1 {name=l405 lab=CSO}
C {lab_pin.sym} 420 1530 0 1 {name=l406 lab=G7}
C {lab_pin.sym} 380 1500 0 0 {name=l407 lab=EQ}
C {lab_pin.sym} 420 1500 0 1 {name=l408 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1500 0 0 {name=MNE3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1470 0 1 {name=l409 lab=CSOB}
C {lab_pin.sym} 620 1530 0 1 {name=l410 lab=G5}
C {lab_pin.sym} 580 1500 0 0 {name=l411 lab=EQ}
C {lab_pin.sym} 620 1500 0 1 {name=l412 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1650 0 0 {name=MPE1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1620 0 1 {name=l413 lab=CSOB}
C {lab_pin.sym} 220 1680 0 1 {name=l414 lab=CSO}
C {lab_pin.sym} 180 1650 0 0 {name=l415 lab=EQB}
C {lab_pin.sym} 220 1650 0 1 {name=l416 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1650 0 0 {name=MPE2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1620 0 1 {name=l417 lab=G7}
C {lab_pin.sym} 420 1680 0 1 {name=l418 lab=CSO}
C {lab_pin.sym} 380 1650 0 0 {name=l419 lab=EQB}
C {lab_pin.sym} 420 1650 0 1 {name=l420 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1650 0 0 {name=MPE3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1620 0 1 {name=l421 lab=G5}
C {lab_pin.sym} 620 1680 0 1 {name=l422 lab=CSOB}
C {lab_pin.sym} 580 1650 0 0 {name=l423 lab=EQB}
C {lab_pin.sym} 620 1650 0 1 {name=l424 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1500 0 0 {name=MPQ l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1470 0 1 {name=l425 lab=VDD}
C {lab_pin.sym} 820 1530 0 1 {name=l426 lab=EQB}
C {lab_pin.sym} 780 1500 0 0 {name=l427 lab=EQ}
C {lab_pin.sym} 820 1500 0 1 {name=l428 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1650 0 0 {name=MNQ l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1620 0 1 {name=l429 lab=EQB}
C {lab_pin.sym} 820 1680 0 1 {name=l430 lab=VSS}
C {lab_pin.sym} 780 1650 0 0 {name=l431 lab=EQ}
C {lab_pin.sym} 820 1650 0 1 {name=l432 lab=VSS}
T {bitlines shorted while EQ is high, so the wordline edge leaves no difference between them} 0 2000 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 2060 0 0 {name=MPBE l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 2030 0 1 {name=l501 lab=BL}
C {lab_pin.sym} 220 2090 0 1 {name=l502 lab=BLB}
C {lab_pin.sym} 180 2060 0 0 {name=l503 lab=EQB}
C {lab_pin.sym} 220 2060 0 1 {name=l504 lab=VDD}
T {2 um: a wider switch injects more charge, which the unequal bitlines split unevenly} 290 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 2060 0 0 {name=MPBD1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 2030 0 1 {name=l505 lab=BL}
C {lab_pin.sym} 420 2090 0 1 {name=l506 lab=BL}
C {lab_pin.sym} 380 2060 0 0 {name=l507 lab=EQ}
C {lab_pin.sym} 420 2060 0 1 {name=l508 lab=VDD}
T {half-size dummies take back the channel charge of MPBE} 490 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 2060 0 0 {name=MPBD2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 2030 0 1 {name=l509 lab=BLB}
C {lab_pin.sym} 620 2090 0 1 {name=l510 lab=BLB}
C {lab_pin.sym} 580 2060 0 0 {name=l511 lab=EQ}
C {lab_pin.sym} 620 2060 0 1 {name=l512 lab=VDD}
