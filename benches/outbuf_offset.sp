* ==========================================================================
* outbuf_offset.sp -- input offset of the output buffer
* ==========================================================================

.include netlist/ladder.param

Vdd      vdd      0       {vdd}
Ibias    vdd      ibias   10u
Xbias    ibias    nb      pb      vdd      0        bias
Vsource  source   0       {vdd/2}
Rsource  source   in      1k
Xbuffer  in       out     nb      vdd      0        out_buffer
Rload    out      load    500
Cload    load     0       5p

.control
set num_threads=1
op
let vos_out_mv = (v(out) - v(in)) * 1e3
print vos_out_mv
.endc
.end
