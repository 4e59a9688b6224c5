* ============================================================================
* volgmlp.spice -- top level of the volgmlp macro
* ============================================================================

.subckt volgmlp INP INN OUTP OUTN AGND IBIAS RANGE
+ TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VDD VSS

* ----------------------------------------------------------------------------
* Bias, analog ground and range lines
* ----------------------------------------------------------------------------
xbias       IBIAS NB PB VDD VSS                   bias
xagnd       AGND NB VDD VSS                       agnd_buffer
xrange      RANGE RANGE_H RANGE_L VDD VSS         range_driver

* ----------------------------------------------------------------------------
* Trim: DAC and the two VG lines
* ----------------------------------------------------------------------------
xdac        TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 AGND VSP VSN NB PB VDD VSS  dac
xvgp        VSP AGND VGP NB PB VDD VSS            vgp_buffer
xvgn        VSN AGND VGN NB PB VDD VSS            vgn_buffer

* ----------------------------------------------------------------------------
* Filter core, every common-mode loop closed
* ----------------------------------------------------------------------------
xcore       INP INN
+           V1P V1N I2P I2N V3P V3N I4P I4N V5P V5N
+           V1P V1N I2P I2N V3P V3N I4P I4N V5P V5N
+           VGP VGN AGND RANGE_H RANGE_L VDD VSS  volgmlp_core

* ----------------------------------------------------------------------------
* Output buffers
* ----------------------------------------------------------------------------
xoutp       V5P OUTP NB VDD VSS                   out_buffer
xoutn       V5N OUTN NB VDD VSS                   out_buffer

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------
cw_vgp      VGP   VSS  1p
cw_vgn      VGN   VSS  1p
cw_agnd     AGND  VSS  0.5p
cw_nb       NB    VSS  0.5p
cw_pb       PB    VSS  0.5p
cw_vsp      VSP   VSS  0.2p
cw_vsn      VSN   VSS  0.2p
cw_rangeh   RANGE_H VSS 0.5p
cw_rangel   RANGE_L VSS 0.5p

.ends volgmlp
