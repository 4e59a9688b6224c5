* ==========================================================================
* stab_vgp.sp -- loop gain of the VGP line buffer
* ==========================================================================

.include netlist/ladder.param

.param vs = 0.18

* --------------------------------------------------------------------------
* Supplies, analog ground and the DAC tap
* --------------------------------------------------------------------------

Vdd      vdd      0        {vdd}
Vbuffer  vdd      vdd_buf  0
Vagnd    agnd_src 0        {vdd/2}
Ragnd    agnd_src agnd     100
Vtap     vsp_src  agnd     {vs}
Rtap     vsp_src  vsp      20k

* --------------------------------------------------------------------------
* Bias
* --------------------------------------------------------------------------

Ibias    vdd      ibias    10u
Xbias    ibias    nb       pb     vdd   0     bias

* --------------------------------------------------------------------------
* Loop broken at the sense diode, in two copies
* --------------------------------------------------------------------------

* The loop closes inside the cell, so it is opened at its sense node.
* The forward copy holds SENSE at AC ground through 1 F and drives it from
* Vforward (sense to VGP); the return copy drives VGP through 1 F and lets
* SENSE move under its own load (VGP to sense). Both keep the closed-loop
* operating point, since the outputs are tied at DC through 1 GH.
Xforward vsp agnd vgp_forward nb pb vdd_buf 0 vgp_buffer
Cforward xforward.sense forward_ac 1
Vforward forward_ac 0 dc 0 ac 1
Cline_f  vgp_forward 0     3p

Xreturn  vsp agnd vgp_return nb pb vdd 0 vgp_buffer
Ltie     vgp_forward vgp_return 1G
Creturn  vgp_return return_ac 1
Vreturn  return_ac 0 dc 0 ac 1
Cline_r  vgp_return 0      3p

.control
set num_threads=1

* Operating point that regulates
let vs_loop = 0
let vs_rail = 0
let tries = 0
op
let vs_rail = v(vdd) / 2 - 0.1
let vs_loop = v(vsp) - v(agnd)
while (v(vdd) - v(vgp_forward) < 0.1) & (tries < 6)
  let vs_loop = vs_loop - 0.1
  alterparam vs = $&vs_loop
  reset
  op
  let tries = tries + 1
end
let vgp_v = v(vgp_forward)
let idd_ua = 1e6 * i(Vbuffer)
let vs_loop = v(vsp) - v(agnd)
print vs_loop vgp_v idd_ua

* Loop gain
ac dec 40 10 100Meg
let loop = -v(vgp_forward) * v(xreturn.sense)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
meas ac ugf_hz when loop_db=0
meas ac phase_deg find loop_deg when loop_db=0
let loop_dc_db = loop_db[0]
let pm_vgp_deg = 180 + phase_deg
print loop_dc_db ugf_hz pm_vgp_deg

* Dropout with the tap 0.1 V inside the rail
alterparam vs = $&vs_rail
reset
op
* The railed output settles microvolts either side of the rail.
let vgp_dropout_mv = 1000 * abs(v(vdd) - v(vgp_forward))
print vgp_dropout_mv
.endc

.end
