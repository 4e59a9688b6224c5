===========================
volgmlp block bench results
===========================

1 Runs
======

The figures of sections 2 to 6 were printed by ``make blocks``
(benches/blocks.toml, one ``signoff sim`` per bench and corner) on the
schematic with estimated wire loads. Sections 7 and 8 give whole-circuit
runs outside sign-off, each with its own command. Each table gives the bench's own figure names. Budgets are the
plan's block budgets; a figure that misses its budget is marked and stands
in signoff/pending.

2 gm_cell
=========

The gm_cell bench finds the VG overdrive for gm = g0 (20 uS), then reads the
output conductance, the phase at 1 MHz and HD3 at 0.13 V peak.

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
     - 1.660
     - 1.252
   * - headroom_mv
     - 0 or more
     - 120
     - -210 (missed)
     - 499
   * - gm_ro
     - 300 or more
     - 430
     - 461
     - 358
   * - phase_mrad
     - within 3
     - -0.61
     - -0.52
     - -2.03
   * - hd3_dbc
     - -53 or better
     - -50.9 (missed)
     - -47.9 (missed)
     - -56.4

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
     - 137.9
     - 142.7
     - 127.4
   * - bridge_pole_mhz
     - 121.0
     - 86.2
     - 134.7

4 CMFB mismatch
===============

The cmfb_match bench with 30 fixed-seed samples at tt reads an error
current (I+ minus I-) of 47.9 nA sigma against the 60 nA budget.

5 DAC and VG lines
==================

The dac_step bench reads the taps and the string current; vg_check closes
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
     - 28
     - none (lines on the rails)
     - 47
   * - gm_step_nominal_pct
     - 3 or less
     - 2.65
     - 0
     - 3.27 (missed)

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

7 Input common mode and overload
================================

The bench's front end takes its common mode from a source of its own at
VDD/2 plus an offset, not from AGND. It can add a common-mode ripple and
draw a DC current from AGND. Two rows of the project's own in
signoff/volgmlp.toml hold the cutoff and the rejection at tt with the
common mode 20 mV below and above AGND. The run ``signoff sim
signoff/volgmlp.toml trim reject --corner tt -j 2`` gave the following
figures, with the common mode at AGND for comparison.

.. list-table::
   :header-rows: 1

   * - Common mode less VDD/2
     - Cutoff error, range 0 (%)
     - Cutoff error, range 1 (%)
     - Rejection, range 0 (dB)
     - Rejection, range 1 (dB)
   * - -20 mV
     - -0.28
     - -1.21
     - 57.86
     - 57.71
   * - 0
     - -0.27
     - -1.21
     - 57.86
     - 57.71
   * - +20 mV
     - -0.26
     - -1.20
     - 57.87
     - 57.72

In the overload case the common mode lies 0.3 V below or above AGND and
carries a ripple of 0.1 V at 2 fc, and the front end draws 20 uA from AGND.
The overload bench (benches/filter.tcl overload) trims, then runs the
transient of the reject bench with the common-mode ripple added. A state's
common-mode error is the mean of its pair's common mode less AGND over the
last signal period. The largest excursion is the peak of that difference
over the same period and all five states. The figures were printed by
``make overload`` (``signoff sim benches/overload.toml overload --corner
tt -j 2``), which took 10 minutes. Both rows of benches/overload.toml, the
cutoff within 4% and the rejection of 40 dB or more, are met.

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
     - 0.05
     - -0.92
     - 0.28
     - -0.84
   * - Passband ripple (dB)
     - 1.07
     - 1.13
     - 1.07
     - 1.12
   * - Attenuation (dB)
     - 56.9
     - 55.6
     - 56.9
     - 55.6
   * - DC gain (dB)
     - 1.70
     - 1.77
     - 1.61
     - 1.68
   * - Rejection (dB)
     - 58.2
     - 58.2
     - 58.5
     - 58.2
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
     - 131.8, -36.3, 8.5
     - 132.3, -36.5, 8.6
     - -133.9, 34.7, -10.4
     - -134.3, 34.9, -10.4
   * - Common-mode error of I4, V5 (mV)
     - -3.3, -0.4
     - -3.3, -0.4
     - 1.6, -1.4
     - 1.6, -1.4
   * - Largest state excursion (mV)
     - 171.6
     - 170.3
     - 171.4
     - 171.1

The DC gain rises from +0.2 dB with the common mode at AGND (trim bench
at tt) to between +1.6 and +1.8 dB. No row holds the DC gain.

8 Range, trim and input steps
=============================

The steps bench (benches/steps.tcl) runs the whole circuit at tt with code
29. RANGE and TRIM are driven through 1 kohm with 10 ns edges, and all six
trim bits switch on the same edge. Each run with a change is compared with
a run held at the final setting from the start. The settling time runs
from the edge until the differential output stays within 2 mV of the held
run, which is 0.5% of the 0.4 Vpp full scale. The largest difference after
the edge is given with its sign. The figures were printed by ``make steps``
(``signoff sim benches/steps.toml range_flip trim_one trim_large input_step
--corner tt --at range=0,1 -j 2``), which took 35 minutes with two
simulations at a time.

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
     - 7.07
     - 120.0
   * - RANGE 1 to 0 (250 kHz to 1 MHz)
     - 1.60
     - -58.9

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
     - 1.31
     - -2.5
   * - 30 to 29
     - 0.64
     - 2.8
     - 1.17
     - 2.4
   * - 29 to 45
     - 1.69
     - -46.5
     - 4.91
     - -41.2
   * - 45 to 29
     - 2.21
     - 48.9
     - 7.24
     - 42.0

A differential input step of 0.78 V was applied with no signal, held for
40/fc and released. It is twice the 0.4 V full-scale span, divided by the
DC gain at code 29 (+0.2 dB). Each edge is compared with the operating
point that its input level gives. The output moves 0.658 V rather than
0.8 V, because the step drives the input elements beyond their linear
range.

.. list-table::
   :header-rows: 1

   * - Figure
     - Range 0
     - Range 1
   * - Settled output change (V)
     - 0.658
     - 0.658
   * - Settling after the step (us)
     - 4.70
     - 6.79
   * - Settling after the release (us)
     - 9.88
     - 38.6
