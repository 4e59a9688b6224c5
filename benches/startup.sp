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

* A failed measure keeps its old value, so last_out is preset to 1 s, and an
* output still drifting near the end of the run counts as not settled.
.control
set num_threads=1
* Supply ramp from zero, every node at VSS
tran 50n 300u 0 50n uic
let last_out = 1
let error = abs(v(outp) - v(outp)[length(v(outp))-1]) + abs(v(outn) - v(outn)[length(v(outn))-1])
meas tran last_out when error=0.01 cross=last
meas tran late_p find v(outp) at=280u
meas tran late_n find v(outn) at=280u
let drift_ramp = abs(late_p - v(outp)[length(v(outp))-1]) + abs(late_n - v(outn)[length(v(outn))-1])
set settle_ramp = "$&last_out"
set drift_ramp  = "$&drift_ramp"

* Full supply, state nodes released from VDD
* The initial solution with the state nodes held at VDD converges only with
* a firmer shunt on every node; 1 Gohm draws at most 3.6 nA.
alterparam start=1
alterparam ramp_time=0
reset
option rshunt=1e9
tran 50n 300u 0 50n
let last_out = 1
let error = abs(v(outp) - v(outp)[length(v(outp))-1]) + abs(v(outn) - v(outn)[length(v(outn))-1])
meas tran last_out when error=0.01 cross=last
meas tran late_p find v(outp) at=280u
meas tran late_n find v(outn) at=280u
let drift_high = abs(late_p - v(outp)[length(v(outp))-1]) + abs(late_n - v(outn)[length(v(outn))-1])

let settle = vector(2)
let drift  = vector(2)
let settle[0] = $settle_ramp
let settle[1] = last_out
let drift[0]  = $drift_ramp
let drift[1]  = drift_high
let settle_us = vecmax(settle)*1e6
let drift_mv  = vecmax(drift)*1e3
if drift_mv > 2
  let settle_us = 1e6
end
print settle_us drift_mv
.endc
.end
