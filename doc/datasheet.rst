==================
volgmlp datasheet
==================

1 Description
=============

volgmlp is a fifth-order elliptic gm-C lowpass filter for the IHP SG13G2
process. It sits between the current- and voltage-sense nodes of a
power-management chip and its telemetry ADC, and removes the switching
ripple before sampling. RANGE selects a cutoff of 1 MHz or 250 kHz, and
the 6-bit TRIM code sets gm/C, so that firmware holds the cutoff over
process and temperature from a table (section 6).

The filter simulates a doubly terminated pi ladder with 1 dB of passband
ripple and 55 dB of stopband attenuation by its node voltages. Each of the
five states is held on a pair of grounded MIM banks and driven by
Park-Schaumann four-transistor transconductors. The bridge capacitors C2
and C4 set the transmission zeros at 1.589 fc and 2.387 fc. The path is
pseudo-differential, and every state pair has its own common-mode
feedback.

::

    INP --+   +-------------- volgmlp_core (P and N sides) ---------------+
    INN --+-->| 2gm > V1 <> I2 <> V3 <> I4 <> V5 ------------------------+-->  out_buffer  OUTP
              |        +-- C2 --+  +-- C4 --+                              |    out_buffer  OUTN
              |  cap_bank (C or 4C) and cmfb on each of the five node pairs|
              +-----------^-------------------^-------------------^--------+
                          | VGP, VGN          | AGND              | RANGE_H, RANGE_L
    TRIM[5:0] --> dac --> vgp_buffer, vgn_buffer   agnd_buffer     range_driver <-- RANGE
    IBIAS --> bias --> NB, PB to every block

2 Pins
======

The macro has the following pins. RANGE and TRIM are static CMOS levels
of the VDD domain.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - VDD, VSS
     - supply
     - 3.0 to 3.6 V
   * - INP, INN
     - input
     - differential input, common mode at AGND within 20 mV
   * - OUTP, OUTN
     - output
     - differential output, each side drives 5 pF through 500 ohm
   * - AGND
     - output
     - VDD/2, the reference for the sense front end's common mode. It
       drives at most 10 pF and sources or sinks at most 20 uA, so it takes
       no decoupling capacitor.
   * - IBIAS
     - input
     - 10 uA bias current sunk by the macro
   * - RANGE
     - input
     - 0 selects 1 MHz (C), 1 selects 250 kHz (4C)
   * - TRIM[5:0]
     - input
     - gm/C trim code, binary, 0 is the lowest gm

3 Operating conditions
======================

The macro is specified from 3.0 to 3.6 V and from -40 to 125 C. Full scale
is 0.4 Vpp differential at the output. The lowest supply at which the
trimmed cutoff lies within 4% and the THD is -40 dBc or less depends on
process and temperature, as the following table gives. It comes from
``make supply_sweep`` on the extracted core (volgmlp operating region,
section 2). The passives follow the process corner.

.. list-table::
   :header-rows: 1

   * - Process
     - -40 C
     - 27 C
     - 125 C
   * - ss
     - 3.4 V
     - 3.3 V
     - 3.0 V
   * - tt
     - 3.1 V
     - 3.0 V
     - 3.0 V
   * - ff
     - 3.0 V
     - 3.0 V
     - 3.0 V

4 Electrical characteristics
============================

4.1 Marks and runs
------------------

Each figure is marked with its source. Extracted means the whole circuit
in ngspice with the drawn core simulated from its layout extraction
(capacitance only) and the other blocks from their schematics. Model
means the real-number SystemVerilog model (section 7). The extracted
figures come from one run of .ci/run on a clean clone of commit f80bb6b,
which ran ``signoff run`` on each configuration in signoff/. The model
table of section 7 comes from the same run. The curves of sections 4.2,
4.3 and 5 come from ``make model`` at commit 5b266e2, and section 6 names
the runs of its table. The corners are tt (3.3 V, 27 C), ss_cold (3.0 V,
-40 C, worst-case passives) and ff_hot (3.6 V, 125 C, best-case
passives). Range 0 is 1 MHz and range 1 is 250 kHz.

4.2 Filter response after trim
------------------------------

