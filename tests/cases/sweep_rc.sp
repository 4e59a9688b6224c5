* ============================================================================
* sweep_rc.sp -- first-order RC sweep for the trim tests
* ============================================================================
* Run from tests/cases: ngspice -b sweep_rc.sp
* The pole sits at 1 MHz, so the -1 dB point is 1 MHz * sqrt(10^0.1 - 1).

.param rval = 1k
.param cval = {1 / (2 * 3.14159265358979 * rval * 1e6)}

Vin    in   0    dc 0 ac 1
Rs     in   out  {rval}
Cl     out  0    {cval}

.control
set num_threads=1
ac dec 100 1k 100meg
let gain = vdb(out)
wrdata sweep_rc.txt gain
set wr_vecnames
wrdata sweep_rc_named.txt gain
.endc
.end
