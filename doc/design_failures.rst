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

At ss, 3.6 V, 125 C the trimmed cutoff was right (+0.4%) but the
attenuation from 1.55 fc was 19.4 dB (make crossings on the first
circuit). The elements' output conductance and the CMFB outputs on every
node added up to a loss that pulled the last passband peak below -1 dB, so
the measured fc was the earlier crossing and the trim set the real edge
too high. A gm ro of 450 at every corner would not have been enough, for
the reason given in section 7. The loss is now cancelled at each node by
the CMFB itself (section 7), and the rows of signoff/volgmlp_hot.toml read
-0.39% and +0.09% cutoff error, 1.10 dB ripple in both ranges and 56.3 and
55.4 dB attenuation at ss, 3.6 V, 125 C (signoff sim of that configuration,
schematic core).

7 Output conductance that rises with frequency
==============================================

The loss budget was first set from the gm_cell bench's DC output
conductance. An AC probe of one element at the operating point of the
whole circuit (tt, code 29) read gm ro 425 at 1 kHz but 331 at 1 MHz, and
the differential conductance of the CMFB rose in the same way, through the
drain-gate and drain-well capacitances of the long devices. The node loss
near fc was therefore about a third larger than the DC figures said, and
no DC target for gm ro could hold it at the hot corners. The CMFB now has
eight elements per node pair. Four straight elements feed each node back
to its own side and four crossed elements to the other side, and the
crossed ones are 0.7% wider (cmfb_cross in design/ladder.dat). For a
differential signal the crossed pair gives a negative conductance that
cancels the node loss near fc, while the common-mode gain stays at 4 g0.

8 Sweep too coarse for the attenuation
======================================

The trim bench judged the response from one sweep of 60 points a decade.
Between points the notches and the passband edge were cut, so the
attenuation at ff_hot in range 1 read 48.96 dB where a sweep of 2000
points a decade gives 50.75 dB. The bench now sweeps from fc/100 to 60 fc
in one analysis, at 250 points a decade in the search and 1000 points a
decade in the final sweep, which it repeats at 2000 points a decade. The rows sweep_density_db and
sweep_density_pct hold the change below 0.1 dB and 0.1%.

9 Transmission zeros 3% high
============================

After trim the zeros of the first circuit sat at 1.637 and 2.461 fc
against the prototype's 1.589 and 2.387 fc, which cost 4 dB of
attenuation from 1.55 fc. scripts/ladder.tcl took one parasitic estimate
for every node, while the CMFB's input capacitance and the wiring differ
from node to node. The CMFB input is now taken per node from its drawn
elements, and the wiring per node from the extraction of the drawn core
(make core-wiring), each with twice its coupling to the other side of the
same state. The trim bench prints both notch positions relative to fc, and
the rows zero_low and zero_high hold them within 1% of the prototype.

10 CMFB input capacitance on the L2 node
========================================

The CMFB of eight elements at the ladder's length put 0.43 pF on every
node, and the I2 node then left less than the 2.0 pF that the placed L2
capacitor must keep at g0 = 22 uS. The CMFB elements are now drawn at
two thirds of the ladder's length with the same gain factor
(cmfb_length), which lowers their load to 0.16 pF per node and leaves
2.20 pF to place. The shorter elements match less well, and the
cmfb_match bench reads an error current sigma of 137 nA against the 60 nA
budget (volgmlp block bench results, section 4).

11 Bus coupling in the first core layout
========================================

The first drawn core ran every state net along shared Metal3 buses beside
the whole row of transconductors. The coupling between the buses put
capacitance in parallel with the bridges and between states that the
ladder does not have, and the second zero of the extracted core moved out
of its band. The core is now drawn by state. The pairs that drive one
state form one row with a middle channel, and each bank and bridge stands
beside the row of its state, so that only neighbouring states run side by
side. make core-wiring prints each state's wiring and coupling, and the
per-node figures go back into design/ladder.dat.

12 Shallow first notch at the slow corner
=========================================

A trim run at ss_cold with ten mismatch samples (``signoff sim
signoff/volgmlp.toml trim --corner ss_cold``) stopped in sample 2 of
both ranges, because the bench found one notch where it expects two. The
element loss at that corner leaves the first zero of that sample only
5.2 dB below the gain 5% to its right, and the notch finder asked for
6 dB. A notch now needs 3 dB. Passband ripple cannot pass for a notch,
since only minima above fc count. The failing sweep of sample 2, read
again with the new bound, gives notches at 1.553 and 2.318 fc.
tests/notch.test holds a zero 5.7 dB deep.