The trim routine searches the code by AC sweeps and takes the one nearest
the nominal cutoff. The cutoff is the last frequency at which the gain is
1 dB below its value at fc/100. The passband deviation is the largest
difference between the trimmed response and the prototype ellip(5, 1, 55)
scaled to the measured cutoff, from 0.01 fc to fc. The range ratio is the
cutoff error of range 1 at the code that trims range 0, less that of range
0, so firmware can hold one code for both ranges. The centred zeros are
judged at tt and ff_hot, where the trim reaches the nominal cutoff. The
following figures are extracted.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt 0
     - tt 1
     - ff_hot 0
     - ff_hot 1
     - ss_cold 0
     - ss_cold 1
   * - Cutoff error (%)
     - -4 to 4
     - -0.88
     - -0.64
     - 0.54
     - -0.88
     - -62.0 (missed)
     - -62.6 (missed)
   * - Passband ripple to 0.9 fc (dB)
     - 1.5 max
     - 1.04
     - 1.05
     - 0.99
     - 1.08
     - 1.05
     - 1.00
   * - Attenuation, 1.55 fc to 10 fc (dB)
     - 40 min
     - 55.6
     - 54.4
     - 55.2
     - 54.4
     - 55.0
     - 54.4
   * - First zero (fc)
     - 1.5731 to 1.6049
     - 1.5874
     - 1.5843
     - 1.6008
     - 1.5930
     - 1.5783
     - 1.5744
   * - Second zero (fc)
     - 2.3631 to 2.4109
     - 2.3846
     - 2.3827
     - 2.4100
     - 2.3965
     - 2.3620 (missed)
     - 2.3657
   * - First zero, centred (fc)
     - 1.5842 to 1.5938
     - 1.5874
     - 1.5843
     - 1.6008 (missed)
     - 1.5930
     - not judged
     - not judged
   * - Second zero, centred (fc)
     - 2.3798 to 2.3942
     - 2.3846
     - 2.3827
     - 2.4100 (missed)
     - 2.3965 (missed)
     - not judged
     - not judged
   * - Passband deviation from the prototype, 0.01 fc to fc (dB)
     - 0.3 max
     - 0.06
     - 0.23
     - 0.12
     - 0.40 (missed)
     - 0.10
     - 0.02
   * - Range ratio (%)
     - -0.5 to 0.5
     - 0.23
     - not judged
     - 1.81 (missed)
     - not judged
     - -0.57 (missed)
     - not judged
   * - Trim code found
     -
     - 28
     - 28
     - 45
     - 44
     - 63
     - 63

The magnitude response of the extracted circuit in both ranges at the
three corners is drawn below, each at the code that the model picks for
the nominal cutoff (section 5). The curves are the transistor sweeps of
``make model`` at commit 5b266e2, drawn by scripts/plot_datasheet.py
(``make plots``).

.. image:: response.png

The passband of the extracted circuit is drawn below against the
prototype, from 0.01 fc to 1.1 fc of the measured cutoff, in both ranges
at the three corners. The curves are the final sweeps of the trim runs of
section 4.1, drawn by scripts/plot_passband.py (``make passband``). Range
1 at ff_hot sags 0.40 dB below the prototype near fc, which misses the
passband deviation row (section 9).

.. image:: passband.png

4.3 Rejection and distortion
----------------------------

Rejection is the output at an fc/5 signal against the output at a 2 fc
ripple tone of the same input amplitude. THD is read at 0.4 Vpp
differential output and fc/5. The following figures are extracted.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt 0
     - tt 1
     - ff_hot 0
     - ff_hot 1
     - ss_cold 0
     - ss_cold 1
   * - Ripple rejection, 2 fc against fc/5 (dB)
     - 40 min
     - 57.9
     - 56.6
     - 56.5
     - 56.4
     - 55.6
     - 54.7
   * - THD (dBc)
     - -40 max
     - -47.7
     - -48.2
     - -45.3
     - -50.9
     - -34.2 (missed)
     - -34.5 (missed)

The attenuation below DC from 0.1 fc to 10 fc in range 0 is drawn below,
the extracted circuit in full lines and the model in dotted lines, with
the 2 fc ripple marked. It comes from the same run and script as the
response above.

.. image:: rejection.png

4.4 Offset, noise and power
---------------------------

The following figures are extracted, at tt.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Value
     - Conditions
   * - Output offset sigma (mV)
     - 8 max
     - 6.43
     - 30 fixed-seed mismatch samples, operating point
   * - Output noise, 1 kHz to 2 fc (uVrms)
     - 300 max
     - 158 and 89.2
     - range 0 and range 1, from .noise
   * - Supply current (mA)
     - 2.0 max
     - 0.629
     - both ranges, from the operating point

4.5 Stability and start-up
--------------------------

