v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {logic_switch.sch  header switch of the switched logic supply} 0 -400 0 0 0.4 0.4 {}
C {iopin.sym} 40 -340 0 0 {name=p1 lab=SLEEP}
C {iopin.sym} 40 -320 0 0 {name=p2 lab=VDDL}
C {iopin.sym} 40 -300 0 0 {name=p3 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MH l=0.3u w=48u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 220 30 0 1 {name=l2 lab=VDDL}
C {lab_pin.sym} 180 0 0 0 {name=l3 lab=SLEEP}
C {lab_pin.sym} 220 0 0 1 {name=l4 lab=VDD}
T {about 100 Ohm at ss, -40 C, 1.08 V; 0.3 um long for 1.2 nA/um off at ff, 105 C} 290 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=CD model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 1 {name=l5 lab=VDDL}
C {lab_pin.sym} 600 30 0 1 {name=l6 lab=VDD}
T {0.6 pF over the logic against the dip at each clock edge; across the switch, so the wake draws no charge for it} 640 -20 0 0 0.2 0.2 {}
