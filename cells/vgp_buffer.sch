v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vgp_buffer -- VGP line driver with a replica composite} 0 -720 0 0 0.5 0.5 {}
T {The replica is the upper composite of gm_cell with its input gate at VSP.
The loop raises VGP until the replica carries 0.1 uA, so VGP - VSP is the
composite threshold plus a small fixed term. AGND is not used: VSP already
sits on AGND through the DAC string.} 0 -670 0 0 0.25 0.25 {}
C {iopin.sym} 40 -540 0 0 {name=p1 lab=VSP}
C {iopin.sym} 40 -510 0 0 {name=p2 lab=AGND}
C {iopin.sym} 40 -480 0 0 {name=p3 lab=VGP}
C {iopin.sym} 40 -450 0 0 {name=p4 lab=NB}
C {iopin.sym} 40 -420 0 0 {name=p5 lab=PB}
C {iopin.sym} 40 -390 0 0 {name=p6 lab=VDD}
C {iopin.sym} 40 -360 0 0 {name=p7 lab=VSS}
T {Reference density: 10 uA into 10 x (6/4), then 1 uA into 10 x (2/4),
so NREF is the gate of a 2/4 nMOS at 0.1 uA} 200 -560 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 220 -420 0 0 {name=MREF1 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
ad=0.68p as=0.68p pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps m=@m"}
C {lab_pin.sym} 240 -450 0 1 {name=p8 lab=PDIODE}
C {lab_pin.sym} 200 -420 0 0 {name=p9 lab=NB}
C {lab_pin.sym} 240 -390 0 1 {name=p10 lab=VSS}
C {lab_pin.sym} 240 -420 0 1 {name=p11 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 220 -300 0 0 {name=MREF2 l=4u w=60u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
ad=20.4p as=20.4p pd=120.68u ps=120.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps m=@m"}
C {lab_pin.sym} 240 -330 0 1 {name=p12 lab=VDD}
C {lab_pin.sym} 200 -300 0 0 {name=p13 lab=PDIODE}
C {lab_pin.sym} 240 -270 0 1 {name=p14 lab=PDIODE}
C {lab_pin.sym} 240 -300 0 1 {name=p15 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 380 -300 0 0 {name=MREF3 l=4u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
ad=2.04p as=2.04p pd=12.68u ps=12.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps m=@m"}
C {lab_pin.sym} 400 -330 0 1 {name=p16 lab=VDD}
C {lab_pin.sym} 360 -300 0 0 {name=p17 lab=PDIODE}
C {lab_pin.sym} 400 -270 0 1 {name=p18 lab=NREF}
C {lab_pin.sym} 400 -300 0 1 {name=p19 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 380 -180 0 0 {name=MREF4 l=4u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
ad=6.8p as=6.8p pd=40.68u ps=40.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps m=@m"}
C {lab_pin.sym} 400 -210 0 1 {name=p20 lab=NREF}
C {lab_pin.sym} 360 -180 0 0 {name=p21 lab=NREF}
C {lab_pin.sym} 400 -150 0 1 {name=p22 lab=VSS}
C {lab_pin.sym} 400 -180 0 1 {name=p23 lab=VSS}
T {Replica: same parameters as M1 and M2 of gm_cell,
bodies at the composite source as in the cell} 560 -560 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 580 -420 0 0 {name=MR1 l=gm_ln w=gm_wn ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
ad='gm_wn*0.34u' as='gm_wn*0.34u' pd='2*(gm_wn+0.34u)' ps='2*(gm_wn+0.34u)'
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps m=@m"}
C {lab_pin.sym} 600 -450 0 1 {name=p24 lab=VDD}
C {lab_pin.sym} 560 -420 0 0 {name=p25 lab=VGP}
C {lab_pin.sym} 600 -390 0 1 {name=p26 lab=UPPER}
C {lab_pin.sym} 600 -420 0 1 {name=p27 lab=UPPER}
C {sg13g2_pr/sg13_hv_pmos.sym} 580 -300 0 0 {name=MR2 l=gm_lp w=gm_wp ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
ad='gm_wp*0.34u' as='gm_wp*0.34u' pd='2*(gm_wp+0.34u)' ps='2*(gm_wp+0.34u)'
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps m=@m"}
C {lab_pin.sym} 600 -330 0 1 {name=p28 lab=UPPER}
C {lab_pin.sym} 560 -300 0 0 {name=p29 lab=VSP}
C {lab_pin.sym} 600 -270 0 1 {name=p30 lab=SENSE}
C {lab_pin.sym} 600 -300 0 1 {name=p31 lab=UPPER}
T {Sense diode 2/4 matches
MREF4 at equal density} 560 -230 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 580 -140 0 0 {name=MSENSE l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
ad=0.68p as=0.68p pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps m=@m"}
C {lab_pin.sym} 600 -170 0 1 {name=p32 lab=SENSE}
C {lab_pin.sym} 560 -140 0 0 {name=p33 lab=SENSE}
C {lab_pin.sym} 600 -110 0 1 {name=p34 lab=VSS}
C {lab_pin.sym} 600 -140 0 1 {name=p35 lab=VSS}
T {First stage: pMOS pair for inputs near 0.6 V,
10 uA tail, bodies at TAIL for headroom at 3.0 V} 800 -560 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -440 0 0 {name=MTAIL l=4u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
ad=2.04p as=2.04p pd=12.68u ps=12.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps m=@m"}
C {lab_pin.sym} 920 -470 0 1 {name=p36 lab=VDD}
C {lab_pin.sym} 880 -440 0 0 {name=p37 lab=PB}
C {lab_pin.sym} 920 -410 0 1 {name=p38 lab=TAIL}
C {lab_pin.sym} 920 -440 0 1 {name=p39 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 -320 0 0 {name=MIN1 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
ad=1.36p as=1.36p pd=8.68u ps=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps m=@m"}
C {lab_pin.sym} 860 -350 0 1 {name=p40 lab=TAIL}
C {lab_pin.sym} 820 -320 0 0 {name=p41 lab=SENSE}
C {lab_pin.sym} 860 -290 0 1 {name=p42 lab=MIRROR}
C {lab_pin.sym} 860 -320 0 1 {name=p43 lab=TAIL}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -320 0 0 {name=MIN2 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
ad=1.36p as=1.36p pd=8.68u ps=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps m=@m"}
C {lab_pin.sym} 1020 -350 0 1 {name=p44 lab=TAIL}
C {lab_pin.sym} 980 -320 0 0 {name=p45 lab=NREF}
C {lab_pin.sym} 1020 -290 0 1 {name=p46 lab=STAGE1}
C {lab_pin.sym} 1020 -320 0 1 {name=p47 lab=TAIL}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 -200 0 0 {name=MLOAD1 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
ad=1.36p as=1.36p pd=8.68u ps=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps m=@m"}
C {lab_pin.sym} 860 -230 0 1 {name=p48 lab=MIRROR}
C {lab_pin.sym} 820 -200 0 0 {name=p49 lab=MIRROR}
C {lab_pin.sym} 860 -170 0 1 {name=p50 lab=VSS}
C {lab_pin.sym} 860 -200 0 1 {name=p51 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 -200 0 0 {name=MLOAD2 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
ad=1.36p as=1.36p pd=8.68u ps=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps m=@m"}
C {lab_pin.sym} 1020 -230 0 1 {name=p52 lab=STAGE1}
C {lab_pin.sym} 980 -200 0 0 {name=p53 lab=MIRROR}
C {lab_pin.sym} 1020 -170 0 1 {name=p54 lab=VSS}
C {lab_pin.sym} 1020 -200 0 1 {name=p55 lab=VSS}
T {Second stage: 20 uA, MDRIVE at 4 x the density of MLOAD2
for no systematic offset; MPULL takes VGP to VDD when the loop asks} 1200 -560 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 -440 0 0 {name=MPULL l=4u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
ad=4.08p as=4.08p pd=24.68u ps=24.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps m=@m"}
C {lab_pin.sym} 1280 -470 0 1 {name=p56 lab=VDD}
C {lab_pin.sym} 1240 -440 0 0 {name=p57 lab=PB}
C {lab_pin.sym} 1280 -410 0 1 {name=p58 lab=VGP}
C {lab_pin.sym} 1280 -440 0 1 {name=p59 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 -200 0 0 {name=MDRIVE l=4u w=16u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
ad=5.44p as=5.44p pd=32.68u ps=32.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps m=@m"}
C {lab_pin.sym} 1280 -230 0 1 {name=p60 lab=VGP}
C {lab_pin.sym} 1240 -200 0 0 {name=p61 lab=STAGE1}
C {lab_pin.sym} 1280 -170 0 1 {name=p62 lab=VSS}
C {lab_pin.sym} 1280 -200 0 1 {name=p63 lab=VSS}
T {Miller compensation: 44 x 44 um MIM (2.9 pF) with
7.8 kohm in series, which sets the zero near
the output pole; unity gain near 0.5 MHz} 1400 -440 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1460 -320 0 0 {name=CC model=cap_cmim w=44u l=44u m=1 spiceprefix=X}
C {lab_pin.sym} 1460 -350 0 1 {name=p64 lab=STAGE1}
C {lab_pin.sym} 1460 -290 0 1 {name=p65 lab=ZERO}
C {sg13g2_pr/rppd.sym} 1460 -200 0 0 {name=RZ w=1e-6 l=30e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1460 -230 0 1 {name=p66 lab=ZERO}
C {lab_pin.sym} 1460 -170 0 1 {name=p67 lab=VGP}
