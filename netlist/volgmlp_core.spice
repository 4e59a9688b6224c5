* ============================================================================
* volgmlp_core.spice -- fifth-order elliptic gm-C ladder, both sides
* ============================================================================
*
* Node-voltage simulation of the doubly terminated pi ladder. Each state has
* a pair of nodes (P and N). Every element inverts, so a positive term is
* made by crossing the pair: its input comes from the opposite side.
*
* The state nodes and the sense inputs of the five common-mode loops are
* ports. The top level ties each sense pair to its node pair, and the
* stability bench opens one loop at a time there.
*
* volgmlp_core_cells holds every device that the layout draws and is the
* source of the core's LVS netlist. volgmlp_core adds the estimated wire
* loads, which an extracted layout replaces.

.subckt volgmlp_core INP INN
+ V1P V1N I2P I2N V3P V3N I4P I4N V5P V5N
+ S1P S1N S2P S2N S3P S3N S4P S4N S5P S5N
+ VGP VGN AGND RANGE_H RANGE_L VDD VSS
xcells      INP INN
+           V1P V1N I2P I2N V3P V3N I4P I4N V5P V5N
+           S1P S1N S2P S2N S3P S3N S4P S4N S5P S5N
+           VGP VGN AGND RANGE_H RANGE_L VDD VSS  volgmlp_core_cells

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------
cw_v1p      V1P  VSS  c_wire_v1
cw_v1n      V1N  VSS  c_wire_v1
cw_i2p      I2P  VSS  c_wire_i2
cw_i2n      I2N  VSS  c_wire_i2
cw_v3p      V3P  VSS  c_wire_v3
cw_v3n      V3N  VSS  c_wire_v3
cw_i4p      I4P  VSS  c_wire_i4
cw_i4n      I4N  VSS  c_wire_i4
cw_v5p      V5P  VSS  c_wire_v5
cw_v5n      V5N  VSS  c_wire_v5

.ends volgmlp_core

.subckt volgmlp_core_cells INP INN
+ V1P V1N I2P I2N V3P V3N I4P I4N V5P V5N
+ S1P S1N S2P S2N S3P S3N S4P S4N S5P S5N
+ VGP VGN AGND RANGE_H RANGE_L VDD VSS

* ----------------------------------------------------------------------------
* Input, doubled for 0 dB at DC
* ----------------------------------------------------------------------------
xin_a_p     INN  V1P  VGP VGN VDD VSS  gm_cell
xin_a_n     INP  V1N  VGP VGN VDD VSS  gm_cell
xin_b_p     INN  V1P  VGP VGN VDD VSS  gm_cell
xin_b_n     INP  V1N  VGP VGN VDD VSS  gm_cell

* ----------------------------------------------------------------------------
* Source termination and the V1 / I2 gyrator
* ----------------------------------------------------------------------------
xrs_p       V1P  V1P  VGP VGN VDD VSS  gm_cell
xrs_n       V1N  V1N  VGP VGN VDD VSS  gm_cell
xi2_v1_p    I2P  V1P  VGP VGN VDD VSS  gm_cell
xi2_v1_n    I2N  V1N  VGP VGN VDD VSS  gm_cell
xv1_i2_p    V1N  I2P  VGP VGN VDD VSS  gm_cell
xv1_i2_n    V1P  I2N  VGP VGN VDD VSS  gm_cell

* ----------------------------------------------------------------------------
* V3 with its gyrators to I2 and I4
* ----------------------------------------------------------------------------
xv3_i2_p    V3P  I2P  VGP VGN VDD VSS  gm_cell
xv3_i2_n    V3N  I2N  VGP VGN VDD VSS  gm_cell
xi2_v3_p    I2N  V3P  VGP VGN VDD VSS  gm_cell
xi2_v3_n    I2P  V3N  VGP VGN VDD VSS  gm_cell
xi4_v3_p    I4P  V3P  VGP VGN VDD VSS  gm_cell
xi4_v3_n    I4N  V3N  VGP VGN VDD VSS  gm_cell
xv3_i4_p    V3N  I4P  VGP VGN VDD VSS  gm_cell
xv3_i4_n    V3P  I4N  VGP VGN VDD VSS  gm_cell

