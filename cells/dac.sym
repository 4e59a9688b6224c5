v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
L 4 -80 -100 80 -100 {}
L 4 80 -100 80 100 {}
L 4 80 100 -80 100 {}
L 4 -80 100 -80 -100 {}
L 4 -100 -80 -80 -80 {}
L 4 -100 -60 -80 -60 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 0 -80 0 {}
L 4 -100 20 -80 20 {}
L 4 -100 60 -80 60 {}
L 4 80 -20 100 -20 {}
L 4 80 20 100 20 {}
L 4 -20 100 -20 120 {}
L 4 -20 -120 -20 -100 {}
L 4 20 -120 20 -100 {}
L 4 20 100 20 120 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=TRIM5 dir=inout}
B 5 -102.5 -62.5 -97.5 -57.5 {name=TRIM4 dir=inout}
B 5 -102.5 -42.5 -97.5 -37.5 {name=TRIM3 dir=inout}
B 5 -102.5 -22.5 -97.5 -17.5 {name=TRIM2 dir=inout}
B 5 -102.5 -2.5 -97.5 2.5 {name=TRIM1 dir=inout}
B 5 -102.5 17.5 -97.5 22.5 {name=TRIM0 dir=inout}
B 5 -102.5 57.5 -97.5 62.5 {name=AGND dir=inout}
B 5 97.5 -22.5 102.5 -17.5 {name=VSP dir=inout}
B 5 97.5 17.5 102.5 22.5 {name=VSN dir=inout}
B 5 -22.5 117.5 -17.5 122.5 {name=NB dir=inout}
B 5 -22.5 -122.5 -17.5 -117.5 {name=PB dir=inout}
B 5 17.5 -122.5 22.5 -117.5 {name=VDD dir=inout}
B 5 17.5 117.5 22.5 122.5 {name=VSS dir=inout}
T {TRIM5} -75 -87 0 0 0.15 0.15 {}
T {TRIM4} -75 -67 0 0 0.15 0.15 {}
T {TRIM3} -75 -47 0 0 0.15 0.15 {}
T {TRIM2} -75 -27 0 0 0.15 0.15 {}
T {TRIM1} -75 -7 0 0 0.15 0.15 {}
T {TRIM0} -75 13 0 0 0.15 0.15 {}
T {AGND} -75 53 0 0 0.15 0.15 {}
T {VSP} 50 -27 0 0 0.15 0.15 {}
T {VSN} 50 13 0 0 0.15 0.15 {}
T {NB} -28 85 0 0 0.15 0.15 {}
T {PB} -28 -97 0 0 0.15 0.15 {}
T {VDD} 12 -97 0 0 0.15 0.15 {}
T {VSS} 12 85 0 0 0.15 0.15 {}
T {@symname} -30 -40 0 0 0.25 0.25 {}
T {@name} 85 -95 0 0 0.2 0.2 {}
