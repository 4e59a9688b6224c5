* ============================================================================
* step_rc.sp -- first-order RC step for the settling tests
* ============================================================================
* Run from tests/cases: ngspice -b step_rc.sp
* A 0.1 V step at 1 us into 1 us of RC comes within 2 mV of its final
* value 1 us * ln(50) after the step.

Vin    in   0    pwl(0 0 1u 0 1.001u 0.1)
Rs     in   out  1k
Cl     out  0    1n

.control
set num_threads=1
tran 20n 12u 0 20n
linearize v(out)
wrdata step_rc.txt v(out)
set wr_vecnames
wrdata step_rc_named.txt v(out)
.endc
.end
