=================================================
Range 1 passband, attempt 2: bridge gate width
=================================================

1 Change
========

After attempt 1 range 1 still sagged 0.40 dB at ff_hot. The bridges' two
transmission gates in series have a time constant of 1.3 ns with their
plates at tt, as large as the banks' had before attempt 1. This attempt
made each gate four times wider, 20 um per pF.

2 Run
=====

Gates wider than 5 um per pF do not fit the bridge's slot in the layout
(6 um per pF already stops layout/volgmlp_core.tcl), so the two widths were
compared on the schematic core, on two scratch copies of the tree between
commits bc1fd94 and 8ebc00c (bank switches at 4.8 um per pF) that differed
only in the gate width (``signoff sim signoff/volgmlp.toml trim
--schematic --corner ff_hot --at range=1 --at cm_offset=0 --samples 0``).

.. list-table::
   :header-rows: 1

   * - Gate
     - passband_dev_db
     - notch_1_fc
     - notch_2_fc
   * - 5 um per pF
     - 0.353
     - 1.6083
     - 2.4260
   * - 20 um per pF
     - 0.342
     - 1.6011
     - 2.4070

3 Result
========

Four times wider gates take 0.01 dB off the sag and move the zeros down by
0.5% and 0.8% through their larger junctions. The bridge gates are not the
range 1 loss, and nothing of this attempt is kept. What remains is the
difference between the ranges in the elements' excess phase and in the
output buffers' input conductance (-0.22 uS at 1 MHz, -0.014 uS at
250 kHz). Both raise the pole Q four times more at 1 MHz than at 250 kHz,
and the crossed CMFB elements, which cancel the node loss, are set for
range 0 (volgmlp design failures, section 16).
