* ============================================================================
* fixture.spice -- bench around the volgmlp macro
* ============================================================================
*
* The sense front end is modelled as a source with 1 kohm and 10 pF in each
* leg (a 16 MHz pole). Its common mode comes from a source of its own at
* VDD/2 + cm_offset, not from AGND, so the macro's own AGND error adds to
* cm_offset at the inputs. The front end may also draw a DC current from
* AGND (agnd_load). The sources are the bench's own, so the ideal controlled
* sources here stand outside the macro.

* ----------------------------------------------------------------------------
* Stimulus defaults
* ----------------------------------------------------------------------------
* Decks without a trim search run at code 29, the code that the trim bench
* finds at tt in both ranges; firmware would hold it in its table for 27 C.
.param code           = 29
.param range          = 0
.param ac_in          = 0
.param tone1_amp      = 0
.param tone1_freq     = 200k
.param tone2_amp      = 0
.param tone2_freq     = 2meg
.param ibias          = 10u
.param rsource        = 1k
.param ramp_time      = 0
.param cm_offset      = 0
.param cm_ripple_amp  = 0
.param cm_ripple_freq = 2meg
.param agnd_load      = 0

* ----------------------------------------------------------------------------
* Supply, bias current and static pins
* ----------------------------------------------------------------------------
vsupply     supply  0      pwl(0 {vdd*(ramp_time == 0)} {max(ramp_time, 1n)} {vdd})
vmeter      supply  vdd    0
ibias_src   supply  ibias  {ibias}
vrange      range   0      {range*vdd}
vtrim5      trim5   0      {vdd*(floor(code/32) - 2*floor(code/64))}
vtrim4      trim4   0      {vdd*(floor(code/16) - 2*floor(code/32))}
vtrim3      trim3   0      {vdd*(floor(code/8)  - 2*floor(code/16))}
vtrim2      trim2   0      {vdd*(floor(code/4)  - 2*floor(code/8))}
vtrim1      trim1   0      {vdd*(floor(code/2)  - 2*floor(code/4))}
vtrim0      trim0   0      {vdd*(code - 2*floor(code/2))}

* ----------------------------------------------------------------------------
* Input common mode, ramped with the supply
* ----------------------------------------------------------------------------
vcm         cm_dc   0      pwl(0 {(vdd/2 + cm_offset)*(ramp_time == 0)}
+                              {max(ramp_time, 1n)} {vdd/2 + cm_offset})
vcm_ripple  cm      cm_dc  dc 0 sin(0 {cm_ripple_amp} {cm_ripple_freq})

* ----------------------------------------------------------------------------
* Differential input about the common mode
* ----------------------------------------------------------------------------
vtone1      sig1    0      dc 0 ac {ac_in} sin(0 {tone1_amp} {tone1_freq})
vtone2      sig     sig1   dc 0 sin(0 {tone2_amp} {tone2_freq})
esrc_p      srcp    0      vol='v(cm) + 0.5*v(sig)'
esrc_n      srcn    0      vol='v(cm) - 0.5*v(sig)'
rsrc_p      srcp    inp    {rsource}
rsrc_n      srcn    inn    {rsource}
csrc_p      inp     0      10p
csrc_n      inn     0      10p

* ----------------------------------------------------------------------------
* Macro and its loads
* ----------------------------------------------------------------------------
xdut        inp inn outp outn agnd ibias range
+           trim5 trim4 trim3 trim2 trim1 trim0 vdd 0   volgmlp
rload_p     outp    loadp  500
cload_p     loadp   0      5p
rload_n     outn    loadn  500
cload_n     loadn   0      5p
cagnd_pin   agnd    0      10p
iagnd_load  agnd    0      {agnd_load}
