v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
B 4 -60 -60 60 60 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 40 -60 40 {}
L 4 60 -40 80 -40 {}
L 4 60 40 80 40 {}
L 4 -20 -80 -20 -60 {}
L 4 20 -80 20 -60 {}
L 4 -20 60 -20 80 {}
L 4 20 60 20 80 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=P dir=inout}
B 5 -82.5 37.5 -77.5 42.5 {name=N dir=inout}
B 5 77.5 -42.5 82.5 -37.5 {name=SENSEP dir=inout}
B 5 77.5 37.5 82.5 42.5 {name=SENSEN dir=inout}
B 5 -22.5 -82.5 -17.5 -77.5 {name=VGP dir=inout}
B 5 -22.5 77.5 -17.5 82.5 {name=VGN dir=inout}
B 5 17.5 -82.5 22.5 -77.5 {name=VDD dir=inout}
B 5 17.5 77.5 22.5 82.5 {name=VSS dir=inout}
T {@symname} -30 -8 0 0 0.2 0.2 {}
T {@name} 65 -75 0 0 0.2 0.2 {}
