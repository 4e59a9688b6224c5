* ============================================================================
* idd.sp -- supply current of the whole macro
* ============================================================================
.include netlist/ladder.param
.include netlist/volgmlp_core.spice
.include netlist/volgmlp.spice
.include benches/fixture.spice

* The bias current comes from the bench and is not counted; vmeter carries
* only the macro's own VDD current.
* Every source is at DC and the supply has no ramp, so the operating point
* is the state that a transient starting from it would hold.
.control
set num_threads=1
op
let idd_ma = i(vmeter)*1e3
print idd_ma
.endc
.end
