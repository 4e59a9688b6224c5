* ==========================================================================
* dac_step.sp -- trim DAC tap voltage and step against code
* ==========================================================================

* With the default reltol the weakly driven nMOS tree at ss_cold stops up to
* 0.5 mV off its tap, which reads as a false 3% step.
.option reltol=1e-5

* --------------------------------------------------------------------------
* Supplies and analog ground
* --------------------------------------------------------------------------

Vdd      vdd      0      {vdd}
Vdac     vdd      vdd_dac 0
Eagnd    agnd_src 0      vdd    0     0.5
Ragnd    agnd_src agnd   100

* --------------------------------------------------------------------------
* Bias
* --------------------------------------------------------------------------

Ibias    vdd      ibias    10u
Xbias    ibias    nb       pb     vdd   0     bias

* --------------------------------------------------------------------------
* Trim code in Gray order, static levels through 1 kohm
* --------------------------------------------------------------------------

* The sweep walks the codes in Gray order, so that one bit changes per step.
* In binary order nearly every step falls back to gmin stepping.
Vstep    step     0      0
Bt0      t0_src   0      V = {vdd} * (floor((v(step) + 1.5) / 2) - 2 * floor((v(step) + 1.5) / 4))
Bt1      t1_src   0      V = {vdd} * (floor((v(step) + 2.5) / 4) - 2 * floor((v(step) + 2.5) / 8))
Bt2      t2_src   0      V = {vdd} * (floor((v(step) + 4.5) / 8) - 2 * floor((v(step) + 4.5) / 16))
Bt3      t3_src   0      V = {vdd} * (floor((v(step) + 8.5) / 16) - 2 * floor((v(step) + 8.5) / 32))
Bt4      t4_src   0      V = {vdd} * (floor((v(step) + 16.5) / 32) - 2 * floor((v(step) + 16.5) / 64))
Bt5      t5_src   0      V = {vdd} * (floor((v(step) + 32.5) / 64) - 2 * floor((v(step) + 32.5) / 128))
Rt5      t5_src   trim5  1k
Rt4      t4_src   trim4  1k
Rt3      t3_src   trim3  1k
Rt2      t2_src   trim2  1k
Rt1      t1_src   trim1  1k
Rt0      t0_src   trim0  1k

* --------------------------------------------------------------------------
* Device under test
* --------------------------------------------------------------------------

Xdac     trim5 trim4 trim3 trim2 trim1 trim0 agnd vsp vsn nb pb vdd_dac 0 dac

.control
set num_threads=1

* Code sweep
dc Vstep 0 63 1
let code = 0 * v(step)
let weight = 1
foreach bit t0_src t1_src t2_src t3_src t4_src t5_src
  let code = code + weight * floor(v($bit) / v(vdd) + 0.5)
  let weight = 2 * weight
end

* Sweep points in code order
let vs_upper = vector(64)
let vs_lower = vector(64)
let index = 0
while index < 64
  let target = code[index]
  let vs_upper[target] = v(vsp)[index] - v(agnd)[index]
  let vs_lower[target] = v(agnd)[index] - v(vsn)[index]
  if target eq 32
    let idd_ua = 1e6 * i(Vdac)[index]
  end
  let index = index + 1
end

* Steps in percent of the lower code
let rise_upper = 100 * (vs_upper[1,63] / vs_upper[0,62] - 1)
let rise_lower = 100 * (vs_lower[1,63] / vs_lower[0,62] - 1)
let step_max_pct = max(vecmax(rise_upper), vecmax(rise_lower))
let step_min_pct = min(vecmin(rise_upper), vecmin(rise_lower))
let balance_pct = 100 * vecmax(abs(vs_upper - vs_lower) / vs_upper)

let vs_code0 = vs_upper[0]
let vs_code18 = vs_upper[18]
let vs_code32 = vs_upper[32]
let vs_code63 = vs_upper[63]
let vsn_code0 = vs_lower[0]
let vsn_code63 = vs_lower[63]
print vs_code0 vs_code18 vs_code32 vs_code63 vsn_code0 vsn_code63
print step_max_pct step_min_pct balance_pct idd_ua

* Supply dependence at code 40, step 48
alter Vstep dc = 48
let vdd_low = v(vdd)[0]
let vdd_high = vdd_low + 0.3
dc Vdd $&vdd_low $&vdd_high 0.3
let vs_mid = v(vsp) - v(agnd)
let vs_supply_pct = 100 * (vs_mid[1] / vs_mid[0] - 1)
print vs_supply_pct
.endc

.end
