==========================
volgmlp operating region
==========================

1 Lowest supply
===============

The gm of every element is set by the VG lines, which must sit four
sg13_hv thresholds and an overdrive away from the input common mode. When
the supply leaves too little room, the trim runs out of codes and the
cutoff stays low, and the elements lose linearity. The lowest supply at
which the rows are met therefore depends on process and temperature.

The table below gives the lowest supply, in 0.1 V steps from 3.0 to 3.6 V,
at which the trimmed cutoff lies within 4% of nominal and the THD at
0.4 Vpp differential output and fc/5 is -40 dBc or less, in both ranges.
The passives are at their worst case with ss, typical with tt and at their
best case with ff. Every figure comes from the schematic with estimated
wire loads. Two cells could not be settled to one step, for the reason
given in section 3.

.. list-table::
   :header-rows: 1

   * - Process
     - -40 C
     - 27 C
     - 125 C
   * - ss
     - 3.6 V (3.4 and 3.5 V not settled)
     - 3.3 V
     - 3.0 V
   * - tt
     - 3.1 V
     - 3.0 V
     - 3.0 V
   * - ff
     - 3.6 V or less (3.0 to 3.5 V not settled)
     - 3.0 V
     - 3.0 V

At tt and -40 C the macro needs 3.1 V. At 3.0 V the trim takes code 63 and
the cutoff stays 22 to 24% low, and these rows stand in signoff/pending
(cutoff_low and thd_low of signoff/volgmlp_low.toml).

2 Sweep
=======

The table comes from ``make supply_sweep``, which runs
scripts/supply_sweep.tcl. For each process and temperature it writes a
configuration into build/supply_sweep with one corner per supply, and runs
``signoff sim CONFIG trim --corner NAME -j 2``, then the thd bench where
the cutoff is met. The lowest supply is tried first, then 3.6 V, then the
supplies between them by bisection. The bisection assumes that a supply
that meets both rows is followed by higher supplies that do too. A supply
counts as met when the table that signoff leaves for the run reports both
rows met. The sweep writes its own table to
build/supply_sweep/operating_region.rst and the output of every run to
build/supply_sweep/sweep.log. The whole sweep took 50 minutes with two
simulations at a time.

Every evaluated supply is listed below, with the cutoff error and the THD
of range 0 and then range 1. THD was run only where the cutoff was met.

.. list-table::
   :header-rows: 1

   * - Process
     - Temperature (C)
     - Supply (V)
     - Cutoff error (%)
     - THD (dBc)
     - Rows
   * - ss
     - -40
     - 3.0
     - -62.32, -62.60
     -
     - missed
   * - ss
     - -40
     - 3.3
     - -12.05, -11.97
     -
     - missed
   * - ss
     - -40
     - 3.4
     - -0.03, none
     -
     - not settled
   * - ss
     - -40
     - 3.6
     - -1.10, -0.87
     - -45.9, -46.5
     - met
   * - ss
     - 27
     - 3.0
     - -34.55, -34.62
     -
     - missed
   * - ss
     - 27
     - 3.1
     - -19.89, -19.67
     -
     - missed
   * - ss
     - 27
     - 3.2
     - -4.79, -4.44
     -
     - missed
   * - ss
     - 27
     - 3.3
     - -1.41, -1.05
     - -49.9, -50.4
     - met
   * - ss
     - 27
     - 3.6
     - -0.30, 0.27
     - -50.3, -50.9
     - met
   * - ss
     - 125
     - 3.0
     - -2.20, -1.91
     - -55.9, -56.2
     - met
   * - tt
     - -40
     - 3.0
     - -23.62, -22.46
     -
     - missed
   * - tt
     - -40
     - 3.1
     - -2.50, -1.40
     - -43.4, -44.0
     - met
   * - tt
     - -40
     - 3.3
     - -0.59, -1.23
     - -43.9, -44.1
     - met
   * - tt
     - -40
     - 3.6
     - 0.74, -0.19
     - -44.2, -44.4
     - met
   * - tt
     - 27
     - 3.0
     - 1.08, -0.25
     - -48.4, -48.3
     - met
   * - tt
     - 125
     - 3.0
     - 0.70, -1.02
     - -53.6, -53.9
     - met
   * - ff
     - -40
     - 3.0
     - none, none
     -
     - not settled
   * - ff
     - 27
     - 3.0
     - -0.94, -0.64
     - -45.4, -45.7
     - met
   * - ff
     - 125
     - 3.0
     - 0.07, -0.07
     - -49.9, -51.4
     - met

3 Cases not settled
===================

At ss and -40 C (3.4 V, range 1) and at ff and -40 C (3.0 V, both ranges)
the trim search stopped with an error, because codes 31 and 63 gave the
same cutoff. That cutoff lay above nominal in every such case (269.6 kHz
at ss and 3.4 V, 1.34 MHz and 347.6 kHz at ff and 3.0 V), so a lower code
might still trim, but the trim routine does not yet treat a flat top as
clipping. The sweep marks such a case as failed and moves on.

Two further runs, outside the sweep, narrow these cells. At ss, 3.5 V and
-40 C (``signoff sim build/supply_sweep/ss_-40/config.toml trim thd
--corner ss_m40_3v5 -j 2``) range 1 meets both rows (-1.22% at code 15,
-46.3 dBc), and the search in range 0 stops in the same way at 1.28 MHz.
At ff, 3.6 V and -40 C (``signoff sim build/supply_sweep/ff_-40/config.toml
trim thd --corner ff_m40_3v6 -j 2``) both rows are met, with -0.55% and
+0.18% of cutoff error and -41.8 and -42.2 dBc of THD. These two runs took
8 minutes. The sweep is to be repeated once the trim routine handles a
flat top.
