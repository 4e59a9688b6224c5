* ============================================================================
* offset.sp -- differential output offset, one mismatch sample
* ============================================================================
.include netlist/ladder.param
.include netlist/volgmlp_core.spice
.include netlist/volgmlp.spice
.include benches/fixture.spice

.control
set num_threads=1
tran 100n 60u 0 100n
meas tran vos find v(outp,outn) at=60u
let vos_mv = vos*1e3
print vos_mv
.endc
.end
