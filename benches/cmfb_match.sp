* ============================================================================
* cmfb_match.sp -- differential error current of one CMFB
* ============================================================================
.include netlist/ladder.param

* VG lines at the tt overdrive of the gm_cell bench (vg_needed = 1.48 V)
.param vgo = 1.48

vsupply  vdd   0   {vdd}
vgp      vgp   0   {vdd/2 + vgo}
vgn      vgn   0   {vdd/2 - vgo}
vp       p     0   {vdd/2}
vn       n     0   {vdd/2}
xcmfb    p n p n  vgp vgn vdd 0  cmfb

.control
set num_threads=1
op
let error_na = (i(vp) - i(vn))*1e9
let common_na = (i(vp) + i(vn))*0.5e9
print error_na common_na
.endc
.end
