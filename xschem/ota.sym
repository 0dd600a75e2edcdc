v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=X1"
}
V {}
S {}
E {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=INP dir=inout}
B 5 -82.5 -12.5 -77.5 -7.5 {name=INN dir=inout}
B 5 77.5 -32.5 82.5 -27.5 {name=OUT dir=inout}
B 5 -82.5 7.5 -77.5 12.5 {name=EN dir=inout}
B 5 -82.5 27.5 -77.5 32.5 {name=IBIAS dir=inout}
B 5 77.5 -12.5 82.5 -7.5 {name=VDD dir=inout}
B 5 77.5 7.5 82.5 12.5 {name=VSS dir=inout}
L 4 -60 -50 60 -50 {}
L 4 60 -50 60 50 {}
L 4 60 50 -60 50 {}
L 4 -60 50 -60 -50 {}
L 4 -80 -30 -60 -30 {}
T {INP} -55 -35 0 0 0.15 0.15 {}
L 4 -80 -10 -60 -10 {}
T {INN} -55 -15 0 0 0.15 0.15 {}
L 4 -80 10 -60 10 {}
T {EN} -55 5 0 0 0.15 0.15 {}
L 4 -80 30 -60 30 {}
T {IBIAS} -55 25 0 0 0.15 0.15 {}
L 4 60 -30 80 -30 {}
T {OUT} 25 -35 0 0 0.15 0.15 {}
L 4 60 -10 80 -10 {}
T {VDD} 25 -15 0 0 0.15 0.15 {}
L 4 60 10 80 10 {}
T {VSS} 25 5 0 0 0.15 0.15 {}
T {@symname} -30 -65 0 0 0.2 0.2 {}
T {@name} -30 55 0 0 0.2 0.2 {}
