================================================
Range 1 passband, attempt 1: bank switch width
================================================

1 Change
========

The passband deviation row allows 0.3 dB between the trimmed passband and
ellip(5, 1, 55) scaled to the measured cutoff. At commit bc1fd94 range 1
sagged 0.33 dB at 0.95 fc at tt, against 0.07 dB in range 0 (``signoff sim
signoff/volgmlp.toml trim --corner tt --at range=R --at cm_offset=0``).
Range 1 alone has a switch in series with each bank's switched plates. An
operating point of the kit's sg13_hv_nmos at L = 0.45 um with its gate at
VDD reads 1400 ohm um at tt, 1680 ohm um at ff_hot and 1220 ohm um at
ss_cold. At 1.2 um per pF every bank's switched plates therefore had a
time constant of 1.2 ns at tt and 1.4 ns at ff_hot, a loss at each node
of the 250 kHz range. The bank switches were made four times wider, 4.8 um
per pF.

2 Run
=====

The trim bench at range 1 on the extracted core (``--samples 0``) reads
the following largest deviations in dB.

.. list-table::
   :header-rows: 1

   * - Switch
     - Commit
     - tt
     - ff_hot
     - ss_cold
   * - 1.2 um per pF
     - bc1fd94
     - 0.33
     - not run
     - not run
   * - 4.8 um per pF
     - 82fd748
     - 0.24
     - 0.40
     - 0.02

3 Result
========

The row is met at tt and still missed at ff_hot. The change is kept. The
wider drains add 17 to 32 fF per node to the floating bottom net of the
1 MHz range, which the sizing takes off the fixed plates (volgmlp design
failures, section 17).
