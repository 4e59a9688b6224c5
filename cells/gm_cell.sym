v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname scale=@scale lscale=@lscale"
template="name=x1 scale=1 lscale=1"}
V {}
S {}
E {}
L 4 -40 -40 -40 40 {}
L 4 -40 -40 40 0 {}
L 4 -40 40 40 0 {}
L 4 -60 0 -40 0 {}
L 4 40 0 60 0 {}
L 4 0 -60 0 -20 {}
L 4 0 20 0 60 {}
L 4 -20 -60 -20 -30 {}
L 4 -20 30 -20 60 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=IN dir=inout}
B 5 57.5 -2.5 62.5 2.5 {name=OUT dir=inout}
B 5 -2.5 -62.5 2.5 -57.5 {name=VGP dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=VGN dir=inout}
B 5 -22.5 -62.5 -17.5 -57.5 {name=VDD dir=inout}
B 5 -22.5 57.5 -17.5 62.5 {name=VSS dir=inout}
T {@symname} -35 -8 0 0 0.2 0.2 {}
T {@name} 45 -30 0 0 0.2 0.2 {}
