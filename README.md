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

The figures below come from `signoff run signoff/volgmlp.toml`, one
whole run on the schematic with estimated wire loads; the bench of each row
is named in its first column and the corner in the column heading (range 0
is 1 MHz, range 1 is 250 kHz). The slow corner misses the cutoff and THD
rows because the VG lines reach their rails (signoff/pending).

| Row (bench) | Limit | tt 0 | tt 1 | ff_hot 0 | ff_hot 1 | ss_cold 0 | ss_cold 1 |
|---|---|---|---|---|---|---|---|
| Cutoff error after trim, % (trim) | -4 to 4 | 1.49 | 1.58 | 1.64 | -1.66 | -63.7 | -63.9 |
| Passband ripple to 0.9 fc, dB (trim) | 1.5 max | 1.29 | 1.21 | 1.16 | 1.23 | 1.24 | 1.14 |
| Attenuation 1.55 fc to 10 fc, dB (trim) | 40 min | 51.9 | 51.7 | 52.0 | 49.0 | 49.5 | 52.9 |
| THD at 0.4 Vpp out, fc/5, dBc (thd) | -40 max | -49.1 | -49.5 | -51.3 | -52.2 | -34.3 | -34.6 |
| Ripple rejection, 2 fc against fc/5, dB (reject) | 40 min | 55.9 | 55.2 | 55.4 | 55.7 | 55.7 | 55.0 |
| Start-up settling, us (startup) | 200 max | 12.0 | 18.5 | 18.6 | 23.2 | 26.8 | 34.4 |
| Trim code found (trim) | | 29 | 29 | 45 | 44 | 63 | 63 |

Rows judged at one corner or without a range are given next.

| Row (bench) | Limit | Figure | Where |
|---|---|---|---|
| Output noise, 1 kHz to 2 fc, uVrms (noise, .noise) | 300 max | 130 and 70.5 | tt, range 0 and 1 |
| Output offset sigma, mV (offset, 30 fixed-seed samples) | 8 max | 4.36 | tt |
| Supply current, mA (idd) | 2.0 max | 0.585 | tt, both ranges |
| Phase margin, VGP buffer, deg (stab) | 45 min | 70.6 | ff_hot, least of three corners |
| Phase margin, VGN buffer, deg (stab) | 45 min | 66.6 | ff_hot, least of three corners |
| Phase margin, AGND follower, deg (stab) | 45 min | 67.7 | ff_hot, least of three corners |
| Phase margin, output buffer, deg (stab) | 45 min | 70.7 | ff_hot, least of three corners |
| Phase margin, common-mode loops, deg (stab) | 45 min | 56.9 | ss_cold, least of five loops and three corners |
| Cutoff error with the code held from 3.0 to 3.6 V, % (supply) | -4 to 4 | 1.64 and -3.29 | ff_hot, range 0 and 1 |
| THD at -40 C, dBc (thd in signoff/volgmlp_cold.toml) | -40 max | -44.4 and -42.4 | tt and ff at -40 C, range 0 |

The behavioural model and the drawn core are not built yet, so no figure is
marked model or extracted.

## 3 Use

The project needs the kit ihp-sg13g2 under `PDK_ROOT`, ngspice, xschem,
Tcl 8.6, Python 3 with its venv module, and the sign-off command
`signoff`. `signoff` is the project's sign-off: the last line of
`signoff run` is its verdict, and only `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that failed is listed in
signoff/pending.

The main job, the typical-corner trim and rejection runs of the whole
circuit:

    make main

The tests, the test command that CI runs (unit tests of the scripts, then
`signoff run` on each configuration in signoff/, whole):

    make check

The first `make check` or `make test` builds the tests' own Python
environment in build/venv, with pinned numpy, scipy and pytest from PyPI,
so it needs a network connection once. It keeps pip's cache under build/
and works with an empty HOME. `make check PYTHON=/path/to/python` uses
another interpreter that already has these packages, and `BASE_PYTHON`
names the interpreter that builds the environment (default `python3`).

`make layout` draws the filter core with Magic
(layout/volgmlp_core.tcl), prints its area and MIM area, and writes the
GDS and the core's LVS netlist under build/. `make core-wiring` prints the
wiring capacitance of the extracted core by state, and `make core-wells`
runs the core bench on the extraction with its well junctions added.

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
| scripts/ | netlisting, ladder sizing, the trim routine, loop margins, the supply sweep and the core's wiring and wells (Tcl) |
| benches/ | ngspice decks and command benches, block bench configurations |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| tests/ | pytest and tcltest suites, test inputs and planted faults |
| doc/ | design review, design failures, block bench results, the operating region and the slow-corner attempts (doc/attempts) |
