* ============================================================================
* noise.sp -- integrated differential output noise, 1 kHz to 2 fc
* ============================================================================
.include netlist/ladder.param
.include netlist/volgmlp_core.spice
.include netlist/volgmlp.spice
.include benches/fixture.spice

.param fc = '1e6/(1 + 3*range)'
.noise v(outp,outn) vtone1 dec 40 1k {2*fc}

.control
set num_threads=1
run
setplot noise2
let vn_uv = onoise_total*1e6
print vn_uv
.endc
.end
