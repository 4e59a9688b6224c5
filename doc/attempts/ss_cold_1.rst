==========================================
Slow corner, attempt 1: VG line swing
==========================================

1 Change
========

The cutoff and THD rows miss at ss_cold (ss, 3.0 V, -40 C, wcs passives)
because the composites cannot reach g0 within the supply. The first place
to look for headroom is the VG buffers' output stages, which the plan
allows 50 mV of dropout. Output stages that swing within 10 mV of the
rails were to be drawn if the lines stopped short of them.

2 Run
=====

The vg_check bench (benches/blocks.toml, ``signoff sim benches/blocks.toml
vg_check --corner ss_cold``, and the same deck at tt, 3.0 V, -40 C from a
scratch configuration of that one corner) closes both VG buffers on the DAC
and reads the lines at codes 0, 18, 32 and 63. The circuit was the one with
the CMFB of eight elements and g0 = 22 uS.

The lines read as follows.

.. list-table::
   :header-rows: 1

   * - Corner
     - VGP, code 0 and 63 (V)
     - VGN, code 0 and 63 (V)
     - gm of a gm_cell at code 63 (uS)
   * - ss, 3.0 V, -40 C
     - 3.000, 3.000
     - 0.000, 0.000
     - 8.90
   * - tt, 3.0 V, -40 C
     - 2.990, 3.000
     - 0.0076, 0.000
     - 16.93

3 Result
========

Both lines already sit on their rails at every code at ss_cold, and from
code 1 up at tt, 3.0 V, -40 C. The buffers' output stages leave no dropout
to remove, so no output stage was changed. The gm at the rails is 8.9 uS
at ss_cold against about 24 uS needed (22 uS scaled by the wcs
capacitors), and the trim bench at ss_cold reads -62.2% (range 0) and
-62.6% (range 1) at code 63 (``signoff sim signoff/volgmlp.toml trim
--corner ss_cold``, schematic). Nothing of this attempt is kept.
