v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=X1"
}
V {}
S {}
E {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=BL dir=inout}
B 5 -82.5 -22.5 -77.5 -17.5 {name=BLB dir=inout}
B 5 -82.5 -2.5 -77.5 2.5 {name=WLRW dir=inout}
B 5 -82.5 17.5 -77.5 22.5 {name=WLW dir=inout}
B 5 77.5 -42.5 82.5 -37.5 {name=VDD dir=inout}
B 5 77.5 17.5 82.5 22.5 {name=VSS dir=inout}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 0 -60 0 {}
L 4 -80 20 -60 20 {}
L 4 60 -40 80 -40 {}
L 4 60 20 80 20 {}
T {BL} -55 -45 0 0 0.15 0.15 {}
T {BLB} -55 -25 0 0 0.15 0.15 {}
T {WLRW} -55 -5 0 0 0.15 0.15 {}
T {WLW} -55 15 0 0 0.15 0.15 {}
T {VDD} 25 -45 0 0 0.15 0.15 {}
T {VSS} 25 15 0 0 0.15 0.15 {}
T {@symname} -30 -75 0 0 0.2 0.2 {}
T {@name} -30 65 0 0 0.2 0.2 {}
