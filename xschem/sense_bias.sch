v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sense_bias.sch  CSA bias, read level loop and read level rail} 0 -400 0 0 0.4 0.4 {}
C {iopin.sym} 40 -340 0 0 {name=p1 lab=EN}
C {iopin.sym} 40 -320 0 0 {name=p2 lab=IBR}
C {iopin.sym} 40 -300 0 0 {name=p3 lab=VRD}
C {iopin.sym} 40 -270 0 0 {name=p10 lab=VPC}
C {iopin.sym} 40 -280 0 0 {name=p4 lab=VBI}
C {iopin.sym} 40 -260 0 0 {name=p5 lab=VBP}
C {iopin.sym} 40 -240 0 0 {name=p6 lab=VDD}
C {iopin.sym} 40 -220 0 0 {name=p7 lab=VSS}
T {I0 bias: thirty-two times the reference current} 0 -60 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MNB l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l1 lab=IBR}
C {lab_pin.sym} 220 30 0 1 {name=l2 lab=VSS}
C {lab_pin.sym} 180 0 0 0 {name=l3 lab=IBR}
C {lab_pin.sym} 220 0 0 1 {name=l4 lab=VSS}
T {takes the bias current from vbl_gen} 290 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MNI l=1u w=32u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=VBI}
C {lab_pin.sym} 420 30 0 1 {name=l6 lab=VSS}
C {lab_pin.sym} 380 0 0 0 {name=l7 lab=IBR}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MPSD l=0.13u w=32u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 620 30 0 1 {name=l10 lab=SD}
C {lab_pin.sym} 580 0 0 0 {name=l11 lab=ENB}
C {lab_pin.sym} 620 0 0 1 {name=l12 lab=VDD}
T {copy of the column source switch} 690 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MPDI l=1u w=32u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l13 lab=SD}
C {lab_pin.sym} 820 30 0 1 {name=l14 lab=VBI}
C {lab_pin.sym} 780 0 0 0 {name=l15 lab=VBI}
C {lab_pin.sym} 820 0 0 1 {name=l16 lab=VDD}
T {equal to the column source} 890 -20 0 0 0.2 0.2 {}
T {read level reference: 8.3% below VDD, 100 mV at 1.2 V, so the I0 sources stay near saturation} 0 90 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 200 150 0 0 {name=RT w=0.5e-6 l=10e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 120 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 200 180 0 1 {name=l18 lab=VREF}
T {30 kOhm} 260 130 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 400 150 0 0 {name=RB w=0.5e-6 l=110e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 120 0 1 {name=l19 lab=VREF}
C {lab_pin.sym} 400 180 0 1 {name=l20 lab=RBOT}
T {326 kOhm, 3.4 uA} 460 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 150 0 0 {name=MNRB l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 120 0 1 {name=l21 lab=RBOT}
C {lab_pin.sym} 620 180 0 1 {name=l22 lab=VSS}
C {lab_pin.sym} 580 150 0 0 {name=l23 lab=EN}
C {lab_pin.sym} 620 150 0 1 {name=l24 lab=VSS}
T {read level replica at half scale: half the I0 source into one MP5; VPC, its bitline, precharges the columns at their own read level} 0 240 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 300 0 0 {name=MPSR l=0.13u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 270 0 1 {name=l201 lab=VDD}
C {lab_pin.sym} 220 330 0 1 {name=l202 lab=SR}
C {lab_pin.sym} 180 300 0 0 {name=l203 lab=ENB}
C {lab_pin.sym} 220 300 0 1 {name=l204 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 300 0 0 {name=MPBR l=1u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 1 {name=l205 lab=SR}
C {lab_pin.sym} 420 330 0 1 {name=l206 lab=VPC}
C {lab_pin.sym} 380 300 0 0 {name=l207 lab=VBI}
C {lab_pin.sym} 420 300 0 1 {name=l208 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 300 0 0 {name=MP5R l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 270 0 1 {name=l209 lab=VPC}
C {lab_pin.sym} 620 330 0 1 {name=l210 lab=NRD}
C {lab_pin.sym} 580 300 0 0 {name=l211 lab=VBP}
C {lab_pin.sym} 620 300 0 1 {name=l212 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 300 0 0 {name=MNRD l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 270 0 1 {name=l213 lab=NRD}
C {lab_pin.sym} 820 330 0 1 {name=l214 lab=VSS}
C {lab_pin.sym} 780 300 0 0 {name=l215 lab=NRD}
C {lab_pin.sym} 820 300 0 1 {name=l216 lab=VSS}
T {level shift: NMOS followers bring the comparison down to 0.6 V, where the amplifier has headroom} 0 390 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 450 0 0 {name=MNF1 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 420 0 1 {name=l217 lab=VDD}
C {lab_pin.sym} 220 480 0 1 {name=l218 lab=SREF}
C {lab_pin.sym} 180 450 0 0 {name=l219 lab=VREF}
C {lab_pin.sym} 220 450 0 1 {name=l220 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 600 0 0 {name=MNS1 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 570 0 1 {name=l221 lab=SREF}
C {lab_pin.sym} 220 630 0 1 {name=l222 lab=VSS}
C {lab_pin.sym} 180 600 0 0 {name=l223 lab=IBR}
C {lab_pin.sym} 220 600 0 1 {name=l224 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 450 0 0 {name=MNF3 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 420 0 1 {name=l225 lab=VDD}
C {lab_pin.sym} 420 480 0 1 {name=l226 lab=SRD}
C {lab_pin.sym} 380 450 0 0 {name=l227 lab=VRD}
C {lab_pin.sym} 420 450 0 1 {name=l228 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=MNS3 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 1 {name=l229 lab=SRD}
C {lab_pin.sym} 420 630 0 1 {name=l230 lab=VSS}
C {lab_pin.sym} 380 600 0 0 {name=l231 lab=IBR}
C {lab_pin.sym} 420 600 0 1 {name=l232 lab=VSS}
T {VBP: half of MP5 at I0/4, diode-connected from the read level rail, so VBP needs no loop and follows VRD within a few ns} 0 690 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 750 0 0 {name=MP5D l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 720 0 1 {name=l233 lab=VRD}
C {lab_pin.sym} 220 780 0 1 {name=l234 lab=VBP}
C {lab_pin.sym} 180 750 0 0 {name=l235 lab=VBP}
C {lab_pin.sym} 220 750 0 1 {name=l236 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 750 0 0 {name=MNBD l=1u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 720 0 1 {name=l237 lab=VBP}
C {lab_pin.sym} 420 780 0 1 {name=l238 lab=BDS}
C {lab_pin.sym} 380 750 0 0 {name=l239 lab=IBR}
C {lab_pin.sym} 420 750 0 1 {name=l240 lab=VSS}
T {quarter of MNI} 490 730 0 0 0.2 0.2 {}
T {read level rail: follows VREF, so it does not wait for the bitlines on VPC at wake} 0 1140 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1200 0 0 {name=MNT l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1170 0 1 {name=l91 lab=TL}
C {lab_pin.sym} 420 1230 0 1 {name=l92 lab=VSS}
C {lab_pin.sym} 380 1200 0 0 {name=l93 lab=IBR}
C {lab_pin.sym} 420 1200 0 1 {name=l94 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1350 0 0 {name=MN1 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1320 0 1 {name=l95 lab=A1}
C {lab_pin.sym} 220 1380 0 1 {name=l96 lab=TL}
C {lab_pin.sym} 180 1350 0 0 {name=l97 lab=SRD}
C {lab_pin.sym} 220 1350 0 1 {name=l98 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1350 0 0 {name=MN2 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1320 0 1 {name=l99 lab=A2}
C {lab_pin.sym} 420 1380 0 1 {name=l100 lab=TL}
C {lab_pin.sym} 380 1350 0 0 {name=l101 lab=SREF}
C {lab_pin.sym} 420 1350 0 1 {name=l102 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1500 0 0 {name=MP1 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1470 0 1 {name=l103 lab=AH}
C {lab_pin.sym} 220 1530 0 1 {name=l104 lab=A1}
C {lab_pin.sym} 180 1500 0 0 {name=l105 lab=A1}
C {lab_pin.sym} 220 1500 0 1 {name=l106 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1500 0 0 {name=MP2 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1470 0 1 {name=l107 lab=AH}
C {lab_pin.sym} 420 1530 0 1 {name=l108 lab=A2}
C {lab_pin.sym} 380 1500 0 0 {name=l109 lab=A1}
C {lab_pin.sym} 420 1500 0 1 {name=l110 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1500 0 0 {name=MPO l=0.5u w=40u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1470 0 1 {name=l111 lab=VDD}
C {lab_pin.sym} 620 1530 0 1 {name=l112 lab=VRD}
C {lab_pin.sym} 580 1500 0 0 {name=l113 lab=A2}
C {lab_pin.sym} 620 1500 0 1 {name=l114 lab=VDD}
T {works near triode, 100 mV from VDD; carries about 150 uA} 690 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1500 0 0 {name=MNO l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1470 0 1 {name=l115 lab=VRD}
C {lab_pin.sym} 820 1530 0 1 {name=l116 lab=VSS}
C {lab_pin.sym} 780 1500 0 0 {name=l117 lab=IBR}
C {lab_pin.sym} 820 1500 0 1 {name=l118 lab=VSS}
T {sink for the rail; VRD has no decoupling capacitor, which would become the second pole of its loop at ss} 0 1590 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1650 0 0 {name=MPGD l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1620 0 1 {name=l121 lab=VRD}
C {lab_pin.sym} 220 1680 0 1 {name=l122 lab=VG}
C {lab_pin.sym} 180 1650 0 0 {name=l123 lab=VG}
C {lab_pin.sym} 220 1650 0 1 {name=l124 lab=VDD}
T {one quarter of the follower at IBR} 290 1630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1650 0 0 {name=MNGS l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1620 0 1 {name=l125 lab=VG}
C {lab_pin.sym} 420 1680 0 1 {name=l126 lab=VSS}
C {lab_pin.sym} 380 1650 0 0 {name=l127 lab=IBR}
C {lab_pin.sym} 420 1650 0 1 {name=l128 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1650 0 0 {name=MPF l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1620 0 1 {name=l129 lab=VRD}
C {lab_pin.sym} 620 1680 0 1 {name=l130 lab=VSS}
C {lab_pin.sym} 580 1650 0 0 {name=l131 lab=VG}
C {lab_pin.sym} 620 1650 0 1 {name=l132 lab=VDD}
T {standby: VRD at VDD, VPC and through the csa every bitline at the retention level} 0 1740 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1800 0 0 {name=MNOFF l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1770 0 1 {name=l135 lab=A2}
C {lab_pin.sym} 220 1830 0 1 {name=l136 lab=VSS}
C {lab_pin.sym} 180 1800 0 0 {name=l137 lab=ENB}
C {lab_pin.sym} 220 1800 0 1 {name=l138 lab=VSS}
T {output stage fully on, so VRD starts from VDD and cannot collapse at wake} 290 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1800 0 0 {name=MPGOFF l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1770 0 1 {name=l139 lab=VDD}
C {lab_pin.sym} 420 1830 0 1 {name=l140 lab=VG}
C {lab_pin.sym} 380 1800 0 0 {name=l141 lab=EN}
C {lab_pin.sym} 420 1800 0 1 {name=l142 lab=VDD}
T {follower off} 490 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1800 0 0 {name=MPST l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1770 0 1 {name=l143 lab=VDD}
C {lab_pin.sym} 620 1830 0 1 {name=l144 lab=VRD}
C {lab_pin.sym} 580 1800 0 0 {name=l145 lab=EN}
C {lab_pin.sym} 620 1800 0 1 {name=l146 lab=VDD}
T {VRD at VDD} 690 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1800 0 0 {name=MPEI l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1770 0 1 {name=l147 lab=VDD}
C {lab_pin.sym} 820 1830 0 1 {name=l148 lab=ENB}
C {lab_pin.sym} 780 1800 0 0 {name=l149 lab=EN}
C {lab_pin.sym} 820 1800 0 1 {name=l150 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1800 0 0 {name=MNEI l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1770 0 1 {name=l151 lab=ENB}
C {lab_pin.sym} 1020 1830 0 1 {name=l152 lab=VSS}
C {lab_pin.sym} 980 1800 0 0 {name=l153 lab=EN}
C {lab_pin.sym} 1020 1800 0 1 {name=l154 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1800 0 0 {name=MPPC l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1770 0 1 {name=l243 lab=VDD}
C {lab_pin.sym} 1220 1830 0 1 {name=l244 lab=VPH}
C {lab_pin.sym} 1180 1800 0 0 {name=l245 lab=EN}
C {lab_pin.sym} 1220 1800 0 1 {name=l246 lab=VDD}
T {standby switch} 1290 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1950 0 0 {name=MPRU l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1920 0 1 {name=l321 lab=VPH}
C {lab_pin.sym} 1220 1980 0 1 {name=l322 lab=VPC}
C {lab_pin.sym} 1180 1950 0 0 {name=l323 lab=VPC}
C {lab_pin.sym} 1220 1950 0 1 {name=l324 lab=VDD}
T {bitline retention level, one PMOS diode below VDD: 0.42 V over VSSA at fs, 105 C and 1.08 V, twice the cells' hold limit} 1290 1930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 900 0 0 {name=MNBF l=0.13u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 870 0 1 {name=l301 lab=BDS}
C {lab_pin.sym} 420 930 0 1 {name=l302 lab=VSS}
C {lab_pin.sym} 380 900 0 0 {name=l303 lab=EN}
C {lab_pin.sym} 420 900 0 1 {name=l304 lab=VSS}
T {footer: cuts the leakage of MNBD, which both replicas would otherwise carry in standby} 490 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1800 0 0 {name=MPHS l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1770 0 1 {name=l305 lab=VDD}
C {lab_pin.sym} 1420 1830 0 1 {name=l306 lab=AH}
C {lab_pin.sym} 1380 1800 0 0 {name=l307 lab=ENB}
C {lab_pin.sym} 1420 1800 0 1 {name=l308 lab=VDD}
T {mirror head switch: the followers hold both inputs on in standby, so A2 at VSS would otherwise draw current through the pair} 1490 1780 0 0 0.2 0.2 {}
T {wake kick: the enable edge lifts the bias line to about its level, so every mirror on it starts within a few ns} 0 1890 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 200 1950 0 0 {name=CKR model=cap_cmim w=9u l=9u m=1 spiceprefix=X}
C {lab_pin.sym} 200 1920 0 1 {name=l309 lab=EN}
C {lab_pin.sym} 200 1980 0 1 {name=l310 lab=IBR}
C {sg13g2_pr/cap_cmim.sym} 600 1950 0 0 {name=CBPK model=cap_cmim w=46u l=46u m=1 spiceprefix=X}
C {lab_pin.sym} 600 1920 0 1 {name=l311 lab=ENB}
C {lab_pin.sym} 600 1980 0 1 {name=l312 lab=VBP}
T {holds VBP against drain coupling of 64 inputs at read start, on ENB rather than VSS: VBP, held at VDD in standby, is coupled down by ENB to just under its level, where MP5D takes over fast} 660 1930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1950 0 0 {name=MPBH l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1920 0 1 {name=l313 lab=VDD}
C {lab_pin.sym} 1020 1980 0 1 {name=l314 lab=VBP}
C {lab_pin.sym} 980 1950 0 0 {name=l315 lab=EN}
C {lab_pin.sym} 1020 1950 0 1 {name=l316 lab=VDD}
T {VBP at VDD in standby, so the kick starts from a known level} 1090 1930 0 0 0.2 0.2 {}
