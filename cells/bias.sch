v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias -- IBIAS reference and the NB and PB gate lines} 0 -520 0 0 0.5 0.5 {}
T {M1 is diode-connected through R1, so the IBIAS pad and the NB line
to every block stay separate nets. R1 and C1 filter the line.} 0 -470 0 0 0.25 0.25 {}
T {M1 2u/4u is the nMOS unit: every block mirrors 10 uA per 2u/4u.
VGS 1.23 V at tt: the IBIAS source must leave 1.3 V at the pin} 400 -330 0 0 0.25 0.25 {}
T {R1 20 kohm and C1 2 pF: pole near 2 MHz} 400 -260 0 0 0.25 0.25 {}
T {M2 2u/4u copies 10 uA into the pMOS reference} 400 -170 0 0 0.25 0.25 {}
T {M3 6u/4u is the pMOS unit: every block mirrors 10 uA per 6u/4u.
VSG 1.34 V at tt leaves M2 about 2 V of drain headroom} 400 -40 0 0 0.25 0.25 {}
C {iopin.sym} 40 -290 0 0 {name=p1 lab=IBIAS}
C {iopin.sym} 40 -260 0 0 {name=p2 lab=NB}
C {iopin.sym} 40 -230 0 0 {name=p3 lab=PB}
C {iopin.sym} 40 -200 0 0 {name=p4 lab=VDD}
C {iopin.sym} 40 -170 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -300 0 0 {name=M1 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
ad=0.68p as=0.68p pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps m=@m"}
C {lab_pin.sym} 220 -330 0 1 {name=p6 lab=IBIAS}
C {lab_pin.sym} 180 -300 0 0 {name=p7 lab=NB}
C {lab_pin.sym} 220 -300 0 1 {name=p8 lab=VSS}
C {lab_pin.sym} 220 -270 0 1 {name=p9 lab=VSS}
C {sg13g2_pr/rppd.sym} 320 -300 0 0 {name=R1 w=0.5e-6 l=38e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 -330 0 1 {name=p10 lab=IBIAS}
C {lab_pin.sym} 320 -270 0 1 {name=p11 lab=NB}
C {sg13g2_pr/cap_cmim.sym} 320 -210 0 0 {name=C1 model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 320 -240 0 1 {name=p12 lab=NB}
C {lab_pin.sym} 320 -180 0 1 {name=p13 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -150 0 0 {name=M2 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
ad=0.68p as=0.68p pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps m=@m"}
C {lab_pin.sym} 220 -180 0 1 {name=p14 lab=PB}
C {lab_pin.sym} 180 -150 0 0 {name=p15 lab=NB}
C {lab_pin.sym} 220 -150 0 1 {name=p16 lab=VSS}
C {lab_pin.sym} 220 -120 0 1 {name=p17 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -40 0 0 {name=M3 l=4u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
ad=2.04p as=2.04p pd=12.68u ps=12.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps m=@m"}
C {lab_pin.sym} 220 -70 0 1 {name=p18 lab=VDD}
C {lab_pin.sym} 180 -40 0 0 {name=p19 lab=PB}
C {lab_pin.sym} 220 -40 0 1 {name=p20 lab=VDD}
C {lab_pin.sym} 220 -10 0 1 {name=p21 lab=PB}
