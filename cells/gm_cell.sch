v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gm_cell -- Park-Schaumann linear transconductance element} 0 -520 0 0 0.5 0.5 {}
T {Each nMOS sits in its own isolated p-well. The well, its isolation ring
and the pMOS n-well of a composite are all tied to the composite's
source, so no device sees body effect (0.44 V on the upper nMOS otherwise).} 0 -470 0 0 0.25 0.25 {}
T {k_eff 44 uA/V2 per composite: gm 22 uS at 0.25 V overdrive, 2.75 uA} 400 -330 0 0 0.25 0.25 {}
T {L = 3 um for gm ro above 300 at 1.1 uA} 400 -300 0 0 0.25 0.25 {}
T {nMOS W/L 2.1 and pMOS W/L 6.8 give kn = kp = 88 uA/V2} 400 -270 0 0 0.25 0.25 {}
T {XWELL estimates the well and isolation junctions
that the layout puts on each source node. CBAL adds
the rest, so that the source node balances the pMOS
gate-source capacitance and the net element phase
at fc stays within 3 mrad} 400 -200 0 0 0.25 0.25 {}
C {iopin.sym} 40 -290 0 0 {name=p3 lab=IN}
C {iopin.sym} 40 -260 0 0 {name=p4 lab=OUT}
C {iopin.sym} 40 -230 0 0 {name=p5 lab=VGP}
C {iopin.sym} 40 -200 0 0 {name=p6 lab=VGN}
C {iopin.sym} 40 -170 0 0 {name=p1 lab=VDD}
C {iopin.sym} 40 -140 0 0 {name=p2 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -300 0 0 {name=M1 l='gm_ln*lscale' w='gm_wn*scale*lscale' ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
ad='gm_wn*scale*lscale*0.34u' as='gm_wn*scale*lscale*0.34u' pd='2*(gm_wn*scale*lscale+0.34u)' ps='2*(gm_wn*scale*lscale+0.34u)'
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps m=@m"}
C {lab_pin.sym} 220 -330 0 1 {name=p7 lab=VDD}
C {lab_pin.sym} 180 -300 0 0 {name=p8 lab=VGP}
C {lab_pin.sym} 220 -300 0 1 {name=p9 lab=UPPER}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -200 0 0 {name=M2 l='gm_lp*lscale' w='gm_wp*scale*lscale' ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
ad='gm_wp*scale*lscale*0.34u' as='gm_wp*scale*lscale*0.34u' pd='2*(gm_wp*scale*lscale+0.34u)' ps='2*(gm_wp*scale*lscale+0.34u)'
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps m=@m"}
C {lab_pin.sym} 180 -200 0 0 {name=p10 lab=IN}
C {lab_pin.sym} 220 -200 0 1 {name=p11 lab=UPPER}
N 220 -270 220 -250 {lab=UPPER}
N 220 -250 220 -230 {lab=UPPER}
C {lab_pin.sym} 220 -250 0 1 {name=p22 lab=UPPER}
N 220 -170 220 -130 {lab=OUT}
N 220 -130 220 -90 {lab=OUT}
C {lab_pin.sym} 220 -130 0 1 {name=p12 lab=OUT}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -60 0 0 {name=M3 l='gm_ln*lscale' w='gm_wn*scale*lscale' ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
ad='gm_wn*scale*lscale*0.34u' as='gm_wn*scale*lscale*0.34u' pd='2*(gm_wn*scale*lscale+0.34u)' ps='2*(gm_wn*scale*lscale+0.34u)'
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps m=@m"}
C {lab_pin.sym} 180 -60 0 0 {name=p13 lab=IN}
C {lab_pin.sym} 220 -60 0 1 {name=p14 lab=LOWER}
N 220 -30 220 -10 {lab=LOWER}
N 220 -10 220 10 {lab=LOWER}
C {lab_pin.sym} 220 -10 0 1 {name=p23 lab=LOWER}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 40 0 0 {name=M4 l='gm_lp*lscale' w='gm_wp*scale*lscale' ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
ad='gm_wp*scale*lscale*0.34u' as='gm_wp*scale*lscale*0.34u' pd='2*(gm_wp*scale*lscale+0.34u)' ps='2*(gm_wp*scale*lscale+0.34u)'
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps m=@m"}
C {lab_pin.sym} 180 40 0 0 {name=p15 lab=VGN}
C {lab_pin.sym} 220 40 0 1 {name=p16 lab=LOWER}
C {lab_pin.sym} 220 70 0 1 {name=p17 lab=VSS}
C {sg13g2_pr/isolbox.sym} 460 -250 0 0 {name=XWELL1 model=isolbox w="'gm_wp*scale*lscale+4u'" l="'(gm_ln+gm_lp)*lscale+6u'" spiceprefix=X}
C {lab_pin.sym} 460 -310 0 1 {name=p24 lab=UPPER}
C {lab_pin.sym} 460 -250 0 1 {name=p25 lab=UPPER}
C {lab_pin.sym} 460 -190 0 1 {name=p26 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 320 -250 0 0 {name=CBAL1 model=cap_cmim w=gm_cbal l=gm_cbal m=1 spiceprefix=X}
C {lab_pin.sym} 320 -280 0 1 {name=p18 lab=UPPER}
C {lab_pin.sym} 320 -220 0 1 {name=p19 lab=VSS}
C {sg13g2_pr/isolbox.sym} 460 -10 0 0 {name=XWELL2 model=isolbox w="'gm_wp*scale*lscale+4u'" l="'(gm_ln+gm_lp)*lscale+6u'" spiceprefix=X}
C {lab_pin.sym} 460 -70 0 1 {name=p27 lab=LOWER}
C {lab_pin.sym} 460 -10 0 1 {name=p28 lab=LOWER}
C {lab_pin.sym} 460 50 0 1 {name=p29 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 320 -10 0 0 {name=CBAL2 model=cap_cmim w=gm_cbal l=gm_cbal m=1 spiceprefix=X}
C {lab_pin.sym} 320 -40 0 1 {name=p20 lab=LOWER}
C {lab_pin.sym} 320 20 0 1 {name=p21 lab=VSS}
