v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cell4t.sch  four-transistor CMOS latch cell} 0 -340 0 0 0.4 0.4 {}
T {NMOS 2u x 0.85u: W x L near 1.7 um2 for 3 mV threshold sigma,
and a long channel keeps Vt low at ss, -40 C for read current and write speed} 0 -290 0 0 0.25 0.25 {}
T {PMOS 4u x 0.3u: W/L 13, 5.6 times the NMOS, so the trip points and V_WL sit high
enough for read current at ss, -40 C; the lv PMOS adds little leakage at ff, 105 C} 0 -240 0 0 0.25 0.25 {}
C {iopin.sym} 40 -160 0 0 {name=p1 lab=BL}
C {iopin.sym} 40 -140 0 0 {name=p2 lab=BLB}
C {iopin.sym} 40 -120 0 0 {name=p3 lab=WLRW}
C {iopin.sym} 40 -100 0 0 {name=p4 lab=WLW}
C {iopin.sym} 40 -80 0 0 {name=p5 lab=VDD}
C {iopin.sym} 40 -60 0 0 {name=p6 lab=VSS}
T {inverter 1, powered from BLB, drives DN} 100 -20 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 60 0 0 {name=MP1 l=0.3u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 30 0 1 {name=l1 lab=BLB}
C {lab_pin.sym} 140 60 0 0 {name=l2 lab=DNB}
C {lab_pin.sym} 180 90 0 1 {name=l3 lab=DN}
C {lab_pin.sym} 180 60 0 1 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 180 0 0 {name=MN1 l=0.85u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 150 0 1 {name=l5 lab=DN}
C {lab_pin.sym} 140 180 0 0 {name=l6 lab=DNB}
C {lab_pin.sym} 180 210 0 1 {name=l7 lab=WLRW}
C {lab_pin.sym} 180 180 0 1 {name=l8 lab=VSS}
T {inverter 2, powered from BL, drives DNB} 400 -20 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 60 0 0 {name=MP2 l=0.3u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 30 0 1 {name=l9 lab=BL}
C {lab_pin.sym} 440 60 0 0 {name=l10 lab=DN}
C {lab_pin.sym} 480 90 0 1 {name=l11 lab=DNB}
C {lab_pin.sym} 480 60 0 1 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 180 0 0 {name=MN2 l=0.85u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 150 0 1 {name=l13 lab=DNB}
C {lab_pin.sym} 440 180 0 0 {name=l14 lab=DN}
C {lab_pin.sym} 480 210 0 1 {name=l15 lab=WLW}
C {lab_pin.sym} 480 180 0 1 {name=l16 lab=VSS}
