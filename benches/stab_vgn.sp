* ==========================================================================
* stab_vgn.sp -- loop gain of the VGN line buffer at both end codes
* ==========================================================================

.include netlist/ladder.param

.param vs = 0.3

* Operating points by source stepping alone: at a railed tap gmin stepping
* fails before source stepping converges, and its warning stops the run.
.option gminsteps=0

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
* Taps of code 0 and code 63, as voltages for the control section
* --------------------------------------------------------------------------

* stab.tcl finds the corner's own taps in stab_taps.sp and passes them as
* tap_code0 and tap_code63. The DACs stay out of this deck, since every
* operating point of the search would solve them again.
Vcode0   code0    0        {tap_code0}
Vcode63  code63   0        {tap_code63}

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

* --------------------------------------------------------------------------
* Taps of code 0 and code 63
* --------------------------------------------------------------------------
* A line that cannot regulate at a code's tap (VGN within 50 mV of VSS) is
* taken at the highest tap below it that regulates, where it leaves the
* rail. The search floor lies below AGND, because at ss_cold the line
* regulates only with the tap under AGND.
let room_bound = 0.05
let tap_floor  = -0.3
let taps   = vector(2) * 0
let used   = vector(2) * 0
let margin = vector(2) * 0
let gain   = vector(2) * 0
let room   = vector(2) * 0
let lost   = vector(2) * 0
let unity  = vector(2) * 0
let index  = 0
let vs_try = 0
let low    = 0
let high   = 0
let middle = 0
let round  = 0
let vs_rail = 0

op
let taps[0] = v(code0)
let taps[1] = v(code63)
let vs_rail = v(vdd) / 2 - 0.1

while index < 2
  * Operating point that regulates
  let vs_try = taps[index]
  alterparam vs = $&vs_try
  reset
  op
  if v(vgn_forward) < room_bound
    let low = tap_floor
    let high = vs_try
    let round = 0
    while round < 10
      let middle = (low + high) / 2
      alterparam vs = $&middle
      reset
      op
      if v(vgn_forward) < room_bound
        let high = middle
      else
        let low = middle
      end
      let round = round + 1
    end
    alterparam vs = $&low
    reset
    op
  end
  let used[index] = v(agnd) - v(vsn)
  let room[index] = v(vgn_forward)
  if room[index] < room_bound
    echo "VGN regulates at no tap down to the floor; its margin reads 0"
    let lost[index] = 1
  end

  * Loop gain
  * A failed measure keeps its old value, so each is preset to fail.
  ac dec 40 10 10Meg
  let loop = -v(vgn_forward) * v(xreturn.sense)
  let loop_db = db(loop)
  let loop_deg = 180 / pi * cph(loop)
  let ugf_hz = 0
  let phase_deg = -180
  meas ac ugf_hz when loop_db=0
  meas ac phase_deg find loop_deg when loop_db=0
  let gain[index] = loop_db[0]
  let unity[index] = ugf_hz
  let margin[index] = (180 + phase_deg) * (1 - lost[index])
  let index = index + 1
end

* --------------------------------------------------------------------------
* Margins
* --------------------------------------------------------------------------
let vsn_code0_v        = taps[0]
let vsn_code63_v       = taps[1]
let vsn_used_code0_v   = used[0]
let vsn_used_code63_v  = used[1]
let vgn_room_code0_mv  = 1000 * room[0]
let vgn_room_code63_mv = 1000 * room[1]
let loop_dc_vgn_code0_db  = gain[0]
let loop_dc_vgn_code63_db = gain[1]
let ugf_vgn_code0_hz      = unity[0]
let ugf_vgn_code63_hz     = unity[1]
let pm_vgn_code0_deg      = margin[0]
let pm_vgn_code63_deg     = margin[1]
print vsn_code0_v vsn_code63_v vsn_used_code0_v vsn_used_code63_v
print vgn_room_code0_mv vgn_room_code63_mv
print loop_dc_vgn_code0_db loop_dc_vgn_code63_db ugf_vgn_code0_hz ugf_vgn_code63_hz
print pm_vgn_code0_deg pm_vgn_code63_deg
let pm_vgn_deg = vecmin(margin)
print pm_vgn_deg

* Dropout with the tap 0.1 V inside the rail
alterparam vs = $&vs_rail
reset
op
* The railed output settles microvolts either side of the rail.
let vgn_dropout_mv = 1000 * abs(v(vgn_forward))
print vgn_dropout_mv
.endc

.end
