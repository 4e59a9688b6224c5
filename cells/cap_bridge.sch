v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cap_bridge -- floating bridge capacitor, C or 4C} 0 -620 0 0 0.5 0.5 {}
T {In the 250 kHz range two transmission gates put CSW in parallel with
CFIX. Both gates sit near AGND, so each needs the pMOS beside the nMOS.} 0 -570 0 0 0.25 0.25 {}
T {In the 1 MHz range RANGE_L turns on MIA and MIB, which hold the idle
plates at AGND. A floating plate would dump its charge error into V1
and V3 at every range change.} 0 -520 0 0 0.25 0.25 {}
T {W scales with CSW: 5 um per pF for each device
keeps the pole of both gates in series above 75 MHz
at ss_cold (98 MHz). Gates four times wider moved
the 250 kHz passband by 0.01 dB, so no wider gate
is drawn; wider ones no longer fit the slot} 420 -330 0 0 0.25 0.25 {}
C {code_shown.sym} 420 -480 0 0 {name=sizes only_toplevel=false value="
* unit plate side of a square MIM: 1.5 fF/um2 of area, 40 aF/um of edge
.param units_switched = '3*units'
.param side_fixed     = '(sqrt(2.56e-20 + 6e-3*fixed/units) - 1.6e-10)/3e-3'
.param side_switched  = '(sqrt(2.56e-20 + 6e-3*switched/units_switched) - 1.6e-10)/3e-3'
.param w_gate         = 'max(2e-6, switched*5e6)'
"}
C {iopin.sym} 40 -480 0 0 {name=p1 lab=A}
C {iopin.sym} 40 -450 0 0 {name=p2 lab=B}
C {iopin.sym} 40 -420 0 0 {name=p3 lab=RANGE_H}
C {iopin.sym} 40 -390 0 0 {name=p4 lab=RANGE_L}
C {iopin.sym} 40 -360 0 0 {name=p5 lab=AGND}
C {iopin.sym} 40 -330 0 0 {name=p6 lab=VDD}
C {iopin.sym} 40 -300 0 0 {name=p7 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 160 -260 0 0 {name=CFIX model=cap_cmim w=side_fixed l=side_fixed m=units spiceprefix=X}
C {lab_pin.sym} 160 -290 0 0 {name=l1 lab=A}
C {lab_pin.sym} 160 -230 0 0 {name=l2 lab=B}
C {sg13g2_pr/cap_cmim.sym} 300 -160 0 0 {name=CSW model=cap_cmim w=side_switched l=side_switched m=units_switched spiceprefix=X}
C {lab_pin.sym} 300 -190 0 0 {name=l3 lab=PLATE_A}
C {lab_pin.sym} 300 -130 0 0 {name=l4 lab=PLATE_B}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -60 0 0 {name=MNA l=0.45u w=w_gate ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
ad="'w_gate*0.34u'" as="'w_gate*0.34u'" pd="'2*(w_gate+0.34u)'" ps="'2*(w_gate+0.34u)'"
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps m=@m"}
C {lab_pin.sym} 220 -90 0 1 {name=l5 lab=A}
C {lab_pin.sym} 180 -60 0 0 {name=l6 lab=RANGE_H}
C {lab_pin.sym} 220 -30 0 1 {name=l7 lab=PLATE_A}
C {lab_pin.sym} 220 -60 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 40 0 0 {name=MPA l=0.45u w=w_gate ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
ad="'w_gate*0.34u'" as="'w_gate*0.34u'" pd="'2*(w_gate+0.34u)'" ps="'2*(w_gate+0.34u)'"
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps m=@m"}
C {lab_pin.sym} 220 10 0 1 {name=l9 lab=A}
C {lab_pin.sym} 180 40 0 0 {name=l10 lab=RANGE_L}
C {lab_pin.sym} 220 70 0 1 {name=l11 lab=PLATE_A}
C {lab_pin.sym} 220 40 0 1 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 -60 0 0 {name=MNB l=0.45u w=w_gate ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
ad="'w_gate*0.34u'" as="'w_gate*0.34u'" pd="'2*(w_gate+0.34u)'" ps="'2*(w_gate+0.34u)'"
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps m=@m"}
C {lab_pin.sym} 440 -90 0 1 {name=l13 lab=B}
C {lab_pin.sym} 400 -60 0 0 {name=l14 lab=RANGE_H}
C {lab_pin.sym} 440 -30 0 1 {name=l15 lab=PLATE_B}
C {lab_pin.sym} 440 -60 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 40 0 0 {name=MPB l=0.45u w=w_gate ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
ad="'w_gate*0.34u'" as="'w_gate*0.34u'" pd="'2*(w_gate+0.34u)'" ps="'2*(w_gate+0.34u)'"
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps m=@m"}
C {lab_pin.sym} 440 10 0 1 {name=l17 lab=B}
C {lab_pin.sym} 400 40 0 0 {name=l18 lab=RANGE_L}
C {lab_pin.sym} 440 70 0 1 {name=l19 lab=PLATE_B}
C {lab_pin.sym} 440 40 0 1 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 -60 0 0 {name=MIA l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
ad=0.34p as=0.34p pd=2.68u ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps m=@m"}
C {lab_pin.sym} 640 -90 0 1 {name=l21 lab=PLATE_A}
C {lab_pin.sym} 600 -60 0 0 {name=l22 lab=RANGE_L}
C {lab_pin.sym} 640 -30 0 1 {name=l23 lab=AGND}
C {lab_pin.sym} 640 -60 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 -60 0 0 {name=MIB l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
ad=0.34p as=0.34p pd=2.68u ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps m=@m"}
C {lab_pin.sym} 800 -90 0 1 {name=l25 lab=PLATE_B}
C {lab_pin.sym} 760 -60 0 0 {name=l26 lab=RANGE_L}
C {lab_pin.sym} 800 -30 0 1 {name=l27 lab=AGND}
C {lab_pin.sym} 800 -60 0 1 {name=l28 lab=VSS}
T {26 kohm on: the plates settle
in 0.1 us, and off they add 1 fF} 600 40 0 0 0.25 0.25 {}
