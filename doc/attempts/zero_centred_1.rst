=========================================
Centred zeros, attempt 1: bridge scales
=========================================

1 Change
========

The centred zero rows ask for both trimmed zeros within 0.3% of the
prototype's 1.589 and 2.387 fc at tt and ff_hot in both ranges. Each
bridge has a scale for each range in design/ladder.dat, and the
capacitance that a bridge gives up goes to the banks at both its ends, so
every node total is kept. The scales were fitted on the trim bench at tt
and ff_hot after the narrower crossed CMFB elements (volgmlp design
failures, section 16) and the wider bank switches (section 19).

2 Run
=====

The trim bench on the extracted core (``signoff sim signoff/volgmlp.toml
trim --corner C --at range=R --at cm_offset=0 --samples 0``) reads the
zeros as follows at commit 82fd748, in fc and as a deviation from the
prototype.

.. list-table::
   :header-rows: 1

   * - Corner
     - Range
     - Code
     - notch_1_fc
     - notch_2_fc
   * - tt
     - 0
     - 28
     - 1.5862 (-0.18%)
     - 2.3828 (-0.18%)
   * - ff_hot
     - 0
     - 45
     - 1.5989 (+0.62%)
     - 2.4072 (+0.85%)
   * - tt
     - 1
     - 28
     - 1.5845 (-0.28%)
     - 2.3830 (-0.17%)
   * - ff_hot
     - 1
     - 44
     - 1.5933 (+0.27%)
     - 2.3968 (+0.41%)

3 Result
========

In range 0 the zeros move up by 0.8% and 1.0% from tt to ff_hot, more
than the 0.6% that the rows allow from end to end, so no scale meets both
corners. The scales put the zeros 0.1% to 0.3% below the prototype's at
tt, where the mismatch rows are judged, and ff_hot stays high. The ladder model with the plates
scaled by 0.9 moves the zeros against the cutoff by +0.17% and +0.37% in
range 0 and by -0.19% and -0.13% in range 1, so the MIM corner accounts
for a part of the range 0 move, through the non-MIM capacitance of the
nodes (range ratio, attempt 1). The rest moves both ranges alike and
comes with the passband shape at ff_hot, where the node loss lowers the
measured -1 dB point. In range 1 the move is 0.6%, and the first zero
meets the row at both corners while the second reads 0.11% too high at
ff_hot. The scales are kept.
