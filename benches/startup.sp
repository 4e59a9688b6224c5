* ============================================================================
* startup.sp -- recovery after a supply ramp and from nodes at VDD
* ============================================================================
.include netlist/ladder.param
.include netlist/volgmlp_core.spice
.include netlist/volgmlp.spice
.include benches/fixture.spice

.param ramp_time = 10u
.param start     = 0

* State nodes at VSS (start = 0) or held at VDD by the initial solution
* (start = 1). A node can only sit at VDD once the supply is up, so the
* second run starts from a full supply and releases the nodes at t = 0.
.ic v(xdut.v1p)={start*vdd} v(xdut.v1n)={start*vdd}
+   v(xdut.i2p)={start*vdd} v(xdut.i2n)={start*vdd}
+   v(xdut.v3p)={start*vdd} v(xdut.v3n)={start*vdd}
+   v(xdut.i4p)={start*vdd} v(xdut.i4n)={start*vdd}
+   v(xdut.v5p)={start*vdd} v(xdut.v5n)={start*vdd}

* The default solver is kept. With KLU the supply-ramp run aborts at tt on
* a singular matrix in the DAC, and at ss_cold it had not ended after 300 s.

.control
set num_threads=1

* ----------------------------------------------------------------------------
* Bounds of the final state
* ----------------------------------------------------------------------------
* Common mode of the outputs and of each state pair from AGND, room of each
* VG line to its rail, and the differential output, five sigmas of the
* 8 mV offset row.
let cm_bound   = 0.05
let rail_bound = 0.05
let diff_bound = 0.04

* Figures of each start, supply ramp first
let settle     = vector(2) * 0
let drift      = vector(2) * 0
let wrong      = vector(2) * 0
let out_cm     = vector(2) * 0
let out_diff   = vector(2) * 0
let state_cm   = vector(2) * 0
let vgp_room   = vector(2) * 0
let vgn_room   = vector(2) * 0
let vgp_demand = vector(2) * 0
let vgn_demand = vector(2) * 0
let run        = 0

* Each run lasts 40 us. Every start settles within 15 us at every corner
* and range, and a core that latches has its state pairs at the rails by
* then, so the last 10 us only show that nothing still moves. The slow
* differential poles of the ladder are not excited, since the inputs carry
* no difference. Steps may grow to 250 ns, but the step argument stays at
* 50 ns: at 200 ns the supply-ramp run stops at its first time point.
while run < 2
  if run eq 0
    * Supply ramp from zero, every node at VSS
    set start_name = "supply ramp"
    tran 50n 40u 0 250n uic
  else
    * Full supply, state nodes released from VDD. The circuit is the one
    * of the first run, with no shunt beyond the configuration's own.
    set start_name = "nodes released high"
    alterparam start=1
    alterparam ramp_time=0
    reset
    tran 50n 40u 0 250n
  end

  * Settling against the final value
  * A failed measure keeps its old value, so each is preset to a value that
  * fails: 1 s of settling and outputs 1 kV off at 30 us.
  let last = length(v(outp)) - 1
  let last_out = 1
  let late_p = 1e3
  let late_n = 1e3
  let error = abs(v(outp) - v(outp)[last]) + abs(v(outn) - v(outn)[last])
  meas tran last_out when error=0.01 cross=last
  meas tran late_p find v(outp) at=30u
  meas tran late_n find v(outn) at=30u
  let settle[run] = last_out
  let drift[run] = abs(late_p - v(outp)[last]) + abs(late_n - v(outn)[last])

  * Final state
  let agnd_end = v(agnd)[last]
  let cm_end   = (v(outp)[last] + v(outn)[last]) / 2 - agnd_end
  let diff_end = v(outp)[last] - v(outn)[last]
  let state_end = vector(5)
  let state_end[0] = (v(xdut.v1p)[last] + v(xdut.v1n)[last]) / 2 - agnd_end
  let state_end[1] = (v(xdut.i2p)[last] + v(xdut.i2n)[last]) / 2 - agnd_end
  let state_end[2] = (v(xdut.v3p)[last] + v(xdut.v3n)[last]) / 2 - agnd_end
  let state_end[3] = (v(xdut.i4p)[last] + v(xdut.i4n)[last]) / 2 - agnd_end
  let state_end[4] = (v(xdut.v5p)[last] + v(xdut.v5n)[last]) / 2 - agnd_end
  let state_worst = vecmax(abs(state_end))
  let vgp_end  = v(vdd)[last] - v(xdut.vgp)[last]
  let vgn_end  = v(xdut.vgn)[last]
  let vgp_ask  = v(xdut.xvgp.nref)[last] - v(xdut.xvgp.sense)[last]
  let vgn_ask  = v(xdut.xvgn.sense)[last] - v(xdut.xvgn.pref)[last]
  let out_cm[run]     = cm_end
  let out_diff[run]   = diff_end
  let state_cm[run]   = state_worst
  let vgp_room[run]   = vgp_end
  let vgn_room[run]   = vgn_end
  let vgp_demand[run] = vgp_ask
  let vgn_demand[run] = vgn_ask
  let cm_mv    = 1000 * cm_end
  let diff_mv  = 1000 * diff_end
  let vgp_mv   = 1000 * vgp_end
  let vgn_mv   = 1000 * vgn_end

  * A latched core holds its state pairs near a rail, so the common mode of
  * the outputs or of a state pair leaves AGND. A VG line short of headroom
  * sits on its rail with the core's states at AGND, as both lines do at
  * ss_cold at every code, and its buffer still drives it towards that rail
  * because the replica composite carries less than its reference current
  * (VGP: SENSE below NREF, VGN: SENSE above PREF). A line on its rail counts
  * as a wrong state only where its buffer asks it to leave the rail.
  if abs(cm_end) > cm_bound
    echo "wrong final state, $start_name: output common mode $&cm_mv mV from AGND, bound 50 mV"
    let wrong[run] = 1
  end
  if abs(state_end[0]) > cm_bound
    let state_mv = 1000 * state_end[0]
    echo "wrong final state, $start_name: V1 common mode $&state_mv mV from AGND, bound 50 mV"
    let wrong[run] = 1
  end
  if abs(state_end[1]) > cm_bound
    let state_mv = 1000 * state_end[1]
    echo "wrong final state, $start_name: I2 common mode $&state_mv mV from AGND, bound 50 mV"
    let wrong[run] = 1
  end
  if abs(state_end[2]) > cm_bound
    let state_mv = 1000 * state_end[2]
    echo "wrong final state, $start_name: V3 common mode $&state_mv mV from AGND, bound 50 mV"
    let wrong[run] = 1
  end
  if abs(state_end[3]) > cm_bound
    let state_mv = 1000 * state_end[3]
    echo "wrong final state, $start_name: I4 common mode $&state_mv mV from AGND, bound 50 mV"
    let wrong[run] = 1
  end
  if abs(state_end[4]) > cm_bound
    let state_mv = 1000 * state_end[4]
    echo "wrong final state, $start_name: V5 common mode $&state_mv mV from AGND, bound 50 mV"
    let wrong[run] = 1
  end
  if vgp_end < rail_bound
    if vgp_ask > 0
      echo "note, $start_name: VGP $&vgp_mv mV from VDD, short of headroom (its buffer drives it to the rail)"
    else
      echo "wrong final state, $start_name: VGP $&vgp_mv mV from VDD while its buffer drives it off the rail"
      let wrong[run] = 1
    end
  end
  if vgn_end < rail_bound
    if vgn_ask > 0
      echo "note, $start_name: VGN $&vgn_mv mV from VSS, short of headroom (its buffer drives it to the rail)"
    else
      echo "wrong final state, $start_name: VGN $&vgn_mv mV from VSS while its buffer drives it off the rail"
      let wrong[run] = 1
    end
  end
  if abs(diff_end) > diff_bound
    echo "wrong final state, $start_name: differential output $&diff_mv mV, bound 40 mV"
    let wrong[run] = 1
  end
  let run = run + 1
