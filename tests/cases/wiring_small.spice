* wiring.test case: known wiring of one state node pair and its neighbours
.subckt small V1P V1N I2P I2N V3P V3N I4P I4N V5P V5N S1P S1N INP INN VGP VDD VSS
X0 V1P VSS cap_cmim l=10u w=10u
X1 V1P xc1_p_bottom cap_cmim l=10u w=10u
Cw0 V1P VSS 10f
Cw1 VSS V1P 5e-15
Cw2 S1P VSS 0.002p
Cw3 V1N VSS 20f
Cw4 S1N VSS 2f
Cw5 V1P V1N 1.5f
Cw6 S1N V1P 0.5f
Cw7 S1P V1P 4f
Cw8 V1P I2P 3f
Cw9 V1N I2N 1f
Cw10 V1P I2N 0.25f
Cw11 I2P V1N 4f
Cw12 V1P xc1_p_bottom 6f
Cw13 xc1_p_bottom VSS 8f
Cw14 V1P VGP 0.7f
Cw15 V1N VGP 0.1f
Cw16 V1P well_1_2_dw 9f
Cw17 INN V1P 2f
Cw18 I2P VSS 7f
Cw19 V1P V1P 3f
Cw20 V1P V3P 1.25f
Cw21 V3P xc2_p_plate_b 0.5f
Cw22 I2N VSS 1f
Cw23 V3N VSS 1f
Cw24 I4P VSS 1f
Cw25 I4N VSS 1f
Cw26 V5P VSS 1f
Cw27 V5N VSS 1f
.ends