The following figures are extracted, the least of the three corners, from
the run of section 4.1.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Value
   * - Phase margin of the VGP buffer (deg)
     - 45 min
     - 70.0 at ff_hot
   * - Phase margin of the VGN buffer (deg)
     - 45 min
     - 66.7 at ff_hot
   * - Phase margin of the AGND follower (deg)
     - 45 min
     - 67.7 at ff_hot
   * - Phase margin of the output buffer (deg)
     - 45 min
     - 70.7 at ff_hot
   * - Phase margin of the common-mode loops (deg)
     - 45 min
     - 84.4 at ss_cold, V3 loop
   * - DC gain margin of the common-mode loops with T(0) < 0 (dB)
     - 6 min
     - 17.7 at ff_hot, V3 loop
   * - Start-up settling, supply ramp or state nodes released from VDD (us)
     - 200 max
     - 13.6 at ss_cold, range 1

Each common-mode loop is opened at its sense inputs on one core and
excited alone, with the other loops closed. The I2, V3 and I4 loops are
positive feedback through the gyrators, so their opened loops have a
right-half-plane pole and a negative DC return ratio. Such a loop latches
once its gain falls by the DC gain margin. The V1 and V5 loops have a
positive DC return ratio of 5.2 to 5.3 (14.4 to 14.6 dB of DC loop gain),
which no fall in gain turns into a latch, so they give no DC gain margin.

Start-up settles within 11.6 us at tt, 11.9 us at ff_hot and 13.6 us at
ss_cold. At ss_cold both VG lines end on their rails, driven there by
their buffers, and every state pair ends within 2.4 mV of AGND. The
core has not latched there, and the cutoff row covers that state
(section 9).

4.6 Further rows
----------------

The rows of the project's own configurations and the rows held over the
mismatch samples are given below. All are extracted.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Value
     - Conditions
   * - Cutoff error, code held from 3.0 to 3.6 V (%)
     - -4 to 4
     - -1.19 and -2.61
     - ff_hot, range 0 and 1
   * - Cutoff error, ten mismatch samples (%)
     - -4 to 4
     - -1.08 to 1.16
     - tt, both ranges
   * - Passband ripple, ten mismatch samples (dB)
     - 1.5 max
     - 1.21 at most
     - tt, both ranges
   * - Attenuation, ten mismatch samples (dB)
     - 40 min
     - 54.0 at least
     - tt, both ranges
   * - First zero, ten mismatch samples (fc)
     - 1.5731 to 1.6049
     - 1.5551 to 1.6102, 7 of 20 outside (missed)
     - tt, both ranges
   * - Second zero, ten mismatch samples (fc)
     - 2.3631 to 2.4109
     - 2.3420 to 2.4364, 8 of 20 outside (missed)
     - tt, both ranges
   * - Range ratio, ten mismatch samples (%)
     - -0.5 to 0.5
     - -0.11 to 0.48
     - tt, at range 0's code
   * - Cutoff error, input common mode 20 mV off AGND (%)
     - -4 to 4
     - -0.88 to -0.64
     - tt, both ranges
   * - Rejection, input common mode 20 mV off AGND (dB)
     - 40 min
     - 56.6 at least
     - tt, both ranges
   * - THD at -40 C (dBc)
     - -40 max
     - -43.8 and -41.7
     - tt and ff at 3.3 and 3.6 V, worst range
   * - Cutoff error at 125 C (%)
     - -4 to 4
     - 0.02 to 0.61
     - tt at 3.3 V and ss at 3.6 V, both ranges
   * - Cutoff error at tt, 3.0 V, -40 C (%)
     - -4 to 4
     - -22.3 and -22.3 (missed)
     - range 0 and 1
   * - Cutoff error with the well junctions (%)
     - -4 to 4
     - -1.37 to 0.05
     - tt and ff_hot, both ranges
   * - Attenuation with the well junctions (dB)
     - 40 min
     - 52.2 at least
     - tt and ff_hot, both ranges
   * - Attenuation of the drawn core alone (dB)
     - 40 min
     - 54.4 at least
     - three corners, both ranges

4.7 Supply ripple
-----------------

A ripple tone on VDD at 2 fc reaches the outputs through the supply paths
of every block. The figures below are the tone on VDD against the tone at
the differential output and at the output common mode, in dB, from an AC
analysis of the extracted circuit. The tone is small, so the circuit is
linear in it. RANGE and TRIM pins at 1 carry the tone too, since their
drivers sit on VDD, while the inputs and their common mode stay quiet.
Each case runs at the code that the trim bench finds there (section 4.2),
without a trim search. Mismatch takes 10 fixed-seed samples per case.

