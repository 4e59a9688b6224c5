v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname fixed=@fixed switched=@switched units=@units"
template="name=x1 fixed=1p switched=3p units=1"}
V {}
S {}
E {}
B 4 -40 -40 40 40 {}
L 4 0 -60 0 -40 {}
L 4 0 40 0 60 {}
L 4 -60 0 -40 0 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=TOP dir=inout}
B 5 -62.5 -2.5 -57.5 2.5 {name=RANGE_H dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
T {@symname} -30 -8 0 0 0.2 0.2 {}
T {@name} 45 -35 0 0 0.2 0.2 {}
T {@fixed + @switched} 45 20 0 0 0.2 0.2 {}
