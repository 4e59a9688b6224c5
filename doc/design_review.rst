=========================
volgmlp design review
=========================

1 Result
========

The plan was reviewed before any circuit was designed (DR0 to DR8) and
read again for three cases (R1 to R3). The changes made while the first
circuits were designed were reviewed by hand calculation (C1 to C9), and
those of the drawn core by its extraction (C10 and C11). The first
complete circuit was then reviewed by reading and by short runs of single
benches (L1 to L11). Each finding below changed the plan or the circuits,
or stands open in signoff/pending with its reason.

The table gives each failing case, its severity, the fix, and the row or
run that covers it. A row is one of signoff/volgmlp.toml unless another
configuration is named. Section 2 lists the runs.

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
     - make layout prints the drawn core's MIM area (C7).
   * - R1
     - ff, 3.6 V, -40 C: about 0.14 V of composite overdrive puts the
       elements in moderate inversion, and no locked corner at -40 C works.
     - high
     - THD is judged at ff, 3.6 V, -40 C and at tt, 3.3 V, -40 C as a row of
       the project's own. The case holds in part: THD is worse at ff than
       at tt at -40 C, but stays within the limit.
     - row thd_cold of signoff/volgmlp_cold.toml (README, section 2).
   * - R2
     - The DAC span leaves no room for the spread of its own resistors.
     - medium
     - Span widened, then moved to 0.21 to 0.80 V (C5). Both end codes
       were run against opposite resistor corners. The trim lands on code
       53 at dac_top and code 3 at dac_bottom, so the span covers both.
     - make crossings (volgmlp block bench results, section 7).
   * - R3
     - Firmware holds one code over the supply range, while the trim bench
       re-trims at each corner's own supply.
     - medium
     - A row of the project's own keeps the code found at the corner's own
       supply and sweeps VDD from 3.0 to 3.6 V.
     - row cutoff_supply_held at ff_hot (README, section 2).
   * - C1
     - Two CMFB outputs per node double the CMFB output conductance to
       g0/150 at a gm ro of 300; with switch poles at 300 fc the ladder
       model drops the last peak below -1 dB and the trimmed attenuation
       falls to about 22 dB. gm ro also falls as the overdrive rises.
     - high
     - The case occurred at ss, 3.6 V, 125 C (19.4 dB after trim). No DC
       target for gm ro could hold it, because the output conductance
       rises with frequency (volgmlp design failures, sections 6 and 7). The CMFB
       now has four crossed elements per node pair, 0.7% wider than the
       straight ones, whose negative differential conductance cancels the
       node loss near fc (first 1.2%, which over-compensated; volgmlp
       design failures, section 16).
     - rows cutoff_hot, ripple_hot and attenuation_hot
       (signoff/volgmlp_hot.toml).
   * - C2
     - The isolated wells tied to each source node were missing from the
       gm_cell schematic. Their junctions act like the balancing MIM, so
       the element would lead by about 8 mrad in silicon.
     - high
     - An isolbox well estimate on each source node, CBAL reduced to a
       4.3 um square (volgmlp design failures, section 4).
     - gm_cell bench (phase_mrad) at every corner (volgmlp block bench
       results, section 2).
   * - C3
     - Mismatch of the four CMFB elements leaves a differential conductance
       of about 0.8% of g0 per node, which in the ladder model drops the
       last peak in 5 to 26% of parts. No row runs the response with
       mismatch.
     - medium
     - The CMFB elements are common-centroid in the drawn core, and the
       trimmed response is run with ten fixed-seed mismatch samples (L4).
     - rows cutoff_mismatch, ripple_mismatch and attenuation_mismatch.
   * - C4
     - The CMFB error current has a sigma of about 80 nA, against the 60 nA
       budget; the offset total rises to about 7.2 mV against 8 mV.
     - medium
     - The case occurred once the CMFB elements were shortened (C10). The
       cmfb_match bench reads 137 nA sigma against the 60 nA budget, and
       the offset row still holds.
     - cmfb_match bench (30 samples); row offset (30 samples); listed in
       signoff/pending (cmfb_match).
   * - C5
     - With taps from 0.11 to 0.56 V, tt at 125 C needs code 60 and ss,
       3.6 V, 125 C runs out of codes (-12.2% after trim).
     - high
     - Span moved to 0.21 to 0.80 V, geometric in Vs - 0.1 V, with string
       mirrors of 0.25 V overdrive. The trim then lands inside the code
       range at every corner but the slow one (README, section 2).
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
     - CBAL reduced (C2). The drawn core holds 168,334 um2 of MIM with
       6 um dummy plates, within the kit's recommended 174,800 um2.
       Full-size dummies would not fit, so the edge plates of each array
       lack a full-size neighbour.
     - make layout; listed in signoff/pending (mim_dummies).
   * - C8
     - The CMFB elements add differential noise; the estimate rises to
       245 uVrms against 300 uVrms.
     - low
     - None needed: the noise row holds in both ranges (README,
       section 2).
     - row noise.
   * - C9
     - With the input common mode 0.3 V off AGND, a CM gm of 2 g0 leaves
       the states up to 0.27 V off in common mode.
     - low
     - None needed at tt. With 0.3 V of input common-mode error the
       cutoff and rejection rows hold.
     - make overload (volgmlp block bench results, section 8).
   * - C10
     - The CMFB of eight elements at the ladder's length loads every node
       with 0.43 pF, and the I2 node leaves less than the 2.0 pF that the
       placed L2 capacitor must keep.
     - high
     - g0 raised to 22 uS, and the CMFB elements drawn at two thirds of
       the ladder's length with the same gain factor (0.16 pF per node,
       2.20 pF placed on L2). Their matching is then worse (C4).
     - scripts/ladder.tcl refuses a placed L2 capacitor below 2.0 pF
       (volgmlp design failures, sections 2 and 10).
   * - C11
     - The first drawn core runs every state along shared Metal3 buses,
       and their coupling moves the second zero of the extraction out of
       its band.
     - medium
     - Core drawn by state, each bank and bridge beside the row of the
       pairs that drive its state. The wiring and coupling of each state
       go back into design/ladder.dat from the extraction.
     - make core-wiring; rows zero_low and zero_high on the extracted
       core.
   * - L1
     - tt, 3.0 V, -40 C: the trim reaches code 63 and the cutoff stays
       22 to 24% low in both ranges.
     - high
     - The VG line swing and the composite's overdrive at the top codes
       were tried at the slow corner (three attempt records). Neither moves
       the supply that the four thresholds need, so the case is kept as
       rows of the project's own and the lowest supply is published for
       each process and temperature.
     - rows cutoff_low and thd_low (signoff/volgmlp_low.toml, listed in
       signoff/pending); make supply_sweep (volgmlp operating region,
       section 1).
   * - L2
     - Every corner: the I2, V3 and I4 common-mode loops are positive
       feedback through the gyrators, the V3 loop had 4.6 dB of gain
       margin at a CM gm of 2 g0, and the stab bench took a margin that
       does not hold for a loop with a right-half-plane open-loop pole.
     - high
     - CMFB of eight elements, 4 g0 of CM gm per node pair (C10). The stab
       bench opens the five CM loops of one core at their sense inputs and
       excites one loop per AC analysis, the others closed. It prints the
       DC return ratio and the phase margin of each loop judged by the
       Nyquist criterion. The DC gain margin is taken only from the loops
       with T(0) < 0 (I2, V3 and I4), and the V1 and V5 loops print their
       DC loop gain instead.
     - rows pm_cmfb and cm_gain_margin (6 dB or more at every corner);
       tests/loop.test.
   * - L3
     - ss, 3.6 V, 125 C: element and CMFB output conductance pull the last
       passband peak below -1 dB, and the trimmed attenuation in range 0
       is 19.4 dB.
     - high
     - Crossed CMFB elements cancel the node loss near fc (C1).
     - rows cutoff_hot, ripple_hot and attenuation_hot at ss, 3.6 V,
       125 C, wcs passives, both ranges (signoff/volgmlp_hot.toml).
   * - L4
     - tt, mismatch: the CMFB elements' mismatch leaves a differential
       conductance of about 0.8% of g0 per node, and no run trims the
       response with mismatch.
     - high
     - Common-centroid CMFB elements in the drawn core, and a mismatch run
       of the trimmed response (C3).
     - rows cutoff_mismatch, ripple_mismatch and attenuation_mismatch
       (ten fixed-seed samples at tt, both ranges).
   * - L5
     - Start-up: a run that latches with the states at a rail passed once
       it stopped moving.
     - medium
     - The start-up bench checks the final state. The common mode of the
       outputs and of each state pair must lie near AGND and the
       differential output within the offset bound, or the run reads as
       not settled. A VG line on its rail reads as wrong only where its
       buffer drives it off the rail, since at ss_cold both lines sit on
       their rails at every code with the core's states at AGND.
     - row startup; make startup-latch, whose planted CMFB senses the
       wrong pair and must read as not settled.
   * - L6
     - tt, -40 C, 3.15 V: codes 31 and 63 give the same cutoff above
       nominal, and the search reported that the cutoff does not rise with
       the code.
     - medium
     - The trim search treats a flat top above the nominal cutoff as
       clipping and searches the rising part below it.
     - tests/cases flat-top sweep and its test; rows cutoff.
   * - L7
     - The bench's source followed AGND ideally, so no run applied an
       input common-mode error, a common-mode ripple or a front-end load
       on AGND.
     - medium
     - The bench's front end takes its common mode from a source of its
       own, with an offset, a ripple tone at 2 fc and a DC load on AGND.
     - rows cutoff_cm_offset and rejection_cm_offset (tt, 20 mV below and
       above AGND); make overload (volgmlp block bench results,
       section 8).
   * - L8
     - RANGE = 0: the idle bridge plates floated, so every range change
       dumped their charge into V1 and V3.
     - low
     - Idle plates held at AGND in the cap_bridge. The settling after
       range flips, trim steps and an input step is measured with the pins
       driven through 1 kohm with 10 ns edges.
     - make steps (volgmlp block bench results, section 9).
   * - L9
     - A fresh machine: the test command stopped at once without pytest
       and scipy, which only the CI script installed.
     - medium
     - make test builds its own Python environment in build/venv with
       pinned packages, with pip's cache under build/.
     - .ci/run calls make check on a clean clone with an empty HOME.
   * - L10
     - The VG buffers' phase margins were taken at a tap below the DAC's
       lowest, and several comments and documents carried figures from
       before g0 changed.
     - low
     - Margins taken at the taps of code 0 and code 63, the least of the
       two printed. The figures in comments and documents were read again
       and those of an earlier circuit replaced or given the run they came
       from.
     - rows pm_vg_pos and pm_vg_neg.
   * - L11
     - Every corner and range, after trim: the transmission zeros sat about
       3% above the prototype's 1.589 and 2.387 fc, and the trim bench's
       sweep of 60 points a decade moved the attenuation by 1.8 dB.
     - medium
     - Parasitics taken per node from the drawn CMFB and the core's
       extraction, and a dense final sweep repeated at twice the density
       (volgmlp design failures, sections 8, 9 and 11).
     - rows zero_low, zero_high, sweep_density_db and sweep_density_pct,
       on the extracted core.

