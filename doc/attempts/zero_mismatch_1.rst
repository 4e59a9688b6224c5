==========================================
Zeros under mismatch, attempt 1: centring
==========================================

1 Change
========

The zero mismatch rows ask for both trimmed zeros within 1% of the
prototype's 1.589 and 2.387 fc in each of ten fixed-seed mismatch samples
at tt. The bridge scales put the nominal zeros of both ranges 0.1% to
0.3% below the prototype's at tt (centred zeros, attempt 1), near the
middle of the rows.

2 Run
=====

The trim bench with its ten samples (``signoff sim signoff/volgmlp.toml
trim --corner tt --at range=R --at cm_offset=0 -j 2``) reads the
following spreads of the ten samples, in fc, with the number of samples
outside each row. The three commits differ only in the capacitor sizes of
the banks and bridges.

.. list-table::
   :header-rows: 1

   * - Commit
     - Range
     - notch_1_fc
     - notch_2_fc
   * - 8ebc00c
     - 0
     - 1.5641 to 1.6118, 3 out
     - 2.3496 to 2.4211, 3 out
   * - 8ebc00c
     - 1
     - 1.5558 to 1.6163, 4 out
     - 2.3360 to 2.4262, 3 out
   * - 86ac492
     - 0
     - 1.5806 to 1.6032, none out
     - 2.3815 to 2.4106, none out
   * - 86ac492
     - 1
     - 1.5755 to 1.6038, none out
     - 2.3726 to 2.4099, none out
   * - 82fd748
     - 0
     - 1.5616 to 1.6058, 3 out
     - 2.3476 to 2.4275, 3 out
   * - 82fd748
     - 1
     - 1.5552 to 1.6106, 4 out
     - 2.3422 to 2.4370, 4 out

3 Result
========

The changes between the commits move the nominal zeros by less than 0.3%,
yet the spreads differ by a factor of two. Each change of the extracted
netlist draws the samples afresh, so ten samples do not settle the row,
and at 82fd748 the samples reach up to 2.3% from the nominal zeros. The
rows miss there however the zeros are centred. The samples with the zeros
furthest out are those with the largest passband deviation, the same
samples in both ranges. At 82fd748 the two lowest zeros of range 0 come
with a peak next to fc (ripple_fc_db 2.05 and 2.08 dB) and the highest
with a sag (0.53 dB), so the zeros move with the measured -1 dB point.
The mismatch that sets it is the node loss that the CMFB leaves, whose
error current has a sigma of 137 nA against a budget of 60 nA (the
cmfb_match open item). Nothing of this attempt changes the design.