The figures come from ``make supply-ripple`` at commit d635df7, which runs
the supply_ripple bench of benches/supply_ripple.toml at tt, ss_cold and
ff_hot in both ranges, once without mismatch and once over the samples.
The specification sets no limit for supply ripple, so these figures are
not judged. The following table gives them.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt 0
     - tt 1
     - ff_hot 0
     - ff_hot 1
     - ss_cold 0
     - ss_cold 1
   * - Code
     - 28
     - 28
     - 45
     - 44
     - 63
     - 63
   * - Differential rejection, least of 10 samples (dB)
     - 49.6
     - 60.7
     - 47.5
     - 64.4
     - 54.4
     - 55.1
   * - Differential rejection, median of 10 samples (dB)
     - 56.2
     - 65.3
     - 55.3
     - 67.9
     - 60.1
     - 59.3
   * - Differential rejection without mismatch (dB)
     - 81.5
     - 98.8
     - 79.4
     - 100.0
     - 87.8
     - 98.4
   * - Common-mode rejection, least of 10 samples (dB)
     - 6.9
     - 12.6
     - 5.7
     - 14.8
     - 13.9
     - 12.7
   * - Common-mode rejection without mismatch (dB)
     - 7.5
     - 13.3
     - 5.9
     - 15.2
     - 14.0
     - 12.7
   * - AGND rejection without mismatch (dB)
     - 12.6
     - 6.5
     - 13.2
     - 6.5
     - 12.0
     - 6.4

The differential output rejects the tone by 47.5 dB or more in every
sample. Without mismatch it rejects it by 79.4 dB or more, so mismatch
sets the differential figure. The output common mode follows AGND, which
is VDD/2 by design, and so carries the tone only 5.9 to 15.2 dB down
without mismatch. A telemetry ADC that samples the outputs
differentially sees the differential figure.

5 Trim
======

The DAC's taps are geometric in the overdrive, so each code moves gm by
about 3%. The cutoff of the model against the code is drawn below for the
three corners and both ranges, from ``make model`` at commit 5b266e2. At
tt the cutoff stops rising above code 47, where a VG line reaches its
rail. At ss_cold both lines sit on their rails at every code and the
cutoff stays at 37% of nominal.

.. image:: trim.png

6 Trim code against temperature
===============================

Firmware holds one code per range and temperature. The table below gives
the code for the nominal cutoff, first for range 0 and then for range 1.
The codes at 3.3 V are the ones that the model picks in ``make
trim-table`` at commit 5b266e2 with benches/trim_table.toml added, which
runs the model bench at each process and temperature with the passives of
the process, and were printed by scripts/trim_table.py. The script also
prints the extracted circuit's cutoff error at each code. Those errors
belong to the circuit of that commit and are not given here. The entry
for ss and -40 C is the code that the trim bench found at 3.4 V in the
supply sweep (volgmlp operating region, section 2).

.. list-table::
   :header-rows: 1

   * - Process
     - -40 C
     - 0 C
     - 27 C
     - 85 C
     - 125 C
   * - ss
     - 16 and 16
     - 24 and 24
     - 29 and 29
     - 39 and 39
     - 45 and 45
   * - tt
     - 15 and 14
     - 24 and 23
     - 29 and 28
     - 39 and 39
     - 45 and 45
   * - ff
     - 15 and 13
     - 23 and 22
     - 29 and 28
     - 39 and 38
     - 46 and 45

The ss, -40 C entry holds from 3.4 V up. Below 3.4 V the VG lines reach
their rails at every code there, so no code meets the cutoff row (section
3).

Between the table's temperatures, firmware interpolates the code linearly
in temperature and rounds it to the nearest code.

7 Behavioural model
===================

model/volgmlp.sv is a real-number SystemVerilog model of the macro. It
cascades, in the order of the ladder, the biquad with the lower-Q pole
pair and the upper zero, the biquad with the high-Q pair and the lower
zero, and the real pole, each scaled to unity at DC, then the DC gain.
Every pole and zero frequency scales with the gm that TRIM selects, taken
from a table of 64 codes, and RANGE switches the whole set. The output
common mode is AGND plus the output buffer's offset. The differential
offset is not modelled. It comes from mismatch, so its mean is nil and
its sigma is the one of section 4.4, which a deterministic model cannot
carry.

