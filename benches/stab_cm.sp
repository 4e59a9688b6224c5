* ============================================================================
* stab_cm.sp -- return ratio of the five common-mode loops
* ============================================================================
.include netlist/ladder.param
.include netlist/volgmlp_core.spice

.param code  = 29
.param range = 0

* KLU gives the default solver's return ratios to within 0.001% in three
* quarters of its CPU time.
.option klu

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
* Common-mode loops, each opened at its sense inputs
* ----------------------------------------------------------------------------
* Equal sources in both legs inject common mode only. The sense inputs are
* gates, so voltage injection alone gives the return ratio. stab.tcl
* excites one pair per analysis; the others carry no signal and close
* their loops, so the VG and AGND lines see one core, as in the macro.

xcore       agnd agnd
+           v1p v1n i2p i2n v3p v3n i4p i4n v5p v5n
+           s1p s1n s2p s2n s3p s3n s4p s4n s5p s5n
+           vgp vgn agnd rh rl vdd 0                volgmlp_core
vinj1_p     v1p     s1p    dc 0 ac 0
vinj1_n     v1n     s1n    dc 0 ac 0
vinj2_p     i2p     s2p    dc 0 ac 0
vinj2_n     i2n     s2n    dc 0 ac 0
vinj3_p     v3p     s3p    dc 0 ac 0
vinj3_n     v3n     s3n    dc 0 ac 0
vinj4_p     i4p     s4p    dc 0 ac 0
vinj4_n     i4n     s4n    dc 0 ac 0
vinj5_p     v5p     s5p    dc 0 ac 0
vinj5_n     v5n     s5n    dc 0 ac 0

* The sweeps and the return ratio of each loop are added by stab.tcl.
