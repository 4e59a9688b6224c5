v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {out_buffer -- two-stage Miller follower driving one output pin} 0 -620 0 0 0.5 0.5 {}
T {OUT returns to M1, the input device on the diode side of the mirror,
so IN drives the high-gain side and the follower is non-inverting.
M1 and M2 each sit in their own n-well tied to TAIL.} 0 -570 0 0 0.25 0.25 {}
T {MB 2u/4u is the NB unit (10 uA) into MP 12u/2u, the local pMOS reference} 0 -480 0 0 0.25 0.25 {}
T {MT 48u/2u: 40 uA tail, wide so it stays saturated at ss, 3.0 V} 0 -460 0 0 0.25 0.25 {}
T {M1, M2 48u/2u: 96 um2 each for offset and noise} 0 -440 0 0 0.25 0.25 {}
T {M3, M4 8u/8u: long mirror with low gm, the larger offset share} 0 -420 0 0 0.25 0.25 {}
T {M5 40u/8u carries 100 uA at the mirror's current density, for no systematic offset} 0 -400 0 0 0.25 0.25 {}
T {M6 120u/2u: 100 uA second stage} 0 -380 0 0 0.25 0.25 {}
T {CC 5.4 pF with RZ 8 kohm above 1/gm5: zero in the left half plane} 0 -360 0 0 0.25 0.25 {}
C {iopin.sym} 40 -290 0 0 {name=p1 lab=IN}
C {iopin.sym} 40 -260 0 0 {name=p2 lab=OUT}
C {iopin.sym} 40 -230 0 0 {name=p3 lab=NB}
C {iopin.sym} 40 -200 0 0 {name=p4 lab=VDD}
C {iopin.sym} 40 -170 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -60 0 0 {name=MB l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
ad=0.68p as=0.68p pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps m=@m"}
C {lab_pin.sym} 220 -90 0 1 {name=p6 lab=PBIAS}
C {lab_pin.sym} 180 -60 0 0 {name=p7 lab=NB}
C {lab_pin.sym} 220 -60 0 1 {name=p8 lab=VSS}
C {lab_pin.sym} 220 -30 0 1 {name=p9 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -250 0 0 {name=MP l=2u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
ad=4.08p as=4.08p pd=24.68u ps=24.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps m=@m"}
C {lab_pin.sym} 220 -280 0 1 {name=p10 lab=VDD}
C {lab_pin.sym} 180 -250 0 0 {name=p11 lab=PBIAS}
C {lab_pin.sym} 220 -250 0 1 {name=p12 lab=VDD}
C {lab_pin.sym} 220 -220 0 1 {name=p13 lab=PBIAS}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -250 0 0 {name=MT l=2u w=48u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
ad=16.32p as=16.32p pd=96.68u ps=96.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps m=@m"}
C {lab_pin.sym} 420 -280 0 1 {name=p14 lab=VDD}
C {lab_pin.sym} 380 -250 0 0 {name=p15 lab=PBIAS}
C {lab_pin.sym} 420 -250 0 1 {name=p16 lab=VDD}
C {lab_pin.sym} 420 -220 0 1 {name=p17 lab=TAIL}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -120 0 0 {name=M1 l=2u w=48u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
ad=16.32p as=16.32p pd=96.68u ps=96.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps m=@m"}
C {lab_pin.sym} 420 -150 0 1 {name=p18 lab=TAIL}
C {lab_pin.sym} 380 -120 0 0 {name=p19 lab=OUT}
C {lab_pin.sym} 420 -120 0 1 {name=p20 lab=TAIL}
C {lab_pin.sym} 420 -90 0 1 {name=p21 lab=MIRROR}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -120 0 0 {name=M2 l=2u w=48u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
ad=16.32p as=16.32p pd=96.68u ps=96.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps m=@m"}
C {lab_pin.sym} 620 -150 0 1 {name=p22 lab=TAIL}
C {lab_pin.sym} 580 -120 0 0 {name=p23 lab=IN}
C {lab_pin.sym} 620 -120 0 1 {name=p24 lab=TAIL}
C {lab_pin.sym} 620 -90 0 1 {name=p25 lab=FIRST}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 10 0 0 {name=M3 l=8u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
ad=2.72p as=2.72p pd=16.68u ps=16.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps m=@m"}
C {lab_pin.sym} 420 -20 0 1 {name=p26 lab=MIRROR}
C {lab_pin.sym} 380 10 0 0 {name=p27 lab=MIRROR}
C {lab_pin.sym} 420 10 0 1 {name=p28 lab=VSS}
C {lab_pin.sym} 420 40 0 1 {name=p29 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 10 0 0 {name=M4 l=8u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
ad=2.72p as=2.72p pd=16.68u ps=16.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps m=@m"}
C {lab_pin.sym} 620 -20 0 1 {name=p30 lab=FIRST}
C {lab_pin.sym} 580 10 0 0 {name=p31 lab=MIRROR}
C {lab_pin.sym} 620 10 0 1 {name=p32 lab=VSS}
C {lab_pin.sym} 620 40 0 1 {name=p33 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -250 0 0 {name=M6 l=2u w=120u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
ad=40.8p as=40.8p pd=240.68u ps=240.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps m=@m"}
C {lab_pin.sym} 820 -280 0 1 {name=p34 lab=VDD}
C {lab_pin.sym} 780 -250 0 0 {name=p35 lab=PBIAS}
C {lab_pin.sym} 820 -250 0 1 {name=p36 lab=VDD}
C {lab_pin.sym} 820 -220 0 1 {name=p37 lab=OUT}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 10 0 0 {name=M5 l=8u w=40u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
ad=13.6p as=13.6p pd=80.68u ps=80.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps m=@m"}
C {lab_pin.sym} 820 -20 0 1 {name=p38 lab=OUT}
C {lab_pin.sym} 780 10 0 0 {name=p39 lab=FIRST}
C {lab_pin.sym} 820 10 0 1 {name=p40 lab=VSS}
C {lab_pin.sym} 820 40 0 1 {name=p41 lab=VSS}
C {sg13g2_pr/rppd.sym} 700 -180 0 0 {name=RZ w=1e-6 l=30e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 -210 0 1 {name=p42 lab=FIRST}
C {lab_pin.sym} 700 -150 0 1 {name=p43 lab=ZERO}
C {sg13g2_pr/cap_cmim.sym} 700 -80 0 0 {name=CC model=cap_cmim w=60e-6 l=60e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 -110 0 1 {name=p44 lab=ZERO}
C {lab_pin.sym} 700 -50 0 1 {name=p45 lab=OUT}
