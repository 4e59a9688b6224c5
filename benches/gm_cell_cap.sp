* ============================================================================
* gm_cell_cap.sp -- input and output capacitance of one element
* ============================================================================
.include netlist/ladder.param

.param agnd    = 'vdd/2'
.param vgo     = 1.5
.param delta   = 5m
.param in_ac   = 0
.param out_ac  = 0
.param fprobe  = 1e6
.csparam step   = {delta}
.csparam target = {g0}
.csparam omega  = {2*3.141592653589793*fprobe}

* ----------------------------------------------------------------------------
* Gate lines from one control voltage
* ----------------------------------------------------------------------------
vsupply  vdd   0     {vdd}
vctl     ctl   0     {vgo}
egp      vgp   0     vol='agnd + v(ctl)'
egn      vgn   0     vol='agnd - v(ctl)'

* ----------------------------------------------------------------------------
* Element under test, both ports held at AGND
* ----------------------------------------------------------------------------
vin      in    0     dc {agnd} ac {in_ac}
vout     out   0     dc {agnd} ac {out_ac}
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
alterparam vgo=$&vg_needed

* Output admittance with the input held, one frequency
alterparam out_ac=1
reset
ac lin 1 1meg 1meg
let c_out = imag(-i(vout))/omega
let c_out_ff = c_out*1e15
print c_out_ff

* Input admittance with the output held
alterparam out_ac=0
alterparam in_ac=1
reset
ac lin 1 1meg 1meg
let c_in = imag(-i(vin))/omega
let c_in_ff = c_in*1e15
print c_in_ff
.endc
.end
