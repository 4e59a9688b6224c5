v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cmfb -- common-mode feedback on one node pair} 0 -620 0 0 0.5 0.5 {}
T {Each node receives -2g (VP - VT) - 2g (VN - VT) from four elements, so the
differential currents cancel and only the common mode is fed back. VT is the
composites' trip point, which the replicas in the VG buffers hold at AGND.
The elements are class AB: a large common-mode error turns one composite
hard on, which recovers the nodes after power-up from either rail.} 0 -570 0 0 0.25 0.25 {}
T {Eight elements like gm_cell give a CM gm of 4 g0 per node, which keeps
every common-mode loop of the ladder 6 dB or more from latching. Their
channels are cmfb_length as long and as wide as the ladder's, the same
gain factor on 44% of the gate area, so the eight load a node no more
than two ladder inputs.} 420 -420 0 0 0.25 0.25 {}
T {The crossed elements are cmfb_cross wider than the straight ones. The
small negative differential conductance that this leaves cancels most of
the output conductance of the elements on the node, as in Nauta's
transconductor, so the inductor nodes keep their Q.} 420 -360 0 0 0.25 0.25 {}
T {The sense inputs have their own ports, so a bench can open one
common-mode loop while the others stay closed. The level above
ties SENSEP to P and SENSEN to N.} 420 -270 0 0 0.25 0.25 {}
C {iopin.sym} 40 -420 0 0 {name=p1 lab=P}
C {iopin.sym} 40 -390 0 0 {name=p2 lab=N}
C {iopin.sym} 40 -360 0 0 {name=p3 lab=SENSEP}
C {iopin.sym} 40 -330 0 0 {name=p4 lab=SENSEN}
C {iopin.sym} 40 -300 0 0 {name=p5 lab=VGP}
C {iopin.sym} 40 -270 0 0 {name=p6 lab=VGN}
C {iopin.sym} 40 -240 0 0 {name=p7 lab=VDD}
C {iopin.sym} 40 -210 0 0 {name=p8 lab=VSS}
C {gm_cell.sym} 240 -100 0 0 {name=XPP1 scale=1 lscale=cmfb_length}
C {lab_pin.sym} 180 -100 0 0 {name=l1 lab=SENSEP}
C {lab_pin.sym} 300 -100 0 1 {name=l2 lab=P}
C {lab_pin.sym} 240 -160 0 1 {name=l3 lab=VGP}
C {lab_pin.sym} 240 -40 0 1 {name=l4 lab=VGN}
C {lab_pin.sym} 220 -160 0 0 {name=l5 lab=VDD}
C {lab_pin.sym} 220 -40 0 0 {name=l6 lab=VSS}
C {gm_cell.sym} 240 60 0 0 {name=XPP2 scale=1 lscale=cmfb_length}
C {lab_pin.sym} 180 60 0 0 {name=l7 lab=SENSEP}
C {lab_pin.sym} 300 60 0 1 {name=l8 lab=P}
C {lab_pin.sym} 240 0 0 1 {name=l9 lab=VGP}
C {lab_pin.sym} 240 120 0 1 {name=l10 lab=VGN}
C {lab_pin.sym} 220 0 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 220 120 0 0 {name=l12 lab=VSS}
C {gm_cell.sym} 240 220 0 0 {name=XNP1 scale=cmfb_cross lscale=cmfb_length}
C {lab_pin.sym} 180 220 0 0 {name=l13 lab=SENSEN}
C {lab_pin.sym} 300 220 0 1 {name=l14 lab=P}
C {lab_pin.sym} 240 160 0 1 {name=l15 lab=VGP}
C {lab_pin.sym} 240 280 0 1 {name=l16 lab=VGN}
C {lab_pin.sym} 220 160 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 220 280 0 0 {name=l18 lab=VSS}
C {gm_cell.sym} 240 380 0 0 {name=XNP2 scale=cmfb_cross lscale=cmfb_length}
C {lab_pin.sym} 180 380 0 0 {name=l19 lab=SENSEN}
C {lab_pin.sym} 300 380 0 1 {name=l20 lab=P}
C {lab_pin.sym} 240 320 0 1 {name=l21 lab=VGP}
C {lab_pin.sym} 240 440 0 1 {name=l22 lab=VGN}
C {lab_pin.sym} 220 320 0 0 {name=l23 lab=VDD}
C {lab_pin.sym} 220 440 0 0 {name=l24 lab=VSS}
C {gm_cell.sym} 540 -100 0 0 {name=XNN1 scale=1 lscale=cmfb_length}
C {lab_pin.sym} 480 -100 0 0 {name=l25 lab=SENSEN}
C {lab_pin.sym} 600 -100 0 1 {name=l26 lab=N}
C {lab_pin.sym} 540 -160 0 1 {name=l27 lab=VGP}
C {lab_pin.sym} 540 -40 0 1 {name=l28 lab=VGN}
C {lab_pin.sym} 520 -160 0 0 {name=l29 lab=VDD}
C {lab_pin.sym} 520 -40 0 0 {name=l30 lab=VSS}
C {gm_cell.sym} 540 60 0 0 {name=XNN2 scale=1 lscale=cmfb_length}
C {lab_pin.sym} 480 60 0 0 {name=l31 lab=SENSEN}
C {lab_pin.sym} 600 60 0 1 {name=l32 lab=N}
C {lab_pin.sym} 540 0 0 1 {name=l33 lab=VGP}
C {lab_pin.sym} 540 120 0 1 {name=l34 lab=VGN}
C {lab_pin.sym} 520 0 0 0 {name=l35 lab=VDD}
C {lab_pin.sym} 520 120 0 0 {name=l36 lab=VSS}
C {gm_cell.sym} 540 220 0 0 {name=XPN1 scale=cmfb_cross lscale=cmfb_length}
C {lab_pin.sym} 480 220 0 0 {name=l37 lab=SENSEP}
C {lab_pin.sym} 600 220 0 1 {name=l38 lab=N}
C {lab_pin.sym} 540 160 0 1 {name=l39 lab=VGP}
C {lab_pin.sym} 540 280 0 1 {name=l40 lab=VGN}
C {lab_pin.sym} 520 160 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} 520 280 0 0 {name=l42 lab=VSS}
C {gm_cell.sym} 540 380 0 0 {name=XPN2 scale=cmfb_cross lscale=cmfb_length}
C {lab_pin.sym} 480 380 0 0 {name=l43 lab=SENSEP}
C {lab_pin.sym} 600 380 0 1 {name=l44 lab=N}
C {lab_pin.sym} 540 320 0 1 {name=l45 lab=VGP}
C {lab_pin.sym} 540 440 0 1 {name=l46 lab=VGN}
C {lab_pin.sym} 520 320 0 0 {name=l47 lab=VDD}
C {lab_pin.sym} 520 440 0 0 {name=l48 lab=VSS}
