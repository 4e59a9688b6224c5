=============================================
Range ratio, attempt 2: sizing around corners
=============================================

1 Change
========

Attempt 1 leaves range 1 fast at ff_hot and slow at ss_cold. This attempt
asked whether another range1_scale, which sets range 1's totals against
4C, could place the ratio inside 0.5% at both extreme corners at once.

2 Run
=====

The ladder model of tests/test_ladder.py was run on netlist/ladder.param
of commit 8ebc00c with every fixed and switched plate scaled by 0.9 and by
1.1 and every parasitic and range capacitance held, as the bcs and wcs
capacitor corners do. The cutoff is the -1 dB point of the model's
response. Against the unscaled plates the ratio moves by +1.38% at 0.9
and by -1.04% at 1.1. The trim bench on the extracted core (attempt 1)
reads +1.53% at ff_hot and -0.75% at ss_cold against tt.

3 Result
========

The two extremes lie 2.42% apart in the model and 2.28% apart on the
extracted core, and the row allows 1.0% from end to end, so no single
range1_scale meets both. A scale that centres the extremes would put tt
near -0.4%, and the mismatch samples at tt, which spread by about 0.3% to
either side, would leave the row there. Nothing of this attempt is kept.
