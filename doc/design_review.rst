=========================
volgmlp design review
=========================

1 Result
========

The plan was reviewed before any circuit was designed (DR0 to DR8), read
again for three cases (R1 to R3), and the changes made while the first
circuits were designed were reviewed once more by hand calculation (C1 to
C9). The first complete circuit was then reviewed by reading and by short
runs of single benches (entries L). Each finding below changed the plan or the first circuits, or stands
open with its reason. The table gives the failing case,
its severity, the fix, and the test or run that covers it. A run named
here is listed in section 2 with its status.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 26 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR0
     - tt, 3.3 V, 27 C: with the nMOS bodies on the grounded substrate the
       four thresholds of a gm_cell need about 3.5 V of the 3.3 V supply.
     - high
     - nMOS in isolated p-wells, each well and the pMOS well tied to the
       composite's source.
     - gm_cell bench (vg_needed, headroom_mv) at every corner.
   * - DR1
     - RANGE = 1 with range switches at a 50 fc pole: each bank becomes
       lossy, the last passband peak falls below -1 dB and the measured fc
       jumps to 0.76 fc.
     - high
     - Bottom-plate nMOS switches to VSS, switch pole at least 300 fc of the
       250 kHz range at ss_cold.
     - banks bench (bank_pole_mhz, bridge_pole_mhz); rows cutoff and
       attenuation at range 1.
   * - DR2
     - 0.4 Vpp differential at fc/5 with 0.15 V of overdrive: the twelve
       elements' third harmonics add in phase to about -37 dBc.
     - high
     - Element HD3 of -53 dBc or better at 0.13 V peak, 0.25 V of overdrive
       at tt, input common mode within 20 mV of AGND.
     - gm_cell bench (hd3_dbc); row thd at every corner.
   * - DR3
     - A 6-bit string spanning the whole VG range gives 6 to 9% of gm per
       code and has no compliance at 3.0 V.
     - high
     - Replica composite in each VG buffer's feedback, string floating on
       AGND spanning only the overdrive with geometric taps.
     - dac_step bench; row cutoff at every corner, both ranges.
   * - DR4
     - Supply ramp with every node at VSS, or the input common mode 0.3 V
       off AGND: the common-mode gyrator loops are positive feedback and
       overcome a 10 uA class-A CMFB.
     - high
     - Class-AB common-mode feedback whose current grows with the error:
       four composites like the ladder's per node pair, each square-law, so
       a node at either rail meets a current of tens of microamperes.
     - startup bench from nodes at VSS and at VDD, both ranges, every
       corner.
   * - DR5
     - RANGE = 0: the composite's inner node gives a phase error that acts
       as loss or Q enhancement; beyond about 6 mrad the passband droops.
     - high
     - Each source node balanced by a MIM capacitor against the pMOS
       gate-source capacitance.
     - gm_cell bench (phase_mrad, gm_ro) at every corner.
   * - DR6
     - 30-sample offset run: each CMFB's mismatch current reaches the output
       through 25 kohm.
     - medium
     - CMFB built of elements identical to the ladder's, so its mismatch
       current is that of one element pair.
     - cmfb_match bench; row offset (30 samples).
   * - DR7
     - ss, 3.0 V, -40 C: the VG lines need more than the supply gives.
     - medium
     - The slow corner is expected to miss its rows; the minimum supply is
       measured and published.
     - rows at ss_cold, listed in signoff/pending with their figures.
   * - DR8
     - The banks take 84% of the kit's recommended MIM total per chip.
     - low
     - Unit capacitance 2.9 pF, one shared dummy ring per array, MIM area
       stated in the datasheet.
     - MIM area of the drawn core (not drawn yet, listed as pending).
   * - R1
     - ff, 3.6 V, -40 C: about 0.14 V of composite overdrive puts the
       elements in moderate inversion, and no locked corner at -40 C works.
     - high
     - THD is judged at ff, 3.6 V, -40 C and at tt, 3.3 V, -40 C as a row of
       the project's own. The case holds in part: THD worsens by 7 dB from
       tt to ff at -40 C, but stays within the limit.
     - row thd_cold of signoff/volgmlp_cold.toml (-42.4 dBc worst, ff at
       -40 C, range 0).
   * - R2
     - The DAC span leaves no room for the spread of its own resistors.
     - medium
     - Span widened to 0.11 to 0.56 V (2.6% per code). Both end codes are
       still to be checked against opposite resistor corners.
     - dac_step bench; open in signoff/pending (dac_span_resistors).
   * - R3
     - Firmware holds one code over the supply range, while the trim bench
       re-trims at each corner's own supply.
     - medium
     - A row of the project's own keeps the code found at the corner's own
       supply and sweeps VDD from 3.0 to 3.6 V. The cutoff moves by 1.6 to
       2.6% over that span.
     - row cutoff_supply_held at ff_hot (-3.29% worst, range 1).
   * - C1
     - Two CMFB outputs per node double the CMFB output conductance to
       g0/150 at a gm ro of 300; with switch poles at 300 fc the ladder
       model drops the last peak below -1 dB and the trimmed attenuation
       falls to about 22 dB. gm ro also falls as the overdrive rises.
     - high
     - Not fixed yet. The gm_cell bench reads gm ro 430 at tt and 358 at
       ff_hot, and the trim rows hold at every locked corner. The case does
       occur at ss, 3.6 V, 125 C (19.4 dB after trim, a crossing outside
       the locked corners); the target is now gm ro of 450 or more.
     - gm_cell bench (gm_ro); row attenuation; listed in signoff/pending
       (gm_ro_hot).
   * - C2
     - The isolated wells tied to each source node were missing from the
       gm_cell schematic. Their junctions act like the balancing MIM, so
       the element would lead by about 8 mrad in silicon.
     - high
     - An isolbox well estimate on each source node, CBAL reduced to a
       4.3 um square (design failure 4).
     - gm_cell bench (phase_mrad -0.6 at tt, -2.0 at ff_hot).
   * - C3
     - Mismatch of the four CMFB elements leaves a differential conductance
       of about 0.8% of g0 per node, which in the ladder model drops the
       last peak in 5 to 26% of parts. No row runs the response with
       mismatch.
     - medium
     - Not fixed yet: larger, common-centroid CMFB elements and a mismatch
       run of the response.
     - listed in signoff/pending (cmfb_conductance_mismatch).
   * - C4
     - The CMFB error current has a sigma of about 80 nA, against the 60 nA
       budget; the offset total rises to about 7.2 mV against 8 mV.
     - medium
     - None needed at present: the cmfb_match bench reads 47.9 nA sigma
       and the offset row 4.36 mV sigma (30 samples).
     - cmfb_match bench (30 samples); row offset.
   * - C5
     - With taps from 0.11 to 0.56 V, tt at 125 C needs code 60 and ss,
       3.6 V, 125 C runs out of codes (-12.2% after trim).
     - high
     - Span moved to 0.21 to 0.80 V, geometric in Vs - 0.1 V, with string
       mirrors of 0.25 V overdrive. The trim then finds code 29 at tt,
       45 at tt and 125 C and 53 at ss, 3.6 V, 125 C.
     - dac_step bench; row cutoff; make crossings.
   * - C6
     - A 2.6% step in Vs is a step of about 3.8% in gm, since gm follows
       Vs less about 0.1 V.
     - low
     - The taps are now geometric in Vs - 0.1 V, 3.0% per code.
     - vg_check bench (gm_step_nominal_pct).
   * - C7
     - The banks and balancing capacitors take about 86% of the kit's
       recommended MIM total.
     - low
     - CBAL reduced (C2). The area of the drawn core, dummy rings
       included, is to be printed by the layout script.
     - listed in signoff/pending (drawn_core).
   * - C8
     - The CMFB elements add differential noise; the estimate rises to
       245 uVrms against 300 uVrms.
     - low
     - None needed: the noise row reads 130 uVrms at 1 MHz.
     - row noise.
   * - C9
     - With the input common mode 0.3 V off AGND, a CM gm of 2 g0 leaves
       the states up to 0.27 V off in common mode.
     - low
     - None needed at tt. With 0.3 V of input common-mode error, V1 sits
       134 mV off AGND and the cutoff and rejection rows hold.
     - make overload (doc/blocks.rst section 7).
   * - L7
     - The bench's source followed AGND ideally, so no run applied an
       input common-mode error, a common-mode ripple or a front-end load
       on AGND.
     - medium
     - The bench's front end takes its common mode from a source of its
       own, with an offset, a ripple tone at 2 fc and a DC load on AGND.
     - rows cutoff_cm_offset and rejection_cm_offset (tt, 20 mV below and
       above AGND); make overload.
   * - L8
     - RANGE = 0: the idle bridge plates floated, so every range change
       dumped their charge into V1 and V3.
     - low
     - Idle plates held at AGND in the cap_bridge. The settling after
       range flips, trim steps and an input step is measured with the pins
       driven through 1 kohm with 10 ns edges.
     - make steps (doc/blocks.rst section 8).
   * - L1
     - tt, 3.0 V, -40 C: the trim reaches code 63 and the cutoff stays
       22 to 24% low in both ranges.
     - high
     - The case is kept as rows of the project's own at tt, 3.0 V and
       -40 C, which stand in signoff/pending. The lowest supply at which
       the cutoff and THD are met is measured for each process and
       temperature.
     - rows cutoff_low and thd_low (signoff/volgmlp_low.toml); make
       supply_sweep (doc/operating_region.rst).

2 Runs
======

The runs named above are benches of signoff/volgmlp.toml and
signoff/volgmlp_cold.toml (whole circuit, in CI), of benches/blocks.toml
(block benches, ``make blocks``) and of benches/crossings.toml (trim at
125 C, ``make crossings``). Their figures are given in README section 2
and in doc/blocks.rst, each with the run that made it. A run still missing
is listed in signoff/pending.
