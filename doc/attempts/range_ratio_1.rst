==================================================
Range ratio, attempt 1: node capacitance per range
==================================================

1 Change
========

The range ratio row compares range 1's cutoff error, at the code that
trims range 0, with range 0's. Before this attempt range 1 read 1.05%
fast at tt, 2.30% fast at ff_hot and 0.66% slow at ss_cold (``signoff sim
benches/ratio.toml ratio``, commit da13da5). The node capacitance bench
(benches/node_caps.tcl) drives each state node pair of the extracted core
differentially, holds every other node, and reads each node's capacitance
in both ranges. In the 1 MHz range the bottom net of each bank's switched
plates floats, and its capacitance to the substrate stays on the node in
series with the plates.

The sizing in design/ladder.dat now takes that capacitance off the fixed
plates as c_range0 and takes range 1's own load off the switched plates as
c_range1, so both node totals are C and 4C. A fitted range1_scale takes
out the rest at tt.

2 Run
=====

The node capacitance bench at commit 8ebc00c (``signoff sim
benches/ratio.toml node_caps --corner tt``) reads every node within 0.03%
of its ladder total in both ranges. The trim bench at range 0
(``signoff sim signoff/volgmlp.toml trim --corner C --at range=0 --at
cm_offset=0 --samples 0``, commit 82fd748, whose node totals differ from
8ebc00c only by the fitted scales) reads the ratio as follows.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - Range 0 error (%)
     - Range 1 error (%)
     - range_ratio_pct
   * - tt
     - 28
     - -0.80
     - -0.66
     - +0.15
   * - ff_hot
     - 45
     - +0.66
     - +2.33
     - +1.68
   * - ss_cold
     - 63
     - -61.97
     - -62.57
     - -0.60

3 Result
========

The ten mismatch samples at tt read -0.21% to +0.40% (the same bench
with ``-j 2`` and its samples). The row is met at tt and in the samples,
and missed at ff_hot and ss_cold. The MIM corners
scale the plates by 0.9 (bcs, at ff_hot) and 1.1 (wcs, at ss_cold), but
not the elements, the CMFB, the wiring or the floating net. These are 12%
to 25% of a grounded node in range 0 and 3% to 6% in range 1, so range 1 follows
the MIM corner more closely than range 0. The change is kept, since it
centres the ratio at tt and holds it there in the mismatch samples.