The parameters of a corner come from block runs of that corner only.
benches/model.tcl runs the DAC taps against code and each VG buffer
against its input, each composite's gm and output conductance against
its VG overdrive, the banks and bridges in both ranges, the element's
input and output capacitance and delay, the CMFB's differential load and
the output buffer's gain and offset. It reads the wiring of each state
node from the core's extraction. scripts/model.tcl maps these through the
ladder's state equations to poles and zeros. Nothing is fitted to the
whole circuit's response.

model/volgmlp_bench.sv switches RANGE both ways and steps TRIM through
every code. At each code it checks the settled DC gain within 0.01% of
full scale, finds the cutoff by tones, and checks that the cutoff does not
fall as the code rises. It checks the 4:1 ratio of the ranges within 3% at
every code and stops on a NaN output. The following figures are model
against extracted, at the code that the model picks, from the run of
section 4.1. The model bench also prints the span of codes whose model
cutoff lies within 0.1% of the chosen code's. At ss_cold the VG lines sit
on their rails at every code, so that span is every code from 0 to 63,
every code gives the same cutoff there, and the code shown is one of the
span.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt 0
     - tt 1
     - ff_hot 0
     - ff_hot 1
     - ss_cold 0
     - ss_cold 1
   * - Code
     -
     - 29
     - 28
     - 45
     - 44
     - 38
     - 36
   * - Codes within 0.1% of that cutoff
     -
     - 29
     - 28
     - 45
     - 44
     - 0 to 63
     - 0 to 63
   * - Model cutoff (kHz)
     -
     - 1008.3
     - 247.5
     - 995.4
     - 246.3
     - 377.1
     - 93.2
   * - Extracted cutoff (kHz)
     -
     - 1017.5
     - 248.4
     - 1005.2
     - 247.7
     - 380.0
     - 93.6
   * - Cutoff match (%)
     - 3 max
     - 0.91
     - 0.37
     - 0.97
     - 0.57
     - 0.76
     - 0.37
   * - Bench failures
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0

8 Layout
========

The filter core (gm_cells, CMFB cells, banks, bridges and their switches)
is drawn as one cell, volgmlp_core, by layout/volgmlp_core.tcl. It
measures 1251.6 um by 602.8 um (754,464 um2) and holds 168,334 um2 of MIM
with its dummy plates (``make layout``). That is 96.3% of 174,800 um2,
the kit's recommended MIM total for a whole chip (rule MIM.gR). The kit's
deck checks that rule per cell, so no check sees the sum on a chip. A chip
that places this macro keeps 6,466 um2 of MIM for everything else on the
die, or waives MIM.gR. The core has no DRC error and matches its
schematic in LVS (signoff/volgmlp_core.toml). The project's own
script finds no violation of LU.b and the wide-metal spacing rules on it
(``make kit-rules``). The buffers, the DAC, the bias and the range driver
are not drawn.

.. image:: volgmlp_core.png

9 Limitations
=============

At ss, 3.0 V and -40 C the VG lines reach their rails at every code, so
the cutoff stays 62% low and the THD rows and the second zero in range 0
are missed. The core still starts up there (section 4.5). Four sg13_hv
thresholds and the overdrive that linearity needs do not fit a 3.0 V
supply at the slow process (volgmlp architecture, section 5). The lowest
supply per process and temperature is given in section 3.

At ff_hot the zeros rise above their centred windows, by 0.4% for the
first zero in range 0 and by 0.7% and 0.1% for the second. Range 1 at
ff_hot sags 0.40 dB below the prototype near fc, against 0.3 dB. The
range ratio is 1.81% at ff_hot and -0.57% at ss_cold, against 0.5%, so
one code for both ranges holds at tt and in the mismatch samples only.
In the ten mismatch samples at tt, 7 of 20 first zeros and 8 of 20 second
zeros fall outside their windows. These rows stand in signoff/pending
with their attempt records.

The noise figures come from .noise, since ngspice has no periodic noise
analysis and its devices are silent in transient.

The well junctions of the isolated p-wells are not in the extracted
netlist that signoff simulates. A run of the core bench with one isolbox
per drawn well (``make core-wells`` at commit f80bb6b) lowers the core's
attenuation by 1.71 dB at ff_hot in range 0, to 53.41 dB, and moves it by
0.28 dB at most elsewhere. The whole circuit with the junctions keeps
52.2 dB at least (section 4.6).

The supply ripple figures of section 4.7 are not judged, because the
specification sets no limit for them. The output common mode carries a
ripple tone on VDD only 5.9 to 15.2 dB down without mismatch, since it
follows AGND at VDD/2.
