* ============================================================================
* gm_cell.sp -- operating point, gm ro, phase and HD3 of one element
* ============================================================================
.include netlist/ladder.param

.param agnd  = 'vdd/2'
.param vgo   = 1.5
.param delta = 5m
.param amp   = 0
.csparam supply = {vdd}
.csparam step   = {delta}
.csparam target = {g0}

* ----------------------------------------------------------------------------
* Gate lines from one control voltage
* ----------------------------------------------------------------------------
vsupply  vdd   0     {vdd}
vctl     ctl   0     {vgo}
egp      vgp   0     vol='agnd + v(ctl)'
egn      vgn   0     vol='agnd - v(ctl)'

* ----------------------------------------------------------------------------
* Elements under test, outputs held at AGND
* ----------------------------------------------------------------------------
vin      in    0     dc {agnd} ac 1 sin({agnd} {amp} 10k)
vout     out   0     {agnd}
xdut     in    out   vgp vgn vdd 0  gm_cell

vin_hi   in_hi 0     {agnd + delta}
vout_hi  o_hi  0     {agnd}
xhi      in_hi o_hi  vgp vgn vdd 0  gm_cell
vin_lo   in_lo 0     {agnd - delta}
vout_lo  o_lo  0     {agnd}
xlo      in_lo o_lo  vgp vgn vdd 0  gm_cell

.control
set num_threads=1

* Gate overdrive for gm = g0
dc vctl 1.0 2.0 2m
let gm = (i(vout_lo) - i(vout_hi))/(2*step)
meas dc vg_needed when gm=$&target
let headroom_mv = (supply/2 - 0.05 - vg_needed)*1e3
print vg_needed headroom_mv
let mid  = supply/2
let low  = mid - 0.05
let high = mid + 0.05
set mid_volts  = $&mid
set low_volts  = $&low
set high_volts = $&high
alterparam vgo=$&vg_needed
reset

* Output conductance
op
let idd_ua = -i(vsupply)/3*1e6
print idd_ua
dc vout $low_volts $high_volts 5m
let gout = deriv(-i(vout))
meas dc gout_mid find gout at=$mid_volts
let gm_ro = target/gout_mid
print gm_ro

* Phase at 1 MHz, against an ideal inverting gm
ac dec 20 10k 10meg
let phase = cph(-i(vout))
meas ac phase_fc find phase at=1e6
let phase_mrad = phase_fc*1e3
print phase_mrad

* Third harmonic at 0.13 V peak
alterparam amp=0.13
reset
tran 0.2u 200u 0 0.2u
fourier 10k i(vout)
let spectrum = fourier11
let hd3_dbc = 20*log10(spectrum[1][3]/spectrum[1][1])
print hd3_dbc
.endc
.end
