# volgmlp

volgmlp is a hard macro for the IHP SG13G2 process. It is a fifth-order
elliptic gm-C lowpass filter that sits between the current- and
voltage-sense nodes of a power-management chip and its telemetry ADC, and
removes the switching ripple before sampling. One pin selects the 1 MHz or
the 250 kHz cutoff range, and a 6-bit trim code sets gm/C, so firmware can
hold the cutoff over process and temperature from a table.

The filter simulates a doubly terminated pi ladder (C1, L2||C2, C3,
L4||C4, C5) by its node voltages. Each of the five states is held on a pair
of grounded MIM banks and driven by Park-Schaumann four-transistor
transconductors; the bridge capacitors C2 and C4 set the two transmission
zeros. All devices are sg13_hv, the supply is 3.0 to 3.6 V and the
temperature range is -40 to 125 C.

## 1 Block diagram

```
 INP --+   +-------------- volgmlp_core (P and N sides) ---------------+
 INN --+-->| 2gm > V1 <> I2 <> V3 <> I4 <> V5 ------------------------+-->  out_buffer  OUTP  (500R + 5pF)
           |        +-- C2 --+  +-- C4 --+                              |    out_buffer  OUTN  (500R + 5pF)
           |  cap_bank (C or 4C) and cmfb on each of the five node pairs|
           +-----------^-------------------^-------------------^--------+
                       | VGP, VGN          | AGND              | RANGE_H, RANGE_L
 TRIM[5:0] --> dac --> vgp_buffer, vgn_buffer   agnd_buffer     range_driver <-- RANGE
 IBIAS --> bias --> NB, PB to every block
```

## 2 Results

The figures below come from one run of .ci/run on a clean clone of
commit f80bb6b, which ran `signoff run` on each configuration in
signoff/. Every whole-circuit row ran on the extracted core, marked
extracted below. The leaf cells around the core are simulated from their
schematics, which is why signoff's own tables say "on the schematic".
Each command bench prints `note: volgmlp_core is simulated from its
layout extraction, 1094 wiring capacitors` and `core_wiring_pf = 7.405`,
which shows that it simulates the extraction. Range 0 is 1 MHz and range
1 is 250 kHz.

The rows of signoff/volgmlp.toml at the three locked corners are given
first, with the bench of each row in its first column. The centred-zero
rows are judged at tt and ff_hot only, and the range ratio in range 0
only, since it compares range 1 with range 0 at range 0's code.

| Row (bench), extracted | Limit | tt 0 | tt 1 | ff_hot 0 | ff_hot 1 | ss_cold 0 | ss_cold 1 |
|---|---|---|---|---|---|---|---|
| Cutoff error after trim, % (trim) | -4 to 4 | -0.88 | -0.64 | 0.54 | -0.88 | -62.0 | -62.6 |
| Passband ripple to 0.9 fc, dB (trim) | 1.5 max | 1.04 | 1.05 | 0.99 | 1.08 | 1.05 | 1.00 |
| Attenuation 1.55 fc to 10 fc, dB (trim) | 40 min | 55.6 | 54.4 | 55.2 | 54.4 | 55.0 | 54.4 |
| First zero, fc (trim) | 1.5731 to 1.6049 | 1.5874 | 1.5843 | 1.6008 | 1.5930 | 1.5783 | 1.5744 |
| Second zero, fc (trim) | 2.3631 to 2.4109 | 2.3846 | 2.3827 | 2.4100 | 2.3965 | 2.3620 | 2.3657 |
| First zero centred, fc (trim) | 1.5842 to 1.5938 | 1.5874 | 1.5843 | 1.6008 | 1.5930 | | |
| Second zero centred, fc (trim) | 2.3798 to 2.3942 | 2.3846 | 2.3827 | 2.4100 | 2.3965 | | |
| Passband deviation from the prototype, 0.01 fc to fc, dB (trim) | 0.3 max | 0.06 | 0.23 | 0.12 | 0.40 | 0.10 | 0.02 |
| Range ratio, range 1 against range 0 at range 0's code, % (trim) | -0.5 to 0.5 | 0.23 | | 1.81 | | -0.57 | |
| THD at 0.4 Vpp out, fc/5, dBc (thd) | -40 max | -47.7 | -48.2 | -45.3 | -50.9 | -34.2 | -34.5 |
| Ripple rejection, 2 fc against fc/5, dB (reject) | 40 min | 57.9 | 56.6 | 56.5 | 56.4 | 55.6 | 54.7 |
| Start-up settling, us (startup) | 200 max | 11.2 | 11.6 | 10.8 | 11.9 | 11.2 | 13.6 |
| Trim code found (trim) | | 28 | 28 | 45 | 44 | 63 | 63 |

