* ============================================================================
* stab_cm.sp -- return ratio of the five common-mode loops
* ============================================================================
.include netlist/ladder.param
.include netlist/volgmlp_core.spice

.param code  = 29
.param range = 0

* ----------------------------------------------------------------------------
* Supply, bias and the shared control lines
* ----------------------------------------------------------------------------
vsupply     vdd     0      {vdd}
ibias_src   vdd     ibias  10u
vrange      range   0      {range*vdd}
vtrim5      trim5   0      {vdd*(floor(code/32) - 2*floor(code/64))}
vtrim4      trim4   0      {vdd*(floor(code/16) - 2*floor(code/32))}
vtrim3      trim3   0      {vdd*(floor(code/8)  - 2*floor(code/16))}
vtrim2      trim2   0      {vdd*(floor(code/4)  - 2*floor(code/8))}
vtrim1      trim1   0      {vdd*(floor(code/2)  - 2*floor(code/4))}
vtrim0      trim0   0      {vdd*(code - 2*floor(code/2))}
xbias       ibias nb pb vdd 0                       bias
xagnd       agnd nb vdd 0                           agnd_buffer
xrange      range rh rl vdd 0                       range_driver
xdac        trim5 trim4 trim3 trim2 trim1 trim0 agnd vsp vsn nb pb vdd 0  dac
xvgp        vsp agnd vgp nb pb vdd 0                vgp_buffer
xvgn        vsn agnd vgn nb pb vdd 0                vgn_buffer
cagnd_pin   agnd    0      10p

* ----------------------------------------------------------------------------
* Common-mode loops: one core per loop, that loop opened at its sense inputs
* ----------------------------------------------------------------------------
* Equal sources in both legs inject common mode only. The sense inputs are
* gates, so voltage injection alone gives the return ratio.

xcore1     agnd agnd
+           c1_v1p c1_v1n c1_i2p c1_i2n c1_v3p c1_v3n c1_i4p c1_i4n c1_v5p c1_v5n
+           c1_s1p c1_s1n c1_i2p c1_i2n c1_v3p c1_v3n c1_i4p c1_i4n c1_v5p c1_v5n
+           vgp vgn agnd rh rl vdd 0                volgmlp_core
vinj1_p     c1_v1p  c1_s1p  dc 0 ac 1
vinj1_n     c1_v1n  c1_s1n  dc 0 ac 1

xcore2     agnd agnd
+           c2_v1p c2_v1n c2_i2p c2_i2n c2_v3p c2_v3n c2_i4p c2_i4n c2_v5p c2_v5n
+           c2_v1p c2_v1n c2_s2p c2_s2n c2_v3p c2_v3n c2_i4p c2_i4n c2_v5p c2_v5n
+           vgp vgn agnd rh rl vdd 0                volgmlp_core
vinj2_p     c2_i2p  c2_s2p  dc 0 ac 1
vinj2_n     c2_i2n  c2_s2n  dc 0 ac 1

xcore3     agnd agnd
+           c3_v1p c3_v1n c3_i2p c3_i2n c3_v3p c3_v3n c3_i4p c3_i4n c3_v5p c3_v5n
+           c3_v1p c3_v1n c3_i2p c3_i2n c3_s3p c3_s3n c3_i4p c3_i4n c3_v5p c3_v5n
+           vgp vgn agnd rh rl vdd 0                volgmlp_core
vinj3_p     c3_v3p  c3_s3p  dc 0 ac 1
vinj3_n     c3_v3n  c3_s3n  dc 0 ac 1

xcore4     agnd agnd
+           c4_v1p c4_v1n c4_i2p c4_i2n c4_v3p c4_v3n c4_i4p c4_i4n c4_v5p c4_v5n
+           c4_v1p c4_v1n c4_i2p c4_i2n c4_v3p c4_v3n c4_s4p c4_s4n c4_v5p c4_v5n
+           vgp vgn agnd rh rl vdd 0                volgmlp_core
vinj4_p     c4_i4p  c4_s4p  dc 0 ac 1
vinj4_n     c4_i4n  c4_s4n  dc 0 ac 1

xcore5     agnd agnd
+           c5_v1p c5_v1n c5_i2p c5_i2n c5_v3p c5_v3n c5_i4p c5_i4n c5_v5p c5_v5n
+           c5_v1p c5_v1n c5_i2p c5_i2n c5_v3p c5_v3n c5_i4p c5_i4n c5_s5p c5_s5n
+           vgp vgn agnd rh rl vdd 0                volgmlp_core
vinj5_p     c5_v5p  c5_s5p  dc 0 ac 1
vinj5_n     c5_v5n  c5_s5n  dc 0 ac 1

* The sweep and the return ratio of each loop are added by stab.tcl.
