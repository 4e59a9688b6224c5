* ============================================================================
* offset.sp -- differential output offset, one mismatch sample
* ============================================================================
.include netlist/ladder.param
.include netlist/volgmlp_core.spice
.include netlist/volgmlp.spice
.include benches/fixture.spice

.control
set num_threads=1
op
let vos_mv = (v(outp) - v(outn))*1e3
print vos_mv
.endc
.end