The slow corner misses the cutoff and THD rows, and the second zero in
range 0, because the VG lines reach their rails at every code. The
cutoff and THD rows carry the three attempt records as out of reach in
the lock. At ff_hot the zeros sit above their centred windows in range 0,
and the second zero in range 1. The passband deviation misses at ff_hot
in range 1, and the range ratio at ff_hot and ss_cold. All of these
stand in signoff/pending with their attempt records. The density of the
final sweep moves no figure by more than 0.0043 dB or 0.066% when it
doubles, against 0.1 dB and 0.1%.

Rows judged at one corner, without a range or in another configuration
are given next. All are extracted.

| Row (bench) | Limit | Figure | Where |
|---|---|---|---|
| Output noise, 1 kHz to 2 fc, uVrms (noise, .noise) | 300 max | 158 and 89.2 | tt, range 0 and 1 |
| Output offset sigma, mV (offset, 30 fixed-seed samples) | 8 max | 6.43 | tt |
| Supply current, mA (idd) | 2.0 max | 0.629 | tt, both ranges |
| Phase margin, VGP buffer, deg (stab) | 45 min | 70.0 | ff_hot, least of three corners |
| Phase margin, VGN buffer, deg (stab) | 45 min | 66.7 | ff_hot, least of three corners |
| Phase margin, AGND follower, deg (stab) | 45 min | 67.7 | ff_hot, least of three corners |
| Phase margin, output buffer, deg (stab) | 45 min | 70.7 | ff_hot, least of three corners |
| Phase margin, common-mode loops, deg (stab) | 45 min | 84.4 | ss_cold, least of five loops and three corners |
| DC gain margin, common-mode loops with T(0) < 0, dB (stab) | 6 min | 17.7 | ff_hot, least of three loops and three corners |
| Cutoff error with the code held from 3.0 to 3.6 V, % (supply) | -4 to 4 | -1.19 and -2.61 | ff_hot, range 0 and 1 |
| Cutoff error in ten mismatch samples, % (trim) | -4 to 4 | -1.08 to 1.16 | tt, both ranges |
| Ripple in ten mismatch samples, dB (trim) | 1.5 max | 1.21 at most | tt, both ranges |
| Attenuation in ten mismatch samples, dB (trim) | 40 min | 54.0 at least | tt, both ranges |
| First zero in ten mismatch samples, fc (trim) | 1.5731 to 1.6049 | 1.5551 to 1.6102, 7 of 20 outside | tt, both ranges, missed |
| Second zero in ten mismatch samples, fc (trim) | 2.3631 to 2.4109 | 2.3420 to 2.4364, 8 of 20 outside | tt, both ranges, missed |
| Range ratio in ten mismatch samples, % (trim) | -0.5 to 0.5 | -0.11 to 0.48 | tt, range 0's code |
| Cutoff error, input common mode 20 mV off AGND, % (trim) | -4 to 4 | -0.88 to -0.64 | tt, both ranges |
| Rejection, input common mode 20 mV off AGND, dB (reject) | 40 min | 56.6 at least | tt, both ranges |
| THD at -40 C, dBc (thd, signoff/volgmlp_cold.toml) | -40 max | -43.8 and -41.7 | tt and ff at -40 C, worst range |
| Cutoff error at 125 C, % (trim, signoff/volgmlp_hot.toml) | -4 to 4 | 0.02 to 0.61 | tt at 3.3 V and ss at 3.6 V, both ranges |
| Attenuation at 125 C, dB (trim, signoff/volgmlp_hot.toml) | 40 min | 54.4 at least | tt at 3.3 V and ss at 3.6 V, both ranges |
| Cutoff error at tt, 3.0 V, -40 C, % (trim, signoff/volgmlp_low.toml) | -4 to 4 | -22.3 and -22.3 | range 0 and 1, missed |
| THD at tt, 3.0 V, -40 C, dBc (thd, signoff/volgmlp_low.toml) | -40 max | -37.5 and -37.9 | range 0 and 1, missed |
| Cutoff error with the well junctions, % (trim, signoff/volgmlp_wells.toml) | -4 to 4 | -1.37 to 0.05 | tt and ff_hot, both ranges |
| Attenuation with the well junctions, dB (trim, signoff/volgmlp_wells.toml) | 40 min | 52.2 at least | tt and ff_hot, both ranges |

