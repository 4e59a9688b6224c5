v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
L 4 -60 -60 -60 60 {}
L 4 -60 -60 60 0 {}
L 4 -60 60 60 0 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 20 -60 20 {}
L 4 60 0 80 0 {}
L 4 -20 -80 -20 -40 {}
L 4 20 -80 20 -20 {}
L 4 -20 40 -20 80 {}
L 4 20 20 20 80 {}
L 4 0 40 0 80 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=VSN dir=inout}
B 5 -82.5 17.5 -77.5 22.5 {name=AGND dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=VGN dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=NB dir=inout}
B 5 -22.5 -82.5 -17.5 -77.5 {name=PB dir=inout}
B 5 17.5 -82.5 22.5 -77.5 {name=VDD dir=inout}
B 5 -22.5 77.5 -17.5 82.5 {name=VSS dir=inout}
T {VSN} -55 -27 0 0 0.15 0.15 {}
T {AGND} -55 13 0 0 0.15 0.15 {}
T {VGN} 35 -15 0 0 0.15 0.15 {}
T {@symname} -50 -8 0 0 0.2 0.2 {}
T {@name} 45 -40 0 0 0.2 0.2 {}
