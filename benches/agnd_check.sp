* ==========================================================================
* agnd_check.sp -- AGND error under load and after a supply ramp
* ==========================================================================

.include netlist/ladder.param

* --------------------------------------------------------------------------
* Steady supply
* --------------------------------------------------------------------------
Vdd      vdd      0       {vdd}
Vagnd    vdd      vddag   0
Ibias    vdd      ibias   10u
Xbias    ibias    nb      pb      vdd      0        bias
Xagnd    agnd     nb      vddag   0        agnd_buffer
Cload    agnd     0       10p
Iload    agnd     0       dc 0

* --------------------------------------------------------------------------
* Supply ramp from zero in 10 us, load of 20 uA at mid-rail
* --------------------------------------------------------------------------
Vramp    vramp    0       pwl(0 0 10u {vdd})
Iramp    vramp    iramp   pwl(0 0 10u 10u)
Xrbias   iramp    nramp   pramp   vramp    0        bias
Xramp    agramp   nramp   vramp   0        agnd_buffer
Cramp    agramp   0       10p
Rramp    agramp   0       82.5k

.control
set num_threads=1

* Error against VDD/2
op
let idd_agnd_ua    = i(vagnd) * 1e6
let agnd_err_mv    = (v(agnd) - v(vdd)/2) * 1e3
print idd_agnd_ua agnd_err_mv
alter iload dc=20u
op
let agnd_err_source_mv = (v(agnd) - v(vdd)/2) * 1e3
print agnd_err_source_mv
alter iload dc=-20u
op
let agnd_err_sink_mv   = (v(agnd) - v(vdd)/2) * 1e3
print agnd_err_sink_mv

* Settling within 5 mV of the final value
alter iload dc=0
tran 10n 60u
meas tran agnd_final find v(agramp) at=60u
let agnd_miss = abs(v(agramp) - agnd_final)
meas tran settle_s when agnd_miss=5m fall=last
let settle_agnd_us = settle_s * 1e6
print settle_agnd_us
.endc
.end
