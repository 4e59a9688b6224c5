=============================
volgmlp design failures
=============================

Each failure met while the first circuits were designed is noted here with
its cause and its fix. Figures name the bench and corner that made them.

1 Element phase lag
===================

Without a capacitor on the composites' source nodes, the gm_cell lagged by
9.5 mrad at 1 MHz (an AC run of the element at tt in a scratch deck that
was not kept; the gm_cell bench now measures the same phase). The pMOS gate-source capacitance
couples the input into the source node, and the node has too little
capacitance of its own to cancel it, so the pole of the source node is not
matched by its zero. A lag of that size enhances the Q of every gyrator
loop. A MIM capacitor (CBAL) now loads each source node; its size is set in
section 4 together with the well junctions.

2 Placed L2 capacitor below 2.0 pF
==================================

With g0 = 18.2 uS the I2 node holds 2.34 pF in the 1 MHz range. Once the
element input capacitance (0.11 pF, from an AC run of one gm_cell at tt in
a scratch deck that was not kept) and the
common-mode feedback (0.24 pF per node) were counted, only 1.87 pF was left
to place, below the 2.0 pF that the integrator capacitor must keep.
scripts/ladder.tcl refuses such data. g0 was raised to 20 uS, which scales
every capacitor by 1.1 and leaves 2.04 pF to place. The gm_cell widths
follow from the script (5.7 um and 18.5 um at L = 3 um).

3 Bridge switch pole at ss_cold
===============================

The first cap_bridge gates (2.5 um per pF of switched capacitance) put the
pole of the two series gates at 44.5 MHz at ss_cold (banks bench), below
the 75 MHz that the 250 kHz range needs. Both gates sit near AGND, where
neither device is strongly on. The width was doubled to 5 um per pF, and
the banks bench reads 86 MHz at ss_cold.

4 Well junctions left out of the phase balance
==============================================

The first gm_cell schematic tied the isolated p-well, its ring and the pMOS
n-well to each composite's source but drew no junction from those wells to
the substrate. Those junctions load the source node just as CBAL does, so
the -0.7 mrad of the gm_cell bench would have become a lead of about
5 mrad in silicon, enough to drop the last passband peak below -1 dB. An
isolbox device (the kit's well-to-substrate junction model) now stands for
the wells of each composite, sized from the device widths, and CBAL was
reduced from a 6.5 um to a 4.3 um square. The gm_cell bench reads -0.6 mrad
at tt, -0.5 mrad at ss_cold and -2.0 mrad at ff_hot. The drawn core will
replace the estimate by the extracted wells.

5 DAC span too low for 125 C
============================

With taps from 0.11 to 0.56 V the trim took code 60 of 63 at tt and 125 C,
and at ss, 3.6 V, 125 C it ran out of codes at -12.2% (make crossings,
before the change). gm follows Vs plus the replica's own overdrive less the
threshold shift, about Vs - 0.1 V, and the hot corners need more of it than
the plan's overdrive table gave. The taps now span 0.21 to 0.80 V,
geometric in Vs - 0.1 V (3.0% of gm per code), and the string mirrors run
from local diodes with 0.25 V of overdrive so that the string ends keep
their current at 3.0 V. The trim then finds code 29 at tt, 45 at tt and
125 C and 53 at ss, 3.6 V, 125 C (signoff run and make crossings, range 0).

6 Attenuation at ss, 3.6 V, 125 C
=================================

At ss, 3.6 V, 125 C the trimmed cutoff is right (+0.4%) but the attenuation
from 1.55 fc is 19.4 dB (make crossings). The elements' output conductance
and the two CMFB outputs on every node add up to a loss that pulls the last
passband peak below -1 dB, so the measured fc is the earlier crossing and
the trim sets the real edge too high. The fix, a gm ro of 450 or more at
every corner, is not made yet and stands in signoff/pending.