2 Runs
======

The rows are judged by ``signoff run`` on each configuration in signoff/,
the whole circuit on the extracted core. signoff/volgmlp.toml holds the
locked corners, signoff/volgmlp_cold.toml THD at -40 C,
signoff/volgmlp_hot.toml the trimmed response at 125 C,
signoff/volgmlp_low.toml tt at 3.0 V and -40 C, signoff/volgmlp_core.toml
the drawn core alone with its DRC and LVS, and signoff/volgmlp_wells.toml
the core bench with its well junctions. Their figures are given in the
README, section 2, with the run that made them.

The make targets run outside sign-off. ``make blocks`` runs the block
benches at the three locked corners and ``make crossings`` at six corners
where process, supply and passives cross. ``make overload`` and ``make
steps`` run the whole circuit at tt, and ``make supply_sweep`` finds the
lowest supply per process and temperature. Their figures are recorded in
volgmlp block bench results and volgmlp operating region, each with the
circuit it ran on.

3 Second release plan and second landing
========================================

The plan's additions for the second release were reviewed by reading and
hand calculation (P1 to P8). The drawn core, the model and the documents
were then reviewed by reading, by single-bench runs at one corner, by a
trial of the README as a new user would make it, and by a clean-clone CI
run (R1 to R5, N1 to N5, K1 to K7). R1 to R5 here are not those of
section 1.

