v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cap_bank -- grounded integrator capacitor, C or 4C} 0 -520 0 0 0.5 0.5 {}
T {RANGE_H high switches the bottom plate of CSW to VSS and adds it to
the node. In the 1 MHz range the bottom net floats on the off switch,
and its capacitance to the substrate (Metal5 plates and the switch's
junction) stays on the node in series with CSW. The ladder's sizing
takes it off CFIX as each node's range 0 capacitance.} 0 -470 0 0 0.25 0.25 {}
T {CFIX is units square MIM plates and CSW three
times as many, so both sit in one array; the
plates are sized from 1.5 fF/um2 plus 40 aF/um of edge} 300 -330 0 0 0.25 0.25 {}
T {W scales with CSW: 4.8 um per pF at L = 0.45 um,
11 ohm at tt and 13.5 ohm at ff_hot for the 26 pF
of the C3 bank. Its resistance in series with CSW
is a loss of the 250 kHz range alone: at 1.2 um
per pF that range sagged 0.33 dB at 0.95 fc (tt)} 300 -160 0 0 0.25 0.25 {}
C {code_shown.sym} 400 -420 0 0 {name=sizes only_toplevel=false value="
* unit plate side of a square MIM: 1.5 fF/um2 of area, 40 aF/um of edge
.param units_switched = '3*units'
.param side_fixed     = '(sqrt(2.56e-20 + 6e-3*fixed/units) - 1.6e-10)/3e-3'
.param side_switched  = '(sqrt(2.56e-20 + 6e-3*switched/units_switched) - 1.6e-10)/3e-3'
.param w_switch       = 'max(2e-6, switched*4.8e6)'
"}
C {iopin.sym} 40 -380 0 0 {name=p1 lab=TOP}
C {iopin.sym} 40 -350 0 0 {name=p2 lab=RANGE_H}
C {iopin.sym} 40 -320 0 0 {name=p3 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 160 -300 0 0 {name=CFIX model=cap_cmim
w=side_fixed l=side_fixed
m=units spiceprefix=X}
C {lab_pin.sym} 160 -330 0 0 {name=l1 lab=TOP}
C {lab_pin.sym} 160 -270 0 0 {name=l2 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 240 -300 0 0 {name=CSW model=cap_cmim
w=side_switched l=side_switched
m=units_switched spiceprefix=X}
C {lab_pin.sym} 240 -330 0 1 {name=l3 lab=TOP}
C {lab_pin.sym} 240 -270 0 1 {name=l4 lab=BOTTOM}
C {sg13g2_pr/sg13_hv_nmos.sym} 220 -160 0 0 {name=MSW l=0.45u w=w_switch ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
ad="'w_switch*0.34u'" as="'w_switch*0.34u'" pd="'2*(w_switch+0.34u)'" ps="'2*(w_switch+0.34u)'"
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps m=@m"}
C {lab_pin.sym} 240 -190 0 1 {name=l5 lab=BOTTOM}
C {lab_pin.sym} 200 -160 0 0 {name=l6 lab=RANGE_H}
C {lab_pin.sym} 240 -130 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 240 -160 0 1 {name=l8 lab=VSS}
