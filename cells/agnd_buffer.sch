v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {agnd_buffer -- folded-cascode follower holding AGND at VDD/2} 0 -720 0 0 0.5 0.5 {}
T {The folded-cascode stage drives a source follower MF, so a DC load on AGND
moves only the follower's VGS, which the stage's gain divides down.
MF sits in an isolated p-well tied to AGND: no body effect, so its gate
stays 0.6 V below VDD at ss, 3.0 V. M1 and M2 share an n-well tied to TAIL.} 0 -670 0 0 0.25 0.25 {}
T {R1, R2 rppd 0.5u/500u, about 260 kohm each: 6 uA divider} 0 -560 0 0 0.25 0.25 {}
T {MB 2u/4u is the NB unit (10 uA) into MP 12u/2u, the local pMOS reference} 0 -540 0 0 0.25 0.25 {}
T {MV 6u/2u into MVN 1u/16u: 5 uA, VNC near 1.9 V, 0.2 V above the sinks' saturation} 0 -520 0 0 0.25 0.25 {}
T {MT 12u/2u: 10 uA tail. M1, M2 8u/4u: low gm sets the unity-gain frequency near 1 MHz} 0 -500 0 0 0.25 0.25 {}
T {M3, M4 4u/4u: 20 uA folding sinks, 10 uA left in each cascode branch} 0 -480 0 0 0.25 0.25 {}
T {MS 6u/4u: 30 uA, so MF still carries 10 uA when AGND sinks 20 uA} 0 -460 0 0 0.25 0.25 {}
T {CF 3.8 pF on GATE is the dominant pole, the 10 pF AGND load the second} 0 -440 0 0 0.25 0.25 {}
C {iopin.sym} 40 -290 0 0 {name=p1 lab=AGND}
C {iopin.sym} 40 -260 0 0 {name=p2 lab=NB}
C {iopin.sym} 40 -230 0 0 {name=p3 lab=VDD}
C {iopin.sym} 40 -200 0 0 {name=p4 lab=VSS}
C {sg13g2_pr/rppd.sym} 100 -380 0 0 {name=R1 w=0.5e-6 l=500e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 -410 0 1 {name=p5 lab=VDD}
C {lab_pin.sym} 100 -350 0 1 {name=p6 lab=REF}
C {sg13g2_pr/rppd.sym} 100 -100 0 0 {name=R2 w=0.5e-6 l=500e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 -130 0 1 {name=p7 lab=REF}
C {lab_pin.sym} 100 -70 0 1 {name=p8 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 60 0 0 {name=MB l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
ad=0.68p as=0.68p pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps m=@m"}
C {lab_pin.sym} 220 30 0 1 {name=p9 lab=PBIAS}
C {lab_pin.sym} 180 60 0 0 {name=p10 lab=NB}
C {lab_pin.sym} 220 60 0 1 {name=p11 lab=VSS}
C {lab_pin.sym} 220 90 0 1 {name=p12 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -250 0 0 {name=MP l=2u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
ad=4.08p as=4.08p pd=24.68u ps=24.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps m=@m"}
C {lab_pin.sym} 220 -280 0 1 {name=p13 lab=VDD}
C {lab_pin.sym} 180 -250 0 0 {name=p14 lab=PBIAS}
C {lab_pin.sym} 220 -250 0 1 {name=p15 lab=VDD}
C {lab_pin.sym} 220 -220 0 1 {name=p16 lab=PBIAS}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -250 0 0 {name=MV l=2u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
ad=2.04p as=2.04p pd=12.68u ps=12.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps m=@m"}
C {lab_pin.sym} 320 -280 0 1 {name=p17 lab=VDD}
C {lab_pin.sym} 280 -250 0 0 {name=p18 lab=PBIAS}
C {lab_pin.sym} 320 -250 0 1 {name=p19 lab=VDD}
C {lab_pin.sym} 320 -220 0 1 {name=p20 lab=VNC}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 60 0 0 {name=MVN l=16u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
ad=0.34p as=0.34p pd=2.68u ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps m=@m"}
C {lab_pin.sym} 320 30 0 1 {name=p21 lab=VNC}
C {lab_pin.sym} 280 60 0 0 {name=p22 lab=VNC}
C {lab_pin.sym} 320 60 0 1 {name=p23 lab=VSS}
C {lab_pin.sym} 320 90 0 1 {name=p24 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -250 0 0 {name=MT l=2u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
ad=4.08p as=4.08p pd=24.68u ps=24.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps m=@m"}
C {lab_pin.sym} 520 -280 0 1 {name=p25 lab=VDD}
C {lab_pin.sym} 480 -250 0 0 {name=p26 lab=PBIAS}
C {lab_pin.sym} 520 -250 0 1 {name=p27 lab=VDD}
C {lab_pin.sym} 520 -220 0 1 {name=p28 lab=TAIL}
C {sg13g2_pr/sg13_hv_pmos.sym} 450 -130 0 0 {name=M1 l=4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
ad=2.72p as=2.72p pd=16.68u ps=16.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps m=@m"}
C {lab_pin.sym} 470 -160 0 1 {name=p29 lab=TAIL}
C {lab_pin.sym} 430 -130 0 0 {name=p30 lab=REF}
C {lab_pin.sym} 470 -130 0 1 {name=p31 lab=TAIL}
C {lab_pin.sym} 470 -100 0 1 {name=p32 lab=FOLDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -130 0 0 {name=M2 l=4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
ad=2.72p as=2.72p pd=16.68u ps=16.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps m=@m"}
C {lab_pin.sym} 620 -160 0 1 {name=p33 lab=TAIL}
C {lab_pin.sym} 580 -130 0 0 {name=p34 lab=AGND}
C {lab_pin.sym} 620 -130 0 1 {name=p35 lab=TAIL}
C {lab_pin.sym} 620 -100 0 1 {name=p36 lab=FOLDB}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 60 0 0 {name=M3 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
ad=1.36p as=1.36p pd=8.68u ps=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps m=@m"}
C {lab_pin.sym} 720 30 0 1 {name=p37 lab=FOLDA}
C {lab_pin.sym} 680 60 0 0 {name=p38 lab=NB}
C {lab_pin.sym} 720 60 0 1 {name=p39 lab=VSS}
C {lab_pin.sym} 720 90 0 1 {name=p40 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 850 60 0 0 {name=M4 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
ad=1.36p as=1.36p pd=8.68u ps=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps m=@m"}
C {lab_pin.sym} 870 30 0 1 {name=p41 lab=FOLDB}
C {lab_pin.sym} 830 60 0 0 {name=p42 lab=NB}
C {lab_pin.sym} 870 60 0 1 {name=p43 lab=VSS}
C {lab_pin.sym} 870 90 0 1 {name=p44 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 -40 0 0 {name=M5 l=2u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
ad=2.72p as=2.72p pd=16.68u ps=16.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps m=@m"}
C {lab_pin.sym} 720 -70 0 1 {name=p45 lab=MIRROR}
C {lab_pin.sym} 680 -40 0 0 {name=p46 lab=VNC}
C {lab_pin.sym} 720 -40 0 1 {name=p47 lab=VSS}
C {lab_pin.sym} 720 -10 0 1 {name=p48 lab=FOLDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 850 -40 0 0 {name=M6 l=2u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
ad=2.72p as=2.72p pd=16.68u ps=16.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps m=@m"}
C {lab_pin.sym} 870 -70 0 1 {name=p49 lab=GATE}
C {lab_pin.sym} 830 -40 0 0 {name=p50 lab=VNC}
C {lab_pin.sym} 870 -40 0 1 {name=p51 lab=VSS}
C {lab_pin.sym} 870 -10 0 1 {name=p52 lab=FOLDB}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -250 0 0 {name=M7 l=2u w=24u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
ad=8.16p as=8.16p pd=48.68u ps=48.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps m=@m"}
C {lab_pin.sym} 720 -280 0 1 {name=p53 lab=VDD}
C {lab_pin.sym} 680 -250 0 0 {name=p54 lab=MIRROR}
C {lab_pin.sym} 720 -250 0 1 {name=p55 lab=VDD}
C {lab_pin.sym} 720 -220 0 1 {name=p56 lab=MIRROR}
C {sg13g2_pr/sg13_hv_pmos.sym} 850 -250 0 0 {name=M8 l=2u w=24u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
ad=8.16p as=8.16p pd=48.68u ps=48.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps m=@m"}
C {lab_pin.sym} 870 -280 0 1 {name=p57 lab=VDD}
C {lab_pin.sym} 830 -250 0 0 {name=p58 lab=MIRROR}
C {lab_pin.sym} 870 -250 0 1 {name=p59 lab=VDD}
C {lab_pin.sym} 870 -220 0 1 {name=p60 lab=GATE}
C {sg13g2_pr/sg13_hv_nmos.sym} 1050 -250 0 0 {name=MF l=1u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
ad=6.8p as=6.8p pd=40.68u ps=40.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps m=@m"}
C {lab_pin.sym} 1070 -280 0 1 {name=p61 lab=VDD}
C {lab_pin.sym} 1030 -250 0 0 {name=p62 lab=GATE}
C {lab_pin.sym} 1070 -250 0 1 {name=p63 lab=AGND}
C {lab_pin.sym} 1070 -220 0 1 {name=p64 lab=AGND}
C {sg13g2_pr/sg13_hv_nmos.sym} 1050 60 0 0 {name=MS l=4u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
ad=2.04p as=2.04p pd=12.68u ps=12.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps m=@m"}
C {lab_pin.sym} 1070 30 0 1 {name=p65 lab=AGND}
C {lab_pin.sym} 1030 60 0 0 {name=p66 lab=NB}
C {lab_pin.sym} 1070 60 0 1 {name=p67 lab=VSS}
C {lab_pin.sym} 1070 90 0 1 {name=p68 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 950 -120 0 0 {name=CF model=cap_cmim w=50e-6 l=50e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 950 -150 0 1 {name=p69 lab=GATE}
C {lab_pin.sym} 950 -90 0 1 {name=p70 lab=VSS}
