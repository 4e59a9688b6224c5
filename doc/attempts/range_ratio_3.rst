=============================================================
Range ratio, attempt 3: floating net and plate orientation
=============================================================

1 Change
========

The capacitance of the floating bottom net acts in the 1 MHz range alone
and does not follow the MIM corner. This attempt asked how far the ratio
at the extreme corners moves when that net leaves the node in range 0, or
when the switched plates are turned over so that their Metal5 plate sits
on the node in both ranges and the TopMetal1 plate floats.

2 Run
=====

The ladder model of attempt 2 was run on commit 8ebc00c with the plates
scaled by 0.9 and 1.1, in four cases. The table gives the ratio's move
against unscaled plates in %.

.. list-table::
   :header-rows: 1

   * - Case
     - Plates 0.9 (bcs)
     - Plates 1.1 (wcs)
   * - As built
     - +1.38
     - -1.04
   * - No floating-net capacitance in range 0
     - +1.16
     - -0.87
   * - Plates turned over
     - +1.33
     - -1.00
   * - Range 1 non-MIM capacitance four times range 0's
     - +0.02
     - -0.01

3 Result
========

Removing the floating net's capacitance moves the extreme corners by 0.2%,
and a passive tie cannot remove it, since any tie of the net puts the
switched plates on the node.
Turning the plates over moves them by 0.05%. Neither brings the ratio
inside 0.5%. Only equal non-MIM fractions in both ranges do, which asks for
about three times each node's range 0 parasitic (2.2 to 3.1 pF a node and
side) as capacitance that the MIM corner does not scale, switched in
with the plates. Drawn metal finger capacitors under the switched arrays
would be such a load. They are not drawn, and nothing of this attempt is
kept.
