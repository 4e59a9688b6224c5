* ============================================================================
* startup.sp -- settling after a supply ramp from zero
* ============================================================================
.include netlist/ladder.param
.include netlist/volgmlp_core.spice
.include netlist/volgmlp.spice
.include benches/fixture.spice

.param ramp_time = 10u
.param start     = 0

* Every state node starts at VSS (start = 0) or at the final VDD (start = 1)
.ic v(xdut.v1p)={start*vdd} v(xdut.v1n)={start*vdd}
+   v(xdut.i2p)={start*vdd} v(xdut.i2n)={start*vdd}
+   v(xdut.v3p)={start*vdd} v(xdut.v3n)={start*vdd}
+   v(xdut.i4p)={start*vdd} v(xdut.i4n)={start*vdd}
+   v(xdut.v5p)={start*vdd} v(xdut.v5n)={start*vdd}

* A failed measure keeps its old value, so last_out is preset to 1 s, and an
* output still drifting near the end of the run counts as not settled.
.control
set num_threads=1
let settle = vector(2)
let drift  = vector(2)
let index  = 0
foreach level 0 1
  alterparam start=$level
  reset
  tran 50n 300u 0 50n uic
  let last_out = 1
  let error = abs(v(outp) - v(outp)[length(v(outp))-1]) + abs(v(outn) - v(outn)[length(v(outn))-1])
  meas tran last_out when error=0.01 cross=last
  meas tran late_p find v(outp) at=280u
  meas tran late_n find v(outn) at=280u
  let drift[index] = abs(late_p - v(outp)[length(v(outp))-1]) + abs(late_n - v(outn)[length(v(outn))-1])
  let settle[index] = last_out
  if drift[index] > 2m
    let settle[index] = 1
  end
  let index = index + 1
end
let settle_us = vecmax(settle)*1e6
let drift_mv  = vecmax(drift)*1e3
print settle_us drift_mv
.endc
.end
