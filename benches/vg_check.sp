* ==========================================================================
* vg_check.sp -- VG lines and gm_cell gm against trim code
* ==========================================================================

.include netlist/ladder.param

.param code = 18

* As in dac_step.sp, the default reltol leaves the nMOS tree off its tap.
.option reltol=1e-5

* --------------------------------------------------------------------------
* Supplies and analog ground
* --------------------------------------------------------------------------

Vdd      vdd      0        {vdd}
Vagnd    agnd_src 0        {vdd/2}
Ragnd    agnd_src agnd     100

* --------------------------------------------------------------------------
* Bias
* --------------------------------------------------------------------------

Ibias    vdd      ibias    10u
Xbias    ibias    nb       pb     vdd   0     bias

* --------------------------------------------------------------------------
* Trim code, static levels through 1 kohm
* --------------------------------------------------------------------------

Vt5      t5_src   0        {vdd * (floor(code / 32) - 2 * floor(code / 64))}
Vt4      t4_src   0        {vdd * (floor(code / 16) - 2 * floor(code / 32))}
Vt3      t3_src   0        {vdd * (floor(code / 8)  - 2 * floor(code / 16))}
Vt2      t2_src   0        {vdd * (floor(code / 4)  - 2 * floor(code / 8))}
Vt1      t1_src   0        {vdd * (floor(code / 2)  - 2 * floor(code / 4))}
Vt0      t0_src   0        {vdd * (code             - 2 * floor(code / 2))}
Rt5      t5_src   trim5    1k
Rt4      t4_src   trim4    1k
Rt3      t3_src   trim3    1k
Rt2      t2_src   trim2    1k
Rt1      t1_src   trim1    1k
Rt0      t0_src   trim0    1k

* --------------------------------------------------------------------------
* DAC and VG buffers
* --------------------------------------------------------------------------

Xdac     trim5 trim4 trim3 trim2 trim1 trim0 agnd vsp vsn nb pb vdd 0 dac
Xvgp     vsp agnd vgp nb pb vdd 0 vgp_buffer
Xvgn     vsn agnd vgn nb pb vdd 0 vgn_buffer
Cline_p  vgp      0        3p
Cline_n  vgn      0        3p

* --------------------------------------------------------------------------
* Element under test and line load
* --------------------------------------------------------------------------

Vin      in       agnd     dc 0 ac 1
Vout     out      agnd     0
Xcell    in out vgp vgn vdd 0 gm_cell
Xload1   agnd agnd vgp vgn vdd 0 gm_cell
Xload2   agnd agnd vgp vgn vdd 0 gm_cell
Xload3   agnd agnd vgp vgn vdd 0 gm_cell

.csparam g0_target = {g0}

.control
set num_threads=1

let gm_us = vector(64) * 0
let vgp_v = vector(64) * 0
let vgn_v = vector(64) * 0
let target_us = g0_target*1e6
let low = 0
let high = 63
let round = 0
let middle = 0
let below = 0
let code_nominal = 0

* Fixed codes
foreach point 0 18 19 32 63
  alterparam code = $point
  reset
  op
  let vgp_v[$point] = v(vgp)
  let vgn_v[$point] = v(vgn)
  ac lin 1 1k 1k
  let gm_us[$point] = 1e6 * mag(i(Vout))
end

* Lowest code at or above the nominal gm
while round < 6
  let middle = floor((low + high) / 2)
  alterparam code = $&middle
  reset
  op
  let vgp_v[middle] = v(vgp)
  let vgn_v[middle] = v(vgn)
  ac lin 1 1k 1k
  let gm_us[middle] = 1e6 * mag(i(Vout))
  if gm_us[middle] < target_us
    let low = middle + 1
  else
    let high = middle
  end
  let round = round + 1
end
let code_nominal = low
let below = max(low - 1, 0)
alterparam code = $&below
reset
op
ac lin 1 1k 1k
let gm_us[below] = 1e6 * mag(i(Vout))

let gm_code0_us = gm_us[0]
let gm_code18_us = gm_us[18]
let gm_code32_us = gm_us[32]
let gm_code63_us = gm_us[63]
let gm_nominal_us = gm_us[code_nominal]
let gm_step18_pct = 100 * (gm_us[19] / gm_us[18] - 1)
let gm_step_nominal_pct = 100 * (gm_us[code_nominal] / gm_us[below] - 1)
let vgp_code0_v = vgp_v[0]
let vgp_code18_v = vgp_v[18]
let vgp_code63_v = vgp_v[63]
let vgn_code0_v = vgn_v[0]
let vgn_code18_v = vgn_v[18]
let vgn_code63_v = vgn_v[63]
print vgp_code0_v vgp_code18_v vgp_code63_v vgn_code0_v vgn_code18_v vgn_code63_v
print gm_code0_us gm_code18_us gm_code32_us gm_code63_us gm_step18_pct
print code_nominal gm_nominal_us gm_step_nominal_pct
.endc

.end
