===========================
volgmlp block bench results
===========================

1 Runs
======

The figures in sections 2 to 6 were printed by ``make blocks``
(benches/blocks.toml, one ``signoff sim`` per bench and corner) on the
leaf schematics of the present circuit (g0 = 22 uS, a CMFB of eight
elements at two thirds of the ladder's length), in 7 minutes. Section 7
gives the same benches where process, supply and passives cross
(``make crossings``, benches/crossings.toml). Each table gives the bench's
own figure names. Budgets are the plan's block budgets. A figure that
misses its budget is marked and stands in signoff/pending.

2 gm_cell
=========

The gm_cell bench finds the VG overdrive for gm = g0 (22 uS), then reads
the output conductance at DC, the phase at 1 MHz and HD3 at 0.13 V peak.

.. list-table::
   :header-rows: 1

   * - Figure
     - Budget
     - tt
     - ss_cold
     - ff_hot
   * - vg_needed (V)
     -
     - 1.480
     - 1.659
     - 1.251
   * - headroom_mv
     - 0 or more
     - 120
     - -209 (missed)
     - 499
   * - gm_ro
     - 300 or more
     - 433
     - 464
     - 361
   * - phase_mrad
     - within 3
     - -1.24
     - -1.19
     - -2.60
   * - hd3_dbc
     - -53 or better
     - -50.9 (missed)
     - -47.9 (missed)
     - -56.4

The output conductance rises with frequency. An AC probe of one element at
the operating point of the whole circuit (tt, code 29) read gm ro 425 at
1 kHz and 331 at 1 MHz, and the CMFB's differential conductance rose in
the same way. The ladder's loss budget is therefore taken at fc, and the
crossed CMFB elements are sized for it (volgmlp design failures, section 7).

3 Banks and bridges
===================

The banks bench reads the switch pole of the largest bank (C3) and bridge
(C2) in the 250 kHz range. The pole must lie at 75 MHz or above.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - bank_pole_mhz
     - 138.0
     - 143.0
     - 127.5
   * - bridge_pole_mhz
     - 120.6
     - 85.7
     - 134.5

4 CMFB mismatch
===============

The cmfb_match bench with 30 fixed-seed samples at tt reads an error
current (I+ minus I-) of 137 nA sigma against the 60 nA budget (missed),
with the CMFB elements at two thirds of the ladder's length. Eight
elements carry twice the mismatch current of four, and the shorter
elements match less well. The whole circuit's offset row is given in the
README, section 2.

5 DAC and VG lines
==================

The dac_step bench reads the taps and the string current. vg_check closes
both VG buffers on the DAC and reads the gm of a gm_cell per code.

.. list-table::
   :header-rows: 1

   * - Figure
     - Budget
     - tt
     - ss_cold
     - ff_hot
   * - vs_code0, vs_code63 (V)
     -
     - 0.212, 0.806
     - 0.229, 0.873
     - 0.195, 0.743
   * - step_max_pct (Vs)
     -
     - 2.60
     - 2.60
     - 2.60
   * - idd_ua (dac)
     - 60 or less
     - 30.3
     - 30.2
     - 30.4
   * - vs_supply_pct (+0.3 V)
     -
     - 0.30
     - 0.33
     - 0.37
   * - code_nominal (gm = g0)
     -
     - 29
     - none (lines on the rails)
     - 48
   * - gm_step_nominal_pct
     - 3 or less
     - 2.73
     - 0
     - 3.36 (missed)

6 Bias, AGND and output buffers
===============================

The bias_check, agnd_check and outbuf_check benches give the following.

.. list-table::
   :header-rows: 1

   * - Figure
     - Budget
     - tt
     - ss_cold
     - ff_hot
   * - ibias_room_v (bias)
     -
     - 2.06
     - 1.71
     - 2.39
   * - idd_agnd_ua
     - 100 or less
     - 93.9
     - 92.3
     - 95.4
   * - agnd_err_source_mv, agnd_err_sink_mv (20 uA)
     -
     - -0.59, 0.05
     - -2.05, -1.32
     - 1.27, 1.95
   * - idd_ua (out_buffer)
     - 300 or less
     - 150.9
     - 150.1
     - 151.5
   * - cin_ff (out_buffer)
     - 100 or less
     - 16.6
     - 17.7
     - 15.5
   * - vn_in_uv, 1 kHz to 2 MHz
     - 60 or less
     - 31.1
     - 25.5
     - 40.2
   * - hd3_dbc at 0.2 Vpp, 200 kHz
     - -60 or better
     - -137
     - -122
     - -147

The outbuf_offset bench with 30 fixed-seed samples at tt reads an output
buffer offset of 1.01 mV sigma against the 2 mV budget. The HD3 figures of
the output buffer lie near the numerical floor of ngspice's fourier.

7 Crossings
===========

``make crossings`` runs every block bench once at six corners outside the
locked ones, and the trim bench (range 0, core from its schematic with
estimated wire loads) to show whether the DAC's span still covers the
corner. Every figure of this section comes from one run of ``make
crossings`` on the present circuit, which took 21 minutes with two
simulations at a time. The corners are ss_cold
(ss, 3.0 V, -40 C, wcs), ff_hot_low (ff, 3.0 V, 125 C, bcs), ss_bcs (ss,
3.3 V, 27 C, bcs passives), ff_wcs (ff, 3.3 V, 27 C, wcs passives),
dac_top (ss, 3.6 V, 125 C, bcs resistors with wcs capacitors) and
dac_bottom (ff, 3.6 V, -40 C, wcs resistors with bcs capacitors). The last
two set the DAC's resistors against the capacitors at the temperature
where each end code is nearest.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold
     - ff_hot_low
     - ss_bcs
     - ff_wcs
     - dac_top
     - dac_bottom
   * - headroom_mv (gm_cell)
     - -209 (missed)
     - 199
     - 14
     - 228
     - 282
     - 305
   * - gm_ro
     - 464
     - 360
     - 448
     - 416
     - 396
     - 434
   * - phase_mrad
     - -1.19
     - -2.29
     - -1.34
     - -1.14
     - -1.24
     - -2.87
   * - hd3_dbc (budget -53)
     - -47.9 (missed)
     - -56.4
     - -51.8 (missed)
     - -50.0 (missed)
     - -58.3
     - -46.1 (missed)
   * - bank_pole_mhz, bridge_pole_mhz (75 or more)
     - 143.0, 85.7
     - 114.0, 99.7
     - 144.3, 112.9
     - 134.7, 128.6
     - 91.1, 83.4
     - 212.8, 227.5
   * - idd_agnd_ua (100 or less)
     - 92.3
     - 94.0
     - 94.5
     - 93.4
     - 95.3
     - 93.8
   * - vs_code0, vs_code63 (V)
     - 0.229, 0.873
     - 0.194, 0.739
     - 0.190, 0.727
     - 0.233, 0.885
     - 0.194, 0.740
     - 0.232, 0.882
   * - gm_step_nominal_pct (3 or less)
     - 0
     - 3.35 (missed)
     - 2.83
     - 2.60
     - 3.35 (missed)
     - 2.03
   * - trim code, fc_err_pct (range 0)
     - 63, -62.8 (missed)
     - 46, +0.27
     - 32, -0.60
     - 26, -0.41
     - 53, -0.95
     - 3, +0.07

Every block works at every crossing but the composites at ss_cold, whose
headroom is negative as the slow-corner attempts record. The DAC's span
covers both extremes of its own resistors: the trim lands on code 53 at
dac_top and code 3 at dac_bottom, with the core from its schematic. The
element HD3 misses its budget wherever the overdrive is low, and the gm
step near g0 exceeds 3% where the line sits high on the DAC's taps; both
stand in signoff/pending with these figures. The output buffer, bias and
AGND follower figures at the crossings stay within their budgets (output
buffer noise 45.2 uVrms at most, at dac_top).

8 Input common mode and overload
================================

The bench's front end takes its common mode from a source of its own at
VDD/2 plus an offset, not from AGND. It can add a common-mode ripple and
draw a DC current from AGND. Two rows of the project's own in
signoff/volgmlp.toml hold the cutoff and the rejection at tt with the
common mode 20 mV below and above AGND. The run ``signoff run
signoff/volgmlp.toml`` by .ci/run at commit 6c9b802, on the extracted
core, gave the following figures, with the common mode at AGND for
comparison.

.. list-table::
   :header-rows: 1

   * - Common mode less VDD/2
     - Cutoff error, range 0 (%)
     - Cutoff error, range 1 (%)
     - Rejection, range 0 (dB)
     - Rejection, range 1 (dB)
   * - -20 mV
     - 0.87
     - -0.76
     - 57.82
     - 57.55
   * - 0
     - 0.87
     - -0.76
     - 57.82
     - 57.56
   * - +20 mV
     - 0.88
     - -0.76
     - 57.83
     - 57.56

In the overload case the common mode lies 0.3 V below or above AGND and
carries a ripple of 0.1 V at 2 fc, and the front end draws 20 uA from AGND.
The overload bench (benches/filter.tcl overload) trims, then runs the
transient of the reject bench with the common-mode ripple added. A state's
common-mode error is the mean of its pair's common mode less AGND over the
last signal period. The largest excursion is the peak of that difference
over the same period and all five states. The figures were printed by
``make overload`` (``signoff sim benches/overload.toml overload --corner
tt -j 2``) on the extracted core, which took 10 minutes. Both rows of
benches/overload.toml, the cutoff within 4% and the rejection of 40 dB or
more, are met.

.. list-table::
   :header-rows: 1

   * - Figure
     - -0.3 V, range 0
     - -0.3 V, range 1
     - +0.3 V, range 0
     - +0.3 V, range 1
   * - Trim code
     - 29
     - 28
     - 29
     - 28
   * - Cutoff error (%)
     - 1.18
     - -0.40
     - 1.27
     - -0.37
   * - Passband ripple (dB)
     - 1.08
     - 1.08
     - 1.08
     - 1.07
   * - Attenuation (dB)
     - 56.9
     - 55.4
     - 57.2
     - 55.4
   * - DC gain (dB)
     - 1.59
     - 1.66
     - 1.51
     - 1.58
   * - Rejection (dB)
     - 58.2
     - 58.0
     - 58.4
     - 58.1
   * - Input common mode less AGND (mV)
     - -299.4
     - -299.4
     - 300.6
     - 300.6
   * - AGND less VDD/2 (mV)
     - -0.59
     - -0.59
     - -0.59
     - -0.59
   * - Common-mode error of V1, I2, V3 (mV)
     - 131.4, -35.9, 8.5
     - 131.9, -36.1, 8.5
     - -133.2, 34.5, -10.1
     - -133.7, 34.7, -10.2
   * - Common-mode error of I4, V5 (mV)
     - -3.2, -0.3
     - -3.2, -0.3
     - 1.6, -1.3
     - 1.6, -1.3
   * - Largest state excursion (mV)
     - 170.0
     - 169.8
     - 170.1
     - 170.5

The DC gain rises from +0.10 dB with the common mode at AGND (the final
sweep of ``signoff sim signoff/volgmlp.toml trim --corner tt --at
range=0``, read at fc/100) to between +1.5 and +1.7 dB. No row holds the
DC gain.

9 Range, trim and input steps
=============================

The steps bench (benches/steps.tcl) runs the whole circuit at tt with code
29. RANGE and TRIM are driven through 1 kohm with 10 ns edges, and all six
trim bits switch on the same edge. Each run with a change is compared with
a run held at the final setting from the start. The settling time runs
from the edge until the differential output stays within 2 mV of the held
run, which is 0.5% of the 0.4 Vpp full scale. The largest difference after
the edge is given with its sign. The figures were printed by ``make steps``
(``signoff sim benches/steps.toml range_flip trim_one trim_large input_step
--corner tt --at range=0,1 -j 2``) on the extracted core, which took 42
minutes with two simulations at a time.

RANGE was flipped under a 50 kHz signal, which is fc/5 of the 250 kHz range
and lies in both passbands. The input gives 0.4 Vpp differential at the
output in the new range. The largest difference includes the change of the
signal's own phase, since the held run has filtered the signal in the new
range all along.

.. list-table::
   :header-rows: 1

   * - Change
     - Settling (us)
     - Largest difference (mV)
   * - RANGE 0 to 1 (1 MHz to 250 kHz)
     - 7.04
     - 119.5
   * - RANGE 1 to 0 (250 kHz to 1 MHz)
     - 1.59
     - -58.4

TRIM was stepped under an fc/5 signal of the range in use, scaled for
0.4 Vpp differential at the output.

.. list-table::
   :header-rows: 1

   * - Code change
     - Range 0 settling (us)
     - Range 0 difference (mV)
     - Range 1 settling (us)
     - Range 1 difference (mV)
   * - 29 to 30
     - 0.75
     - -3.0
     - 1.32
     - -2.5
   * - 30 to 29
     - 0.64
     - 2.8
     - 1.18
     - 2.5
   * - 29 to 45
     - 1.67
     - -46.7
     - 4.88
     - -41.3
   * - 45 to 29
     - 2.19
     - 49.1
     - 7.19
     - 42.1

A differential input step of 0.79 V was applied with no signal, held for
40/fc and released. It is twice the 0.4 V full-scale span, divided by the
DC gain at code 29 (+0.1 dB). Each edge is compared with the operating
point that its input level gives. The output moves 0.652 V rather than
0.8 V, because the step drives the input elements beyond their linear
range.

.. list-table::
   :header-rows: 1

   * - Figure
     - Range 0
     - Range 1
   * - Settled output change (V)
     - 0.652
     - 0.652
   * - Settling after the step (us)
     - 5.42
     - 6.75
   * - Settling after the release (us)
     - 9.86
     - 36.6
