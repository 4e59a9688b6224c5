================================================
Slow corner, attempt 2: composite gain factor
================================================

1 Change
========

With both VG lines on their rails, the only way left to raise gm at the
slow corner without more supply is a larger gain factor k of every
composite, so that g0 is reached at a smaller overdrive. The design
overdrive (vov in design/ladder.dat) was lowered from 0.25 V to 0.192 V,
which makes scripts/ladder.tcl widen every composite 1.3 times (gm_wn
8.2 um, gm_wp 26.4 um at L = 3 um). The replica composites of the VG
buffers follow the same widths, so the trim still tracks.

2 Run
=====

The trim and THD benches were run on the project as it stood (the CMFB
of eight elements, g0 = 22 uS, core from its schematic) and on a copy with
that one change (schematic, ``signoff sim`` of a scratch configuration with the
locked corners and the corners tt, 3.0 V, -40 C and ff, 3.6 V, -40 C,
bcs passives), range 0.

.. list-table::
   :header-rows: 1

   * - Figure
     - Before
     - k x 1.3
   * - Cutoff error after trim, ss_cold (%)
     - -62.2
     - -52.5
   * - Cutoff error after trim, tt, 3.0 V, -40 C (%)
     - -23.3
     - -4.18
   * - THD at tt (dBc)
     - -47.9
     - -44.4
   * - THD at ff, 3.6 V, -40 C (dBc)
     - -41.8
     - -38.6

3 Result
========

The wider composites recover most of the typical corner at 3.0 V and
-40 C, and about a quarter of the slow corner's shortfall. They do it by
running every element at a lower overdrive, so the third harmonic of the
ladder rises. At ff, 3.6 V, -40 C, where the overdrive is lowest, THD
reaches -38.6 dBc and the THD row would be lost there. The change also
adds 30% of element input capacitance to every node, which the placed L2
capacitor of 2.0 pF cannot absorb without a larger g0 and more MIM area.
The change is not kept.
