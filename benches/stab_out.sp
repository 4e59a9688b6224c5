* ==========================================================================
* stab_out.sp -- loop gain of the output buffer
* ==========================================================================

.include netlist/ladder.param

* --------------------------------------------------------------------------
* Supplies and bias
* --------------------------------------------------------------------------
Vdd      vdd      0       {vdd}
Ibias    vdd      ibias   10u
Xbias    ibias    nb      pb      vdd      0        bias

* --------------------------------------------------------------------------
* Buffer with its pin load
* --------------------------------------------------------------------------
Vsource  source   0       dc {vdd/2} ac 1
Rsource  source   in      1k
Xbuffer  in       out     nb      vdd      0        out_buffer
Rload    out      load    500
Cload    load     0       5p

.control
set num_threads=1
op
ac dec 50 1k 100meg

* The feedback wire is inside the cell, so no L/C break can be placed.
* For a unity-gain follower H = T/(1+T), so T = H/(1-H) exactly.
let gain      = v(out) / v(in)
let loop      = gain / (1 - gain)
let loop_db   = db(loop)
let loop_deg  = 180 + 180/pi * cph(loop)
meas ac ugf_out_hz  when loop_db=0 fall=1
meas ac pm_out_deg  find loop_deg at=ugf_out_hz
meas ac dc_loop_db  find loop_db at=1e3
let ugf_out_mhz = ugf_out_hz / 1e6
print ugf_out_mhz
.endc
.end