* ----------------------------------------------------------------------------
* V5, the load termination and the output
* ----------------------------------------------------------------------------
xv5_i4_p    V5P  I4P  VGP VGN VDD VSS  gm_cell
xv5_i4_n    V5N  I4N  VGP VGN VDD VSS  gm_cell
xi4_v5_p    I4N  V5P  VGP VGN VDD VSS  gm_cell
xi4_v5_n    I4P  V5N  VGP VGN VDD VSS  gm_cell
xrl_p       V5P  V5P  VGP VGN VDD VSS  gm_cell
xrl_n       V5N  V5N  VGP VGN VDD VSS  gm_cell

* ----------------------------------------------------------------------------
* Common-mode feedback, one per node pair
* ----------------------------------------------------------------------------
xcm_v1      V1P  V1N  S1P S1N  VGP VGN VDD VSS  cmfb
xcm_i2      I2P  I2N  S2P S2N  VGP VGN VDD VSS  cmfb
xcm_v3      V3P  V3N  S3P S3N  VGP VGN VDD VSS  cmfb
xcm_i4      I4P  I4N  S4P S4N  VGP VGN VDD VSS  cmfb
xcm_v5      V5P  V5N  S5P S5N  VGP VGN VDD VSS  cmfb

* ----------------------------------------------------------------------------
* Integrator banks
* ----------------------------------------------------------------------------
xc1_p       V1P  RANGE_H VSS  cap_bank  fixed=c1_fixed  switched=c1_switched units=c1_units
xc1_n       V1N  RANGE_H VSS  cap_bank  fixed=c1_fixed  switched=c1_switched units=c1_units
xcl2_p      I2P  RANGE_H VSS  cap_bank  fixed=cl2_fixed switched=cl2_switched units=cl2_units
xcl2_n      I2N  RANGE_H VSS  cap_bank  fixed=cl2_fixed switched=cl2_switched units=cl2_units
xc3_p       V3P  RANGE_H VSS  cap_bank  fixed=c3_fixed  switched=c3_switched units=c3_units
xc3_n       V3N  RANGE_H VSS  cap_bank  fixed=c3_fixed  switched=c3_switched units=c3_units
xcl4_p      I4P  RANGE_H VSS  cap_bank  fixed=cl4_fixed switched=cl4_switched units=cl4_units
xcl4_n      I4N  RANGE_H VSS  cap_bank  fixed=cl4_fixed switched=cl4_switched units=cl4_units
xc5_p       V5P  RANGE_H VSS  cap_bank  fixed=c5_fixed  switched=c5_switched units=c5_units
xc5_n       V5N  RANGE_H VSS  cap_bank  fixed=c5_fixed  switched=c5_switched units=c5_units

* ----------------------------------------------------------------------------
* Bridges that set the transmission zeros
* ----------------------------------------------------------------------------
xc2_p       V1P  V3P  RANGE_H RANGE_L AGND VDD VSS  cap_bridge  fixed=c2_fixed switched=c2_switched units=c2_units
xc2_n       V1N  V3N  RANGE_H RANGE_L AGND VDD VSS  cap_bridge  fixed=c2_fixed switched=c2_switched units=c2_units
xc4_p       V3P  V5P  RANGE_H RANGE_L AGND VDD VSS  cap_bridge  fixed=c4_fixed switched=c4_switched units=c4_units
xc4_n       V3N  V5N  RANGE_H RANGE_L AGND VDD VSS  cap_bridge  fixed=c4_fixed switched=c4_switched units=c4_units

.ends volgmlp_core_cells