end

* ----------------------------------------------------------------------------
* Worst of both starts
* ----------------------------------------------------------------------------
let settle_ramp_us   = 1e6 * settle[0]
let settle_high_us   = 1e6 * settle[1]
let out_cm_ramp_mv   = 1000 * out_cm[0]
let out_cm_high_mv   = 1000 * out_cm[1]
let out_diff_ramp_mv = 1000 * out_diff[0]
let out_diff_high_mv = 1000 * out_diff[1]
let state_cm_ramp_mv = 1000 * state_cm[0]
let state_cm_high_mv = 1000 * state_cm[1]
let vgp_room_ramp_mv = 1000 * vgp_room[0]
let vgp_room_high_mv = 1000 * vgp_room[1]
let vgn_room_ramp_mv = 1000 * vgn_room[0]
let vgn_room_high_mv = 1000 * vgn_room[1]
let vgp_demand_ramp_mv = 1000 * vgp_demand[0]
let vgp_demand_high_mv = 1000 * vgp_demand[1]
let vgn_demand_ramp_mv = 1000 * vgn_demand[0]
let vgn_demand_high_mv = 1000 * vgn_demand[1]
print settle_ramp_us settle_high_us out_cm_ramp_mv out_cm_high_mv
print out_diff_ramp_mv out_diff_high_mv state_cm_ramp_mv state_cm_high_mv
print vgp_room_ramp_mv vgp_room_high_mv vgn_room_ramp_mv vgn_room_high_mv
print vgp_demand_ramp_mv vgp_demand_high_mv vgn_demand_ramp_mv vgn_demand_high_mv

let settle_us = vecmax(settle) * 1e6
let drift_mv  = vecmax(drift) * 1e3
if drift_mv > 2
  echo "settle_us reads 1e6: the outputs still move $&drift_mv mV after 30 us"
  let settle_us = 1e6
end
if vecmax(wrong) > 0
  echo "settle_us reads 1e6: the final state is wrong"
  let settle_us = 1e6
end
print settle_us drift_mv
.endc
.end
