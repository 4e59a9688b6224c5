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
best case with ff. Every figure comes from the whole circuit with the
core simulated from its layout extraction.

.. list-table::
   :header-rows: 1

   * - Process
     - -40 C
     - 27 C
     - 125 C
   * - ss
     - 3.4 V
     - 3.3 V
     - 3.0 V
   * - tt
     - 3.1 V
     - 3.0 V
     - 3.0 V
   * - ff
     - 3.0 V
     - 3.0 V
     - 3.0 V

The full supply range of 3.0 to 3.6 V is met at tt from 27 C up, at ff
over the whole temperature range, and at ss only at 125 C. At tt and
-40 C the macro needs 3.1 V. At 3.0 V the trim takes code 63 there and
the cutoff stays 22 to 23% low, and these rows stand in signoff/pending
(cutoff_low and thd_low of signoff/volgmlp_low.toml).

2 Sweep
=======

The table comes from ``make supply_sweep``, which runs
scripts/supply_sweep.tcl. For each process and temperature it writes a
configuration into its folder with one corner per supply and the drawn
core, and runs ``signoff sim CONFIG trim --corner NAME -j 2``, then the
thd bench where the cutoff is met. The lowest supply is tried first, then
3.6 V, then the supplies between them by bisection. The bisection assumes
that a supply that meets both rows is followed by higher supplies that do
too. A supply counts as met when the table that signoff leaves for the run
reports both rows met. The sweep writes its own table to
operating_region.rst in its folder and the output of every run to
sweep.log.

The sweep was run as three commands at once, one per process, each with
two simulations at a time::

    make supply_sweep SWEEP_CASES="ss:-40 ss:27 ss:125" SWEEP_DIR=build/sweep_ss
    make supply_sweep SWEEP_CASES="tt:-40 tt:27 tt:125" SWEEP_DIR=build/sweep_tt
    make supply_sweep SWEEP_CASES="ff:-40 ff:27 ff:125" SWEEP_DIR=build/sweep_ff

They took 35, 28 and 18 minutes. Every evaluated supply is listed below,
with the cutoff error and the THD of range 0 and then range 1. The trim
code is given where it is the end code or lies below a flat top (section
3). THD was run only where the cutoff was met.

.. list-table::
   :header-rows: 1

   * - Process
     - Temperature (C)
     - Supply (V)
     - Cutoff error (%)
     - THD (dBc)
     - Trim code
     - Rows
   * - ss
     - -40
     - 3.0
     - -62.39, -62.63
     -
     - 63 (lines on the rails)
     - missed
   * - ss
     - -40
     - 3.3
     - -11.62, -11.69
     -
     - 63
     - missed
   * - ss
     - -40
     - 3.4
     - 0.68, 0.70
     - -46.6, -46.9
     - 16 (flat top above)
     - met
   * - ss
     - -40
     - 3.6
     - -0.50, -0.48
     - -46.2, -46.6
     -
     - met
   * - ss
     - 27
     - 3.0
     - -34.19, -34.36
     -
     - 63
     - missed
   * - ss
     - 27
     - 3.1
     - -19.55, -19.64
     -
     - 63
     - missed
   * - ss
     - 27
     - 3.2
     - -4.03, -4.01
     -
     - 63
     - missed
   * - ss
     - 27
     - 3.3
     - -0.71, -0.65
     - -50.2, -50.6
     -
     - met
   * - ss
     - 27
     - 3.6
     - 0.57, 0.65
     - -50.5, -51.0
     -
     - met
   * - ss
     - 125
     - 3.0
     - -1.79, -1.84
     - -55.5, -55.9
     - 63
     - met
   * - tt
     - -40
     - 3.0
     - -23.04, -22.44
     -
     - 63
     - missed
   * - tt
     - -40
     - 3.1
     - -1.98, -1.03
     - -43.7, -44.2
     - 63
     - met
   * - tt
     - -40
     - 3.3
     - 0.37, -0.82
     - -44.2, -44.2
     - 15, 14 (flat top above)
     - met
   * - tt
     - -40
     - 3.6
     - -0.67, 0.32
     - -43.9, -44.6
     -
     - met
   * - tt
     - 27
     - 3.0
     - -0.69, 0.32
     - -47.8, -48.4
     -
     - met
   * - tt
     - 125
     - 3.0
     - -1.49, -0.56
     - -52.5, -53.6
     -
     - met
   * - ff
     - -40
     - 3.0
     - 0.62, 0.64
     - -42.1, -42.3
     - 15, 14 (flat top above)
     - met
   * - ff
     - 27
     - 3.0
     - 0.48, 0.03
     - -45.8, -45.9
     -
     - met
   * - ff
     - 125
     - 3.0
     - 1.55, 0.54
     - -49.4, -51.1
     -
     - met

3 Codes at the edges
====================

Three cases meet the rows with no code to spare. At ss, 3.0 V and 125 C
and at tt, 3.1 V and -40 C the trim takes code 63, the end code, and the
cutoff still lies within 4% (-1.8% and -2.0% at worst). At ss, 3.2 V and
27 C code 63 leaves the cutoff 4.03% low, just outside the row.

At -40 C with room to spare (ff at 3.0 V, tt at 3.3 V and ss at 3.4 V)
the cutoff stops rising above code 23 or 31, where a VG line reaches its
rail, and stays above nominal from there to code 63. The trim search
treats that flat top as clipping and takes the nearest code on the rising
part below it, codes 14 to 16 in these runs (the trim bench prints a note
for each such case).
