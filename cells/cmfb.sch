v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 40 -420 0 0 {name=p1 lab=P}
C {iopin.sym} 40 -390 0 0 {name=p2 lab=N}
C {iopin.sym} 40 -360 0 0 {name=p3 lab=SENSEP}
C {iopin.sym} 40 -330 0 0 {name=p4 lab=SENSEN}
C {iopin.sym} 40 -300 0 0 {name=p5 lab=VGP}
C {iopin.sym} 40 -270 0 0 {name=p6 lab=VGN}
C {iopin.sym} 40 -240 0 0 {name=p7 lab=VDD}
C {iopin.sym} 40 -210 0 0 {name=p8 lab=VSS}
T {cmfb -- common-mode feedback on one node pair} 0 -620 0 0 0.5 0.5 {}
T {Each node receives -g (VP - VT) - g (VN - VT) from two elements, so the
differential currents cancel and only the common mode is fed back. VT is the
composites' trip point, which the replicas in the VG buffers hold at AGND.
The elements are class AB: a large common-mode error turns one composite
hard on, which recovers the nodes after power-up from either rail.} 0 -570 0 0 0.25 0.25 {}
T {Four elements identical to gm_cell: CM gm 2 g0 per node,
matched to the ladder elements, so the residual differential
conductance is set by mismatch only}
T {The sense inputs have their own ports, so a bench can open one
common-mode loop while the others stay closed. The level above
ties SENSEP to P and SENSEN to N.} 420 -280 0 0 0.25 0.25 {} 420 -380 0 0 0.25 0.25 {}
C {gm_cell.sym} 240 -360 0 0 {name=XPP}
C {lab_pin.sym} 180 -360 0 0 {name=l1 lab=SENSEP}
C {lab_pin.sym} 300 -360 0 1 {name=l2 lab=P}
C {lab_pin.sym} 240 -420 0 1 {name=l3 lab=VGP}
C {lab_pin.sym} 240 -300 0 1 {name=l4 lab=VGN}
C {lab_pin.sym} 220 -420 0 0 {name=l5 lab=VDD}
C {lab_pin.sym} 220 -300 0 0 {name=l6 lab=VSS}
C {gm_cell.sym} 240 -200 0 0 {name=XNP}
C {lab_pin.sym} 180 -200 0 0 {name=l7 lab=SENSEN}
C {lab_pin.sym} 300 -200 0 1 {name=l8 lab=P}
C {lab_pin.sym} 240 -260 0 1 {name=l9 lab=VGP}
C {lab_pin.sym} 240 -140 0 1 {name=l10 lab=VGN}
C {lab_pin.sym} 220 -260 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 220 -140 0 0 {name=l12 lab=VSS}
C {gm_cell.sym} 240 -40 0 0 {name=XNN}
C {lab_pin.sym} 180 -40 0 0 {name=l13 lab=SENSEN}
C {lab_pin.sym} 300 -40 0 1 {name=l14 lab=N}
C {lab_pin.sym} 240 -100 0 1 {name=l15 lab=VGP}
C {lab_pin.sym} 240 20 0 1 {name=l16 lab=VGN}
C {lab_pin.sym} 220 -100 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 220 20 0 0 {name=l18 lab=VSS}
C {gm_cell.sym} 240 120 0 0 {name=XPN}
C {lab_pin.sym} 180 120 0 0 {name=l19 lab=SENSEP}
C {lab_pin.sym} 300 120 0 1 {name=l20 lab=N}
C {lab_pin.sym} 240 60 0 1 {name=l21 lab=VGP}
C {lab_pin.sym} 240 180 0 1 {name=l22 lab=VGN}
C {lab_pin.sym} 220 60 0 0 {name=l23 lab=VDD}
C {lab_pin.sym} 220 180 0 0 {name=l24 lab=VSS}