The drawn core alone is judged by signoff/volgmlp_core.toml. It has no
DRC error and matches its schematic in LVS, and the core bench reads an
attenuation of 54.4 dB at least (54.96 and 54.43 dB at tt) at the three
locked corners in both ranges, against 40 dB. `make layout` gives the
core as 1251.6 um by 602.8 um (754,464 um2), with 168,334 um2 of MIM
including its dummy plates. That is 96.3% of 174,800 um2, the kit's
recommended MIM total for a whole chip (rule MIM.gR), which the kit's deck
checks per cell only. A chip that places this macro keeps 6,466 um2 of MIM
for everything else on the die, or waives MIM.gR. The picture is
doc/volgmlp_core.png, drawn by
layout/volgmlp_core_png.rb.

The rows of the behavioural model come from the same run, whose model
bench runs at the three locked corners. Each compares the model's
cutoff with the extracted circuit's at the code that the model picks for
the nominal cutoff. At ss_cold every code gives the same cutoff within
0.1%, so the code shown there is one of the whole span 0 to 63.

| Row (bench), model against extracted | Limit | tt 0 | tt 1 | ff_hot 0 | ff_hot 1 | ss_cold 0 | ss_cold 1 |
|---|---|---|---|---|---|---|---|
| Cutoff match, % (model) | 3 max | 0.91 | 0.37 | 0.97 | 0.57 | 0.76 | 0.37 |
| Bench failures (model) | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| Code the model picks (model) | | 29 | 28 | 45 | 44 | 38 | 36 |

### 2.1 CI budget

The same run took 18 min 56 s on 8 cores and 95.1 CPU-minutes, user and
system time of every process that it ran, against 25 minutes and 120
CPU-minutes. The following table gives the CPU time and run time of each
`signoff run`, as .ci/run printed them. The rest of the CPU time went to
the tests, the layout, the kit-rule script and the extraction.

A later run of .ci/run on a clean clone of commit 06a0685, which differs
from f80bb6b in documents, the text of signoff/pending, the supply ripple
cases and the passband plot script, gave the same 281 figures in 17 min
11 s and 80.2 CPU-minutes. The CPU time of a whole run thus moved by 15%
between two runs of nearly the same tree on the same machine. A run on a
clean clone of commit cf92657, which changes only documents and the
supply of one corner of benches/trim_table.toml, took 18 min 38 s and 92.7
CPU-minutes.

| Configuration | CPU time, s | Run time, s |
|---|---|---|
| signoff/volgmlp.toml | 4592 | 669 |
| signoff/volgmlp_cold.toml | 214 | 67 |
| signoff/volgmlp_core.toml | 190 | 57 |
| signoff/volgmlp_hot.toml | 156 | 54 |
| signoff/volgmlp_low.toml | 239 | 79 |
| signoff/volgmlp_wells.toml | 140 | 41 |

The datasheet, volgmlp datasheet (doc/datasheet.rst), holds every row
with its mark and run, the curves of the response, the rejection and the
trim, and the trim code against temperature. The lowest supply per
process and temperature is given in volgmlp operating region, and the
block figures in volgmlp block bench results.

## 3 Use

### 3.1 Tools

The project needs the tools below on PATH, the kit ihp-sg13g2 under
`PDK_ROOT`, and a Python with the klayout module in `PYTHON_EXE`. The
versions are those that `make tools` printed for the runs of section 2.

| Tool | Version used | For |
|---|---|---|
| ngspice | 45, with KLU | every simulation |
| xschem | 3.4.7 | netlists of the leaf schematics |
| Magic | 8.3.629 | the drawn core and its extraction |
| Netgen | 1.5.321 | LVS inside `signoff` |
| Verilator | 5.046 | the model's bench |
| KLayout Python module | 0.30.12 | kit rules and the kit's LVS stand-in |
| Tcl with tcllib | 8.6.16, json 1.3.6 | benches, scripts and tests |
| signoff | 1.6c | the project's sign-off |
| ihp-sg13g2 | kit changelog "[Unreleased] - 2024-10-14" | models, cells, rules |
| Python 3 with venv | 3.11 | the tests' environment (numpy, scipy, pytest, matplotlib) |

