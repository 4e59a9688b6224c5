* ==========================================================================
* stab_agnd.sp -- loop gain of the analog ground follower
* ==========================================================================

.include netlist/ladder.param

* --------------------------------------------------------------------------
* Supplies and bias
* --------------------------------------------------------------------------
Vdd      vdd      0       {vdd}
Ibias    vdd      ibias   10u
Xbias    ibias    nb      pb      vdd      0        bias

* --------------------------------------------------------------------------
* Three followers: no load current, 20 uA out, 20 uA in
* --------------------------------------------------------------------------
Xidle    agidle   nb      vdd     0        agnd_buffer
Cidle    agidle   0       10p

Xsource  agsrc    nb      vdd     0        agnd_buffer
Csource  agsrc    0       10p
Isource  agsrc    0       20u

Xsink    agsnk    nb      vdd     0        agnd_buffer
Csink    agsnk    0       10p
Isink    0        agsnk   20u

* The divider node REF inside each cell is driven through 1 F, so at AC
* it carries the test signal and at DC it keeps its own bias.
Vinject  inject   0       dc 0 ac 1
Cidlej   inject   xidle.ref    1
Csrcj    inject   xsource.ref  1
Csnkj    inject   xsink.ref    1

.control
set num_threads=1
op
ac dec 50 100 100meg

* The feedback wire is inside the cell, so no L/C break can be placed.
* For a unity-gain follower H = T/(1+T), so T = H/(1-H) exactly.
let loop_idle = v(agidle) / v(xidle.ref)
let loop_idle = loop_idle / (1 - loop_idle)
let loop_src  = v(agsrc) / v(xsource.ref)
let loop_src  = loop_src / (1 - loop_src)
let loop_snk  = v(agsnk) / v(xsink.ref)
let loop_snk  = loop_snk / (1 - loop_snk)

let db_idle   = db(loop_idle)
let db_src    = db(loop_src)
let db_snk    = db(loop_snk)
let deg_idle  = 180 + 180/pi * cph(loop_idle)
let deg_src   = 180 + 180/pi * cph(loop_src)
let deg_snk   = 180 + 180/pi * cph(loop_snk)

meas ac ugf_idle_hz   when db_idle=0 fall=1
meas ac ugf_source_hz when db_src=0  fall=1
meas ac ugf_sink_hz   when db_snk=0  fall=1
meas ac pm_idle_deg   find deg_idle at=ugf_idle_hz
meas ac pm_source_deg find deg_src  at=ugf_source_hz
meas ac pm_sink_deg   find deg_snk  at=ugf_sink_hz
meas ac dc_loop_db    find db_idle  at=100

let pm_agnd_deg = min(pm_idle_deg, min(pm_source_deg, pm_sink_deg))
print pm_agnd_deg
.endc
.end
