* ==========================================================================
* bias_check.sp -- operating point of the NB and PB lines
* ==========================================================================

.include netlist/ladder.param

* --------------------------------------------------------------------------
* Supplies and reference
* --------------------------------------------------------------------------
Vdd      vdd      0       {vdd}
Vbias    vdd      vddbias 0
Ibias    vdd      ibias   10u
Xbias    ibias    nb      pb      vddbias  0        bias

* --------------------------------------------------------------------------
* One unit on each line, drains at mid-rail
* --------------------------------------------------------------------------
Vnunit   vmid     nunit   0
Vpunit   punit    vmid    0
Vmid     vmid     0       {vdd/2}
Xnunit   nunit    nb      0       0        sg13_hv_nmos w=2u l=4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1
Xpunit   punit    pb      vdd     vdd      sg13_hv_pmos w=6u l=4u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u m=1

.control
set num_threads=1
op

let vnb_v        = v(nb)
let vsg_pb_v     = v(vdd) - v(pb)
let ibias_room_v = v(vdd) - v(ibias)
let ipb_ua       = i(vbias) * 1e6
let nunit_ua     = i(vnunit) * 1e6
let punit_ua     = i(vpunit) * 1e6
print vnb_v vsg_pb_v ibias_room_v ipb_ua nunit_ua punit_ua
.endc
.end