13 Model bench: one operating point per code
============================================

The first model bench solved the DAC, both VG buffers and the bias at each
of the 64 codes (``signoff sim signoff/volgmlp.toml model --corner tt
--at range=0``). Every code change needed gmin stepping at the tight
reltol that the switch trees need, and the 64 operating points took
2.5 minutes. The switch trees carry no DC current, so each line's input is
the tap that the code selects. The bench now reads all 64 taps from one
operating point and each VG buffer from one DC sweep of its input, and
the whole model bench takes about one minute a range.

14 Flat top in the model's trim check
=====================================

The first model bench at tt counted one failure: the cutoff at code 63
of range 1 came out 1e-5 below the cutoff at code 62. Above code 47 a VG
line sits at its rail, so gm and the cutoff stay flat, and the bisection
places a flat cutoff only to 1e-5. The check now asks that the cutoff
does not fall by more than ten times the bisection's resolution. A code
that selects the wrong tap moves the cutoff by about 3%, far beyond that,
and tests/model.test holds such a case.

15 Model bench without a range
==============================

The first .ci/run with the model bench (commit a0a7e1c) failed the
model_bench row at all three corners. That row has no range, so signoff
ran the bench without SIGNOFF_RANGE, and the bench stopped. Without a
range the bench now runs the block runs and the model's bench, which
covers both ranges, and prints bench_failures only. The runs with a range
still sweep the transistors and print fc_match_pct.

16 Passband peak from over-compensated node loss
================================================

With the crossed CMFB elements 1.2% wider than the straight ones, the
trimmed passband rose 0.74 dB above its DC value at 0.95 fc, where the
prototype lies 0.06 dB below it. The trim bench, which now compares the
passband with ellip(5, 1, 55) scaled to the measured fc, read a largest
deviation of 0.81 dB at tt and 0.73 dB at ff_hot in range 0 (``signoff
sim signoff/volgmlp.toml trim --corner tt`` and ``--corner ff_hot``,
``--at range=0``, extracted core). The ripple up to 0.9 fc stayed at
1.09 dB, so no row of the specification had shown it. The negative
conductance of the crossed pairs was larger than the node loss it
cancels, which raised the Q of the pole pair next to fc.

The same bench was run on copies of the project that differed only in
cmfb_cross, at range 0. The table gives the largest passband deviation
in dB.

.. list-table::
   :header-rows: 1

   * - cmfb_cross
     - tt
     - ff_hot
     - ss_cold
     - ss, 3.6 V, 125 C
   * - 1.012
     - 0.81
     - 0.73
     -
     -
   * - 1.008
     - 0.32
     - 0.28
     - 0.39
     - 0.13
   * - 1.007
     - 0.07
     - 0.07
     - 0.10
     -
   * - 1.006
     - 0.08
     - 0.07
     - 0.05
     - 0.37

The crossed elements are now 0.7% wider. Below that the hot corners
droop instead. The ss, 3.6 V, 125 C column comes from
signoff/volgmlp_hot.toml.

17 Range 1 fast at range 0's code
=================================

At the code that trims range 0, range 1 read 1.05% fast at tt (code 29)
and 2.30% fast at ff_hot (code 45), and 0.66% slow at ss_cold (code 63),
all on the extracted core (``signoff sim benches/ratio.toml ratio``,
commit da13da5). The node capacitance bench (benches/node_caps.tcl) showed
each state node 1.6% to 2.8% above its ladder value in the 1 MHz range and
0.2% to 0.6% above in the 250 kHz range. The cause is the bottom net of
each bank's switched plates. In the 1 MHz range it floats, and its Metal5
capacitance to the substrate (66 fF for the L2 bank to 192 fF for the C3
bank, per side) stays on the node in series with the 3C plates. Removing
those wiring capacitors from the extraction moved the tt figure from
+1.05% to -0.85%. The 250 kHz range adds a smaller load of its own, the
node's coupling to that bottom net and the plate side of the bridge
switches.

The sizing now takes both from the node capacitance bench. The values
c_range0 and c_range1 in design/ladder.dat come off the fixed and the
switched plates, and every node total reads within 0.03% of C and 4C at
tt (``signoff sim benches/ratio.toml node_caps --corner tt``, commit
8ebc00c). The wider bank switches of section 19 add 17 to 32 fF per node
to the floating net, and the range 0 values include them. A fitted
range1_scale of 0.9898 takes out what is not capacitance. Range 1 then
reads +0.15% against range 0 at tt, and -0.21% to +0.40% in the ten
mismatch samples (``signoff sim signoff/volgmlp.toml trim --corner tt
--at range=0 --at cm_offset=0 -j 2``, commit 82fd748).

