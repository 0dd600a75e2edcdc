v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {array_load.sch  fifteen lumped cells of one bitline or wordline} 0 -400 0 0 0.4 0.4 {}
C {iopin.sym} 40 -340 0 0 {name=p1 lab=BL}
C {iopin.sym} 40 -320 0 0 {name=p2 lab=BLB}
C {iopin.sym} 40 -300 0 0 {name=p3 lab=WLRW}
C {iopin.sym} 40 -280 0 0 {name=p4 lab=WLW}
C {iopin.sym} 40 -260 0 0 {name=p5 lab=VDD}
C {iopin.sym} 40 -240 0 0 {name=p6 lab=VSS}
T {eight cells holding 0, one wide latch with its own DN0} 0 -60 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MP1A l=0.3u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l1 lab=BLB}
C {lab_pin.sym} 220 30 0 1 {name=l2 lab=DN0}
C {lab_pin.sym} 180 0 0 0 {name=l3 lab=DNB0}
C {lab_pin.sym} 220 0 0 1 {name=l4 lab=VDD}
T {eight cell PMOS, eight fingers for their junctions} 290 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MN1A l=0.85u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=DN0}
C {lab_pin.sym} 420 30 0 1 {name=l6 lab=WLRW}
C {lab_pin.sym} 380 0 0 0 {name=l7 lab=DNB0}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MP2A l=0.3u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l9 lab=BL}
C {lab_pin.sym} 620 30 0 1 {name=l10 lab=DNB0}
C {lab_pin.sym} 580 0 0 0 {name=l11 lab=DN0}
C {lab_pin.sym} 620 0 0 1 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MN2A l=0.85u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l13 lab=DNB0}
C {lab_pin.sym} 820 30 0 1 {name=l14 lab=WLW}
C {lab_pin.sym} 780 0 0 0 {name=l15 lab=DN0}
C {lab_pin.sym} 820 0 0 1 {name=l16 lab=VSS}
T {seven cells holding 1, one wide latch with its own DNB1} 0 90 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 150 0 0 {name=MP1B l=0.3u w=28u ng=7 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 120 0 1 {name=l17 lab=BLB}
C {lab_pin.sym} 220 180 0 1 {name=l18 lab=DN1}
C {lab_pin.sym} 180 150 0 0 {name=l19 lab=DNB1}
C {lab_pin.sym} 220 150 0 1 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 150 0 0 {name=MN1B l=0.85u w=14u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 120 0 1 {name=l21 lab=DN1}
C {lab_pin.sym} 420 180 0 1 {name=l22 lab=WLRW}
C {lab_pin.sym} 380 150 0 0 {name=l23 lab=DNB1}
C {lab_pin.sym} 420 150 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 150 0 0 {name=MP2B l=0.3u w=28u ng=7 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 120 0 1 {name=l25 lab=BL}
C {lab_pin.sym} 620 180 0 1 {name=l26 lab=DNB1}
C {lab_pin.sym} 580 150 0 0 {name=l27 lab=DN1}
C {lab_pin.sym} 620 150 0 1 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 150 0 0 {name=MN2B l=0.85u w=14u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 120 0 1 {name=l29 lab=DNB1}
C {lab_pin.sym} 820 180 0 1 {name=l30 lab=WLW}
C {lab_pin.sym} 780 150 0 0 {name=l31 lab=DN1}
C {lab_pin.sym} 820 150 0 1 {name=l32 lab=VSS}
T {stored states}  0 260 0 0 0.25 0.25 {}
T {Only the low node of each latch is set, so the state holds at any supply. Shorting DN0 to WLRW instead,
as if MN1 always held it, made a false latch that the strong cell PMOS holds at VDD against the driver.} 0 290 0 0 0.2 0.2 {}
C {code.sym} 0 360 0 0 {name=states only_toplevel=false value=".ic v(DN0)=0 v(DNB1)=0"}
