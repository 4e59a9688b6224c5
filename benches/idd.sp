* ============================================================================
* idd.sp -- supply current of the whole macro
* ============================================================================
.include netlist/ladder.param
.include netlist/volgmlp_core.spice
.include netlist/volgmlp.spice
.include benches/fixture.spice

* The bias current comes from the bench and is not counted; vmeter carries
* only the macro's own VDD current.
.control
set num_threads=1
tran 100n 60u 0 100n
meas tran idd_avg avg i(vmeter) from=40u to=60u
let idd_ma = idd_avg*1e3
print idd_ma
.endc
.end
