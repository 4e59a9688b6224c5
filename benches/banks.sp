* ============================================================================
* banks.sp -- switch poles of the largest bank and bridge
* ============================================================================
.include netlist/ladder.param

.param range = 1
vsupply  vdd   0   {vdd}
vrh      rh    0   {range*vdd}
vrl      rl    0   {(1 - range)*vdd}

* ----------------------------------------------------------------------------
* C3 bank and C2 bridge, driven at AGND with 1 V of AC
* ----------------------------------------------------------------------------
vbank    top   0   dc {vdd/2} ac 1
xbank    top   rh  0          cap_bank    fixed=c3_fixed switched=c3_switched units=c3_units
vbridge  a     0   dc {vdd/2} ac 1
vfar     b     0   {vdd/2}
vagnd    agnd  0   {vdd/2}
xbridge  a     b   rh rl agnd vdd 0 cap_bridge  fixed=c2_fixed switched=c2_switched units=c2_units

* For a pole well above 1 MHz the admittance is j w (Cf + Cs) + w^2 R Cs^2,
* so R follows from the real part once Cs is known from the two ranges.
.control
set num_threads=1
ac lin 1 1meg 1meg
let w = 2*pi*1e6
let bank_c_on    = imag(-i(vbank))/w
let bank_g       = real(-i(vbank))
let bridge_c_on  = imag(-i(vbridge))/w
let bridge_g     = real(-i(vbridge))
set bank_c_on    = $&bank_c_on
set bank_g       = $&bank_g
set bridge_c_on  = $&bridge_c_on
set bridge_g     = $&bridge_g
alterparam range=0
reset
ac lin 1 1meg 1meg
let w = 2*pi*1e6
let bank_cs      = $bank_c_on - imag(-i(vbank))/w
let bridge_cs    = $bridge_c_on - imag(-i(vbridge))/w
let bank_r       = $bank_g/(w*bank_cs)^2
let bridge_r     = $bridge_g/(w*bridge_cs)^2
let bank_pole_mhz   = 1/(2*pi*bank_r*bank_cs)/1e6
let bridge_pole_mhz = 1/(2*pi*bridge_r*bridge_cs)/1e6
let bank_cs_pf   = bank_cs*1e12
let bridge_cs_pf = bridge_cs*1e12
print bank_cs_pf bank_r bank_pole_mhz bridge_cs_pf bridge_r bridge_pole_mhz
.endc
.end