The MIM corners scale the plates by 10% but not the elements, the CMFB,
the wiring or the floating net. These are 12% to 25% of a grounded node
in range 0 and 3% to 6% in range 1, so the ratio reads +1.68% at ff_hot
and -0.60% at ss_cold (the same bench with ``--samples 0``, commit
82fd748). That part is not fixed. The range ratio attempts
record what was tried.

18 Zeros away from the prototype
================================

With the element output taken as nil, the trimmed zeros at tt sat at
-0.67% and -0.84% of the prototype's 1.589 and 2.387 fc in range 0. The
gm_cell_cap block bench reads 10.0 fF per element output at tt and
10.3 fF at ff_hot, now in design/ladder.dat. Once the node totals were
exact (section 17), the zeros read 1.5672 and 2.3490 fc in range 0 and
1.5765 and 2.3651 fc in range 1 (``signoff sim signoff/volgmlp.toml trim
--corner tt``), because the effects that lift the cutoff in section 17
lift it against the zeros as well, more in range 0. Each bridge now has a
scale per range (zero_c2_range0 and the like), and the capacitance that a
bridge gives up goes to the banks at both its ends, so every node total is
kept.

The narrower crossed CMFB elements of section 16 lowered the pole Q and
so the measured cutoff, and the zeros rose to 1.6029 and 2.4114 fc in
range 0 and 1.6093 and 2.4233 fc in range 1 at tt (commit bc1fd94). The
scales were fitted again. The zeros move up from tt to ff_hot by 0.8% and
1.0% in range 0 and by 0.6% in range 1. The ladder model puts 0.2% and
0.4% of that in range 0 on the MIM corner, which scales the bridges fully
and the nodes less. No scale meets the centred rows at both corners in
range 0, so the scales put the zeros of both ranges 0.1% to 0.3% below
the prototype's at tt, where the mismatch rows are judged. The following
table gives the trimmed zeros in fc (``signoff sim signoff/volgmlp.toml
trim --corner C --at range=R --at cm_offset=0 --samples 0``, commit
82fd748).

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

19 Range 1 passband sag from the bank switches
==============================================

At commit bc1fd94 the trimmed passband of range 1 sagged 0.33 dB below
the prototype at 0.95 fc at tt, against 0.07 dB in range 0 (``signoff sim
signoff/volgmlp.toml trim --corner tt --at range=1``). Range 1 alone has a
switch in series with each bank's switched plates, and at 1.2 um per pF
its resistance gave the plates a time constant of 1.2 ns at tt and 1.4 ns
at ff_hot. The bank switches are now 4.8 um per pF, and the sag is
0.24 dB at tt, 0.40 dB at ff_hot and 0.02 dB at ss_cold (commit 82fd748).
Wider
bridge gates take off only 0.01 dB. The rest of the sag comes from the
elements' excess phase and the output buffers' negative input
conductance, which raise the pole Q four times more in range 0 than in
range 1, while the crossed CMFB elements are set for range 0. The row
stays unmet at ff_hot in range 1, and the attempts record it.

20 Layout kept after a failed layout script
===========================================

When layout/volgmlp_core.tcl stopped (bridge gates that no longer fit
their slot), Magic left the previous GDS in place and the layout rule's
size test passed it. The LVS netlist was new, so the core was simulated
from an extraction that no longer matched the schematic. The rule now
removes the GDS before Magic runs (commit 0691281).

21 Operating points rerun under the default solver
==================================================

The run of .ci/run at commit 2b1862a took 123.8 CPU-minutes against 120.
Every operating point of the whole circuit takes 700 to 1,600 Newton
iterations of dynamic gmin stepping, and under KLU at its default pivot
threshold of 1e-3 about one in three failed on the DAC trees' floating
nodes and ran again under the default solver. The AC sessions now set a
pivot threshold of 0.01, under which no operating point of the trim runs
failed (commit bb49647), and the trim search starts from the middle code
and the DAC's 3% step, which takes three or four sweeps where the search
from the ends took six (commit f80bb6b). The whole run took 95.1
CPU-minutes at f80bb6b. Its 281 figures equal those of the run at
bb49647 to the fourth digit, read from the values.csv of each
configuration.
