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

The table gives every figure of the first cut that has been simulated. All
figures are from the schematic with estimated wire loads (no layout yet).
RESULTS_TABLE

## 3 Use

The project needs the kit ihp-sg13g2 under `PDK_ROOT`, ngspice, xschem,
Tcl 8.6, Python 3 with numpy, scipy and pytest, and the sign-off command
`signoff`. `signoff` is the project's sign-off: the last line of
`signoff run` is its verdict, and only `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that failed is listed in
signoff/pending.

The main job, the typical-corner trim and rejection runs of the whole
circuit:

    make main

The tests, the test command that CI runs (unit tests of the scripts, then
`signoff run signoff/volgmlp.toml`, whole):

    make check

`make blocks` runs the block benches at the three corners, outside
sign-off, and leaves their figures in build/blocks/.

## 4 Contents

| Path | Contents |
|---|---|
| cells/ | leaf schematics and symbols (xschem); cells/dac.sch is written by cells/dac.tcl |
| netlist/ | filter core and top level (hand-written SPICE); ladder.param is written by scripts/ladder.tcl |
| design/ladder.dat | ladder prototype, scaling and parasitic estimates |
| scripts/ | netlisting, ladder sizing and the trim routine (Tcl) |
| benches/ | ngspice decks and command benches |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| tests/ | pytest and tcltest suites, test inputs and planted faults |
| doc/ | design review, design failures and attempt records |
