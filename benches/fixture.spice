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
.param supply_ac      = 0

* Pin changes and input steps, none within a run by default
.param pin_res        = 1k
.param edge_time      = 10n
.param pin_time       = 1
.param range_change   = 0
.param code_change    = 0
.param step_amp       = 0
.param step_dc        = 0
.param step_time      = 1
.param release_time   = 2

* ----------------------------------------------------------------------------
* Supply and bias current
* ----------------------------------------------------------------------------
* The supply ripple bench's AC tone (supply_ac) sits in vmeter, 0 V at DC.
vsupply     supply  0      pwl(0 {vdd*(ramp_time == 0)} {max(ramp_time, 1n)} {vdd})
vmeter      supply  vdd    dc 0 ac {supply_ac}
ibias_src   supply  ibias  {ibias}

* ----------------------------------------------------------------------------
* RANGE and TRIM pins
* ----------------------------------------------------------------------------
* Each pin is a CMOS level behind pin_res. At pin_time the range moves by
* range_change and the code by code_change, every bit with the same edge.
* A pin at 1 carries the supply's AC tone, since its driver sits on VDD.
.func bit(value, weight) {floor(value/weight) - 2*floor(value/(2*weight))}
.param code_after  = {code + code_change}
.param range_after = {range + range_change}

vrange      range_drive 0  ac {supply_ac*range}
+                          pwl(0 {range*vdd} {pin_time} {range*vdd}
+                              {pin_time + edge_time} {range_after*vdd})
vtrim5      trim5_drive 0  ac {supply_ac*bit(code, 32)}
+                          pwl(0 {vdd*bit(code, 32)} {pin_time} {vdd*bit(code, 32)}
+                              {pin_time + edge_time} {vdd*bit(code_after, 32)})
vtrim4      trim4_drive 0  ac {supply_ac*bit(code, 16)}
+                          pwl(0 {vdd*bit(code, 16)} {pin_time} {vdd*bit(code, 16)}
+                              {pin_time + edge_time} {vdd*bit(code_after, 16)})
vtrim3      trim3_drive 0  ac {supply_ac*bit(code, 8)}
+                          pwl(0 {vdd*bit(code, 8)}  {pin_time} {vdd*bit(code, 8)}
+                              {pin_time + edge_time} {vdd*bit(code_after, 8)})
vtrim2      trim2_drive 0  ac {supply_ac*bit(code, 4)}
+                          pwl(0 {vdd*bit(code, 4)}  {pin_time} {vdd*bit(code, 4)}
+                              {pin_time + edge_time} {vdd*bit(code_after, 4)})
vtrim1      trim1_drive 0  ac {supply_ac*bit(code, 2)}
+                          pwl(0 {vdd*bit(code, 2)}  {pin_time} {vdd*bit(code, 2)}
+                              {pin_time + edge_time} {vdd*bit(code_after, 2)})
vtrim0      trim0_drive 0  ac {supply_ac*bit(code, 1)}
+                          pwl(0 {vdd*bit(code, 1)}  {pin_time} {vdd*bit(code, 1)}
+                              {pin_time + edge_time} {vdd*bit(code_after, 1)})
rrange      range_drive range  {pin_res}
rtrim5      trim5_drive trim5  {pin_res}
rtrim4      trim4_drive trim4  {pin_res}
rtrim3      trim3_drive trim3  {pin_res}
rtrim2      trim2_drive trim2  {pin_res}
rtrim1      trim1_drive trim1  {pin_res}
rtrim0      trim0_drive trim0  {pin_res}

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
vtone2      sig2    sig1   dc 0 sin(0 {tone2_amp} {tone2_freq})
* An operating point sees step_dc here, a transient starts from the PWL.
vstep       sig     sig2   dc {step_dc} pwl(0 0 {step_time} 0 {step_time + edge_time} {step_amp}
+                              {release_time} {step_amp} {release_time + edge_time} 0)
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