The table gives each finding, its state, the fix, and the row or run that
covers it. Findings that go with the power-down and tuning releases are
marked as open there, with the part that carries them.

.. list-table::
   :header-rows: 1
   :widths: 6 36 10 28 20

   * - Id
     - Finding
     - State
     - Fix
     - Row or run
   * - P1
     - The tuning master integrates every DC error current with the wanted
       one, and the CMFB error alone is 23% of it.
     - open
     - Chopped integration, a hold switch and a master CMFB without
       crossed excess, built with the tuning loop.
     - master-only bench of the tuning release.
   * - P2
     - Range 1 at range 0's code read 1.1% fast at tt and 2.4% fast at
       ff_hot, so one code could not serve both ranges.
     - open at ff_hot and ss_cold, three attempts
     - The bottom net of the switched plates floats in range 0 and stays
       on the node. The sizing now takes each range's node capacitance
       from the extracted core (volgmlp design failures, section 17). The
       ratio meets 0.5% at tt and in the ten samples. The MIM corners
       leave ff_hot at +1.68% and ss_cold at -0.60%, which needs a load
       that the MIM corner does not scale, switched in with range 1.
     - row range_ratio and range_ratio_mismatch.
   * - P3
     - The first trial bit of the tuning search is decided while VGP still
       rises after power-down ends.
     - open
     - A wait of 2^8 periods before the first trial and a LIMIT output,
       built with the tuning loop.
     - whole-loop rows of the tuning release.
   * - P4
     - The drawn core's MIM is 97.8% of the kit's recommended chip total,
       and no check sees the sum on a chip.
     - done for this release
     - The README and the datasheet state the macro's MIM total, now
       168,334 um2 or 96.3% of MIM.gR, as an integration limit. The tuning master's capacitor is
       sized with the tuning loop.
     - make layout prints the MIM area (datasheet, section 8).
   * - P5
     - CI took 44 min on 8 cores against 25, and later rows add runs.
     - done
     - One ngspice session per trim run with searches near the -1 dB
       crossing, shorter transients, narrower stability sweeps, CPU time
       printed per configuration.
     - .ci/run prints the CPU time of the whole run and of each signoff
       run (README, section 3).
   * - P6
     - A latch-type level shifter keeps its last state with VDDD absent.
     - open
     - A VDDD detector that holds PD at 1, built with the 1.2 V interface.
     - PD-high supply current row of the power-down release.
   * - P7
     - The trim step bench switched all six bits on one ideal edge.
     - open
     - The bits driven through the level shifters, with the 1.2 V
       interface.
     - make steps, recorded.
   * - P8
     - The tuning master has no enable and draws current with TUNE low.
     - open
     - A MEN pin from the controller, with the tuning loop.
     - supply current rows with TUNE low and high.
   * - R1
     - The CM DC gain-margin row printed the DC gain of the V1 loop, which
       has no right-half-plane pole.
     - done
     - The margin is taken only from the I2, V3 and I4 loops, which have
       T(0) < 0. The V1 and V5 loops print their DC loop gain under names
       of their own.
     - row cm_gain_margin.
   * - R2
     - All five CM loops were excited at once through the shared lines.
     - done
     - One core with each loop excited alone in its own analysis, the
       others at zero.
     - row pm_cmfb.
   * - R3
     - The held-high start-up ran with 1 Gohm from every node to ground,
       so its final state was judged on another circuit.
     - done
     - The held-high start adds no shunt of its own. The final state is
       judged per state pair against AGND, and a VG line on its rail is
       told from a latch by its buffer's demand. A planted wrong CMFB
       pair still reads as a latch.
     - row startup; make startup-latch.
   * - R4
     - The zeros sat 0.67% and 0.84% below the prototype at tt, and three
       mismatch samples left the 1% window.
     - open at ff_hot
     - The element output capacitance (10.0 fF at tt) is measured by the
       gm_cell_cap bench and used, and each bridge has a scale per range.
       The zeros sit within 0.3% at tt in both ranges. From tt to ff_hot
       they rise 0.8% to 1.0% in range 0.
     - rows zero_low_centred, zero_high_centred, zero_low_mismatch and
       zero_high_mismatch.
   * - R5
     - Device comments of gm_cell.sch and cap_bank.sch and the datasheet's
       offset bench carried stale sizes and names.
     - done
     - Each comment gives the built size and its reason. The datasheet
       calls the offset bench an operating point.
     - reading of ``cells/*.sch`` and the datasheet.
   * - N1
     - The project's copy of the locked limits differed from the lock.
     - done
     - Copied byte for byte.
     - signoff's lock check.
   * - N2
     - The slow-corner pending rows did not say what their attempt records
       say.
     - done
     - Each row gives what its three records found. The zero and
       low-supply rows say that they follow from the cutoff miss and have
       no records of their own.
     - reading of signoff/pending against doc/attempts.
   * - N3
     - make main ran every trim row with its samples and printed nothing
       for 40 minutes.
     - done
     - make main runs the typical trim and rejection in both ranges and
       prints each run's figures as it ends.
     - make main on a clean clone (README, section 3).
   * - N4
     - .ci/run checked none of the tools, and CI did not run the stand-in
       of the well_junctions row.
     - done
     - scripts/tools.sh prints each tool's version and stops naming what
       is missing. The row names signoff/volgmlp_wells.toml, which CI
       runs.
     - .ci/run log.
   * - N5
     - The macro's MIM total against MIM.gR stood only in a pending row.
     - done
     - Stated in the README and the datasheet as an integration limit.
     - reading.
   * - K1
     - The kit-rule tests checked the width bounds on one side only.
     - done
     - A case on each side of every width, run, space and distance bound.
     - pytest, tests/test_kit_rules.py.
   * - K2
     - LU.b was measured in an octagon metric.
     - done
     - True distance, with diagonal cases at 19.9 and 20.1 um.
     - pytest; make kit-rules.
   * - K3
     - Metal1's spacing beside wide metal (M1.f) was not measured.
     - done
     - M1.f measured as for Metal2 to Metal5.
     - make kit-rules.
   * - K4
     - The core's layout script plans channel tracks from the netlist.
     - open
     - Literal placement and route tables, with the drawn blocks of the
       power-down release.
     - line count of layout/volgmlp_core.tcl; LVS.
   * - K5
     - The model's differential offset was a hard-coded nil.
     - done
     - Stated as not modelled in the model and the datasheet, since it
       comes from mismatch alone.
     - reading of benches/model.tcl and the datasheet, section 7.
   * - K6
     - The model table's code at ss_cold is one of many codes with the
       same cutoff.
     - done
     - The model bench prints the span of codes within 0.1% of the chosen
       code's cutoff, and the datasheet says that every code gives the
       same cutoff at ss_cold.
     - model bench; datasheet, section 7.
   * - K7
     - The datasheet's ss, -40 C codes missed the cutoff at 3.4 V, its
       errors were stale, it gave no code between temperatures and no load
       for AGND.
     - done
     - Code 16, errors withdrawn, interpolation and AGND load stated.
     - datasheet, sections 2 and 6.
