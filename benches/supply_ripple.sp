* ============================================================================
* supply_ripple.sp -- 2 fc tone on VDD at both outputs
* ============================================================================
.include netlist/ladder.param
.include netlist/volgmlp_core.spice
.include netlist/volgmlp.spice
.include benches/fixture.spice

* A unit AC tone on VDD and on the pins held at 1, at 2 fc. The inputs and
* their common mode stay quiet.
.param supply_ac = 1
.param fc        = '1e6/(1 + 3*range)'
.ac lin 1 {2*fc} {2*fc}

* The default solver stays: KLU's operating point turns to NaN in two of
* ten mismatch samples at tt.
.control
set num_threads=1
run
let diff           = v(outp) - v(outn)
let common         = (v(outp) + v(outn))/2
let reject_diff_db = -db(diff)
let reject_cm_db   = -db(common)
let reject_agnd_db = -db(v(agnd))
print reject_diff_db reject_cm_db reject_agnd_db
.endc
.end
