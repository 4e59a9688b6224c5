v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {range_driver -- rail-to-rail range lines for the banks} 0 -520 0 0 0.5 0.5 {}
T {Two inverters in series: RANGE_L is the complement, RANGE_H the
buffered level. The lines are static, so the stages are sized only to
charge about 1 pF of switch gates within a microsecond.} 0 -470 0 0 0.25 0.25 {}
T {pMOS 3 times wider than nMOS for a mid-rail trip point} 360 -330 0 0 0.25 0.25 {}
C {iopin.sym} 40 -380 0 0 {name=p1 lab=RANGE}
C {iopin.sym} 40 -350 0 0 {name=p2 lab=RANGE_H}
C {iopin.sym} 40 -320 0 0 {name=p3 lab=RANGE_L}
C {iopin.sym} 40 -290 0 0 {name=p4 lab=VDD}
C {iopin.sym} 40 -260 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -240 0 0 {name=MP1 l=0.45u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
ad=1.02p as=1.02p pd=6.68u ps=6.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps m=@m"}
C {lab_pin.sym} 220 -270 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 220 -240 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} 180 -240 0 0 {name=l3 lab=RANGE}
C {lab_pin.sym} 220 -210 0 1 {name=l4 lab=RANGE_L}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -140 0 0 {name=MN1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
ad=0.34p as=0.34p pd=2.68u ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps m=@m"}
C {lab_pin.sym} 220 -170 0 1 {name=l5 lab=RANGE_L}
C {lab_pin.sym} 180 -140 0 0 {name=l6 lab=RANGE}
C {lab_pin.sym} 220 -110 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 220 -140 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -240 0 0 {name=MP2 l=0.45u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
ad=2.04p as=2.04p pd=12.68u ps=12.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps m=@m"}
C {lab_pin.sym} 420 -270 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 420 -240 0 1 {name=l10 lab=VDD}
C {lab_pin.sym} 380 -240 0 0 {name=l11 lab=RANGE_L}
C {lab_pin.sym} 420 -210 0 1 {name=l12 lab=RANGE_H}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -140 0 0 {name=MN2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
ad=0.68p as=0.68p pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps m=@m"}
C {lab_pin.sym} 420 -170 0 1 {name=l13 lab=RANGE_H}
C {lab_pin.sym} 380 -140 0 0 {name=l14 lab=RANGE_L}
C {lab_pin.sym} 420 -110 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 420 -140 0 1 {name=l16 lab=VSS}
