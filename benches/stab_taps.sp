* ==========================================================================
* stab_taps.sp -- DAC taps of code 0 and code 63
* ==========================================================================

.include netlist/ladder.param

* --------------------------------------------------------------------------
* Supplies, analog ground and bias
* --------------------------------------------------------------------------

Vdd      vdd      0        {vdd}
Vagnd    agnd_src 0        {vdd/2}
Ragnd    agnd_src agnd     100
Ibias    vdd      ibias    10u
Xbias    ibias    nb       pb     vdd   0     bias

* --------------------------------------------------------------------------
* DAC at both end codes
* --------------------------------------------------------------------------

Xcode0   0   0   0   0   0   0   agnd vsp_code0  vsn_code0  nb pb vdd 0 dac
Xcode63  vdd vdd vdd vdd vdd vdd agnd vsp_code63 vsn_code63 nb pb vdd 0 dac

.control
set num_threads=1
op
let vsp_code0_v  = v(vsp_code0) - v(agnd)
let vsp_code63_v = v(vsp_code63) - v(agnd)
let vsn_code0_v  = v(agnd) - v(vsn_code0)
let vsn_code63_v = v(agnd) - v(vsn_code63)
print vsp_code0_v vsp_code63_v vsn_code0_v vsn_code63_v
.endc

.end
