=============================================
Slow corner, attempt 3: forward body bias
=============================================

1 Change
========

Each composite's wells sit at its source node, so no device sees body
effect. A forward bias of the wells lowers all four thresholds instead:
the isolated p-wells of the nMOS 0.3 V above their sources and the pMOS
n-wells 0.3 V below theirs. To find out whether that is worth building,
the bias was applied by ideal 0.3 V sources inside every gm_cell and both
replica composites, on a copy of the project's netlists. This is a bound
of what the technique can give, not a circuit.

2 Run
=====

The trim bench was run on that copy (schematic, ``signoff sim`` of a
scratch configuration), range 0.

.. list-table::
   :header-rows: 1

   * - Figure
     - Before
     - 0.3 V forward bias
   * - Cutoff error after trim, ss_cold (%)
     - -62.2 at code 63
     - +0.49 at code 18
   * - Cutoff error after trim, tt, 3.0 V, -40 C (%)
     - -23.3 at code 63
     - -0.34 at code 17

3 Result
========

A 0.3 V forward bias of every well closes the slow corner with codes to
spare. It cannot be built in this release for three reasons. The p-well of
each nMOS and the n-well of each pMOS would need isolation regions of
their own, because the shared ring would forward-bias the p-well by
0.6 V. Each of the 128 regions would need a floating 0.3 V shift that
follows its source node, which moves with the signal. And the forward
biased junctions leak at 125 C, where the bias is not needed, so the
shift would have to fall with temperature. The ideal sources are not kept
in any netlist. The technique stays as the first candidate for a later
release, together with the on-chip tuning loop.
