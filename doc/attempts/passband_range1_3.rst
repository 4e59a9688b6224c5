======================================================
Range 1 passband, attempt 3: crossed CMFB width
======================================================

1 Change
========

After attempts 1 and 2 range 1 still sagged 0.40 dB at ff_hot while
range 0 lay within 0.11 dB. The crossed CMFB elements cancel the node
loss in both ranges alike. This attempt asked whether a slightly wider
crossed pair, which lifts the pole Q in both ranges, could bring range 1
inside 0.3 dB before range 0 peaks past it.

2 Run
=====

A scratch copy of commit 86ac492 with cmfb_cross at 1.0075 instead of
1.007 ran the trim bench on the extracted core (``signoff sim
signoff/volgmlp.toml trim --corner C --at range=R --at cm_offset=0
--samples 0``). The table gives the largest passband deviation in dB. The
row at 1.007 comes from the same bench at commits 8ebc00c (ff_hot) and
86ac492 (tt), which differ only in range 1's overall scale.

.. list-table::
   :header-rows: 1

   * - cmfb_cross
     - Range 0, tt
     - Range 0, ff_hot
     - Range 1, tt
     - Range 1, ff_hot
   * - 1.007
     - 0.060
     - 0.107
     - 0.240
     - 0.401
   * - 1.0075
     - 0.103
     - 0.059
     - 0.190
     - 0.354

3 Result
========

The step of 0.0005 takes 0.05 dB off range 1, and range 1 at ff_hot
needs 0.1 dB more. The table of volgmlp design failures, section 16,
has range 0 at 0.32 dB at tt with cmfb_cross at 1.008, so no width meets
both ranges at every corner. The width stays at 1.007. A loss of range 0
alone, such as a resistor in series with each bank's fixed plates, would
let a wider crossed pair lift range 1 without peaking range 0. It is not
drawn.
