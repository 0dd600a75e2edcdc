v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {array_foot.sch  array low rail footer and standby clamp} 0 -400 0 0 0.4 0.4 {}
C {iopin.sym} 40 -340 0 0 {name=p1 lab=EN}
C {iopin.sym} 40 -320 0 0 {name=p2 lab=VSSA}
C {iopin.sym} 40 -300 0 0 {name=p3 lab=VDD}
C {iopin.sym} 40 -280 0 0 {name=p4 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MF l=0.13u w=40u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l1 lab=VSSA}
C {lab_pin.sym} 220 30 0 1 {name=l2 lab=VSS}
C {lab_pin.sym} 180 0 0 0 {name=l3 lab=EN}
C {lab_pin.sym} 220 0 0 1 {name=l4 lab=VSS}
T {awake: 16 cell currents at ff within 5 mV} 290 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MC l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=VSSA}
C {lab_pin.sym} 420 30 0 1 {name=l6 lab=VSS}
C {lab_pin.sym} 380 0 0 0 {name=l7 lab=VSSA}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=VSS}
T {standby clamp: VSSA rises until it carries the array leakage} 490 -20 0 0 0.2 0.2 {}
