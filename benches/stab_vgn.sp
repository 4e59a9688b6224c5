* ==========================================================================
* stab_vgn.sp -- loop gain of the VGN line buffer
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
Vtap     agnd     vsn_src  {vs}
Rtap     vsn_src  vsn      20k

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
* Vforward (sense to VGN); the return copy drives VGN through 1 F and lets
* SENSE move under its own load (VGN to sense). Both keep the closed-loop
* operating point, since the outputs are tied at DC through 1 GH.
Xforward vsn agnd vgn_forward nb pb vdd_buf 0 vgn_buffer
Cforward xforward.sense forward_ac 1
Vforward forward_ac 0 dc 0 ac 1
Cline_f  vgn_forward 0     3p

Xreturn  vsn agnd vgn_return nb pb vdd 0 vgn_buffer
Ltie     vgn_forward vgn_return 1G
Creturn  vgn_return return_ac 1
Vreturn  return_ac 0 dc 0 ac 1
Cline_r  vgn_return 0      3p

.control
set num_threads=1

* Operating point that regulates
let vs_loop = 0
let vs_rail = 0
let tries = 0
op
let vs_rail = v(vdd) / 2 - 0.1
let vs_loop = v(agnd) - v(vsn)
while (v(vgn_forward) < 0.1) & (tries < 6)
  let vs_loop = vs_loop - 0.1
  alterparam vs = $&vs_loop
  reset
  op
  let tries = tries + 1
end
let vgn_v = v(vgn_forward)
let idd_ua = 1e6 * i(Vbuffer)
let vs_loop = v(agnd) - v(vsn)
print vs_loop vgn_v idd_ua

* Loop gain
ac dec 40 10 100Meg
let loop = -v(vgn_forward) * v(xreturn.sense)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
meas ac ugf_hz when loop_db=0
meas ac phase_deg find loop_deg when loop_db=0
let loop_dc_db = loop_db[0]
let pm_vgn_deg = 180 + phase_deg
print loop_dc_db ugf_hz pm_vgn_deg

* Dropout with the tap 0.1 V inside the rail
alterparam vs = $&vs_rail
reset
op
* The railed output settles microvolts either side of the rail.
let vgn_dropout_mv = 1000 * abs(v(vgn_forward))
print vgn_dropout_mv
.endc

.end
