* wiring.test case: a wiring capacitor without its value
.subckt garbled V1P V1N VSS
Cw0 V1P VSS 10f
Cw1 V1N VSS
.ends