`make tools` prints each version and stops with a message naming each
tool that is missing. `make main` and `make check` run it first. The
Makefile sets PDK to ihp-sg13g2 for every tool it calls, because the
kit's xschem and KLayout set-up scripts choose their kit by PDK and the
machine may name another kit there.

`signoff` is the project's sign-off: the last line of `signoff run` is
its verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means
that everything that failed is listed in signoff/pending.

### 3.2 Commands

The main job, the typical-corner trim and rejection runs of the whole
circuit:

    make main

It builds the netlists, the model bench and the drawn core, then runs the
trim and rejection benches at tt in both ranges, without mismatch samples
or input common-mode offsets. Each build step prints its command, each of
the four runs prints a line with its figures as it ends (for example
`trim tt range=0: core_wiring_pf=7.405, code=28, fc_err_pct=-0.878, ...`
and `reject tt range=0: core_wiring_pf=7.405, code=28, rejection_db=57.853`),
and the job ends with one line per row (cutoff, ripple, attenuation and
rejection) and a line saying that it is not a sign-off. On a clean clone of commit d635df7 with an
empty HOME it took 2 min 24 s on 8 cores (4 min 43 s of user time) and
5 min 11 s on one core (`taskset -c 0 make main`).

The tests, the test command that CI runs (unit tests of the scripts, then
`signoff run` on each configuration in signoff/, whole):

    make check

The first `make check` or `make test` builds the tests' own Python
environment in build/venv, with pinned numpy, scipy, pytest and matplotlib from PyPI,
so it needs a network connection once. It keeps pip's cache under build/
and works with an empty HOME. `make check PYTHON=/path/to/python` uses
another interpreter that already has these packages, and `BASE_PYTHON`
names the interpreter that builds the environment (default `python3`).

`make layout` draws the filter core with Magic
(layout/volgmlp_core.tcl), prints its area and MIM area, and writes the
GDS and the core's LVS netlist under build/. `make core-wiring` prints the
wiring capacitance of the extracted core by state, and `make core-wells`
runs the core bench on the extraction with its well junctions added.

`make kit-rules` measures the kit rules LU.b and the wide-metal spacing
rules on the drawn core with scripts/kit_rules.py, and `make check` runs
it. `make model` runs the model bench at the three locked corners,
`make trim-table` at ss, tt and ff from -40 to 125 C, and `make plots`
draws the datasheet's curves from the runs of `make model`.

`make supply-ripple` runs the supply ripple bench (benches/supply_ripple.toml)
at tt, ss_cold and ff_hot in both ranges, once without mismatch and once
over ten fixed-seed samples, at the code that the trim bench finds at each
corner. `make passband` draws doc/passband.png from the trim runs of a
finished `signoff run signoff/volgmlp.toml`. `make startup-latch` applies
a planted wrong CMFB pair to a copy of the project and shows that the
start-up bench reads the latched core as not settled.

`make blocks` runs the block benches at the three locked corners and
`make crossings` at six corners where process, supply and passives cross,
outside sign-off. `make overload` runs the whole circuit at tt with the
input common mode 0.3 V below and above AGND, a common-mode ripple and a
front-end load on AGND, and `make steps` the settling after RANGE flips,
TRIM steps and an input step of twice full scale at tt. Their figures are
recorded in volgmlp block bench results. `make supply_sweep` finds the
lowest supply at which the trimmed cutoff and the THD are met, for ss, tt
and ff at -40, 27 and 125 C, and its table is recorded in volgmlp
operating region.

## 4 Contents

| Path | Contents |
|---|---|
| cells/ | leaf schematics and symbols (xschem); cells/dac.sch is written by cells/dac.tcl |
| netlist/ | filter core and top level (hand-written SPICE); ladder.param is written by scripts/ladder.tcl |
| design/ladder.dat | ladder prototype, scaling, and parasitic estimates per node |
| layout/ | Magic script of the drawn core and the KLayout script of its picture |
| scripts/ | netlisting, ladder sizing, the trim routine, loop margins, the supply sweep, the core's wiring and wells and the model's parameters (Tcl), the kit-rule script and the datasheet plots (Python) |
| benches/ | ngspice decks and command benches, block bench configurations |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| tests/ | pytest and tcltest suites, test inputs and planted faults |
| model/ | real-number SystemVerilog model and its Verilator bench |
| doc/ | datasheet and its plots, design review, design failures, block bench results, the operating region and the slow-corner attempts (doc/attempts) |
