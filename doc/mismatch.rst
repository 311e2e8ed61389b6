Mismatch records
================

The sign-off judges the mismatch rows on 8 fixed-seed samples at tt (4 for THD, 16 for the VDS
error). ``make mismatch`` runs the trim, ac, vds and thd testbenches at tt on 30 of the sign-off's
draws (samples 1 to 30, of which 1 to 8 are the sign-off's) and on 30 draws of another seed (7919,
samples 79190001 to 79190030), outside CI, because a trim or thd run takes two to three minutes a
sample. Each sample is trimmed on its own by the production trim at 27 C and 3.3 V, then judged at
3.0 and 3.6 V and at -40, 27 and 125 C. ``scripts/mismatch_summary.py`` reads the trim runs and prints
the statistics below.

Run: ``make mismatch JOBS=7`` at f7b6c69 (the follower cascode M11 in every cell, the production trim
at 0.5 MHz with the design shape of d63b613, target 2.008 MHz), extracted core (gm_cell and cmff as
Magic extracted them, fingers joined, every other block schematic). The make target ended without
an error. The draws carry the same sample numbers as the run at 13d2b11 before M11, but the added
devices shift the kit's random sequence, so they are other parts.

Trimmed cutoff
--------------

Each part's lowest and highest cutoff over supply and temperature, at its trimmed code:

.. list-table::
   :header-rows: 1

   * - figure
     - sign-off draws
     - seed 7919
     - all 60
   * - lowest trimmed cutoff
     - 1.9378 MHz (sample 26)
     - 1.9380 MHz (79190001)
     - 1.9378 MHz
   * - highest trimmed cutoff
     - 2.0584 MHz (sample 12)
     - 2.0673 MHz (79190026)
     - 2.0673 MHz
   * - each part's lowest: mean, sigma
     - 1.9624, 0.0134 MHz
     - 1.9580, 0.0108 MHz
     -
   * - mean - 3 sigma, margin to 1.92 MHz
     - 1.9222 MHz, +0.12 %
     - 1.9256 MHz, +0.29 %
     - 1.9234 MHz, +0.18 %
   * - each part's highest: mean, sigma
     - 2.0378, 0.0115 MHz
     - 2.0356, 0.0145 MHz
     -
   * - mean + 3 sigma, margin to 2.08 MHz
     - 2.0722 MHz, +0.37 %
     - 2.0791 MHz, +0.04 %
     - 2.0757 MHz, +0.21 %
   * - parts with a code error
     - 0 of 30
     - 0 of 30
     - 0 of 60
   * - trimmed codes
     - 14 to 17
     - 15 to 17
     -

No part leaves 1.92 to 2.08 MHz. The closest come within 0.93 % (low side) and 0.61 % (high side).
Every part takes the code whose .ac cutoff at 27 C and 3.3 V lies nearest the target.

The aim is 0.2 % of margin on each side at 3 sigma. Over the 60 draws it is met on the high side
(+0.21 %) and missed on the low side by 0.02 % (+0.18 %), and each set alone misses one side
(+0.12 % low on the sign-off draws, +0.04 % high on seed 7919). The run at 13d2b11 gave +0.23 % and
+0.09 %. The statistic is a pessimistic one here: most of a part's spread is where the target falls
within its code step, which is uniform over +-1.07 % (sigma 0.62 %) and bounded, so mean +- 3 sigma
counts 1.86 % for what can be at most 1.07 %. The aim stays in the pending list.

Drift between parts
-------------------

Each part's cutoff from 27 C to -40 C and to 125 C at the same supply, at its trimmed code:

.. list-table::
   :header-rows: 1

   * - drift
     - sign-off draws, mean (sigma)
     - seed 7919, mean (sigma)
   * - 3.0 V, to -40 C
     - +1.406 % (0.328 %)
     - +1.482 % (0.347 %)
   * - 3.0 V, to 125 C
     - -2.188 % (0.300 %)
     - -2.235 % (0.300 %)
   * - 3.6 V, to -40 C
     - +1.417 % (0.337 %)
     - +1.492 % (0.356 %)
   * - 3.6 V, to 125 C
     - -2.189 % (0.304 %)
     - -2.234 % (0.304 %)

The mean drift is the same as at 13d2b11 (+1.40 to +1.51 % and -2.18 to -2.25 %), but its sigma
between parts is 0.30 to 0.36 % against 0.23 to 0.26 % there. Both sets of 30 show the rise, so it is
unlikely to be the draws alone. We have not found its cause. M11 moves neither side's drain apart
from the other, and the model population, whose block statistics were drawn with M11, drifts by
+1.51 % (sigma 0.29 %) and -2.24 % (sigma 0.25 %) at 3.3 V (the population testbench in the CI run at
f7b6c69).

Other figures
-------------

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - sign-off draws
     - seed 7919
   * - passband gain after trim
     - +-0.5 dB
     - -0.129 to +0.076 dB
     - -0.116 to +0.066 dB
   * - output noise
     - 200 uVrms
     - 140.1 to 143.0 uVrms
     - 139.8 to 144.0 uVrms
   * - THD at 0.8 Vpp, 200 kHz
     - -46 dB
     - -65.3 to -62.6 dB
     - -64.9 to -62.5 dB
   * - cm_shift_error
     - +-20 mV
     - -18.3 to +15.8 mV
     - -15.8 to +16.5 mV
   * - m4_share
     - 25 to 75 %
     - 52.6 to 61.6 %
     - 52.6 to 60.9 %
   * - untrimmed mid-code cutoff
     - none
     - 1.961 to 2.079 MHz, sigma/mean 1.43 %
     - 1.952 to 2.052 MHz, sigma/mean 1.21 %
   * - untrimmed output offset
     - none
     - -11.7 to 6.2 mV, 11.9 mV at 3 sigma
     - -7.5 to 8.9 mV, 11.6 mV at 3 sigma
   * - M1's VDS against Vprog (vds_tracking_mismatch, codes 0, 16, 31)
     - +-1 %
     - -0.785 to +0.695 %, mean -0.078 %, sigma 0.273 %
     - -0.796 to +0.804 %, mean -0.006 %, sigma 0.238 %

Every VDS value of the 60 draws lies inside +-1 %. At 13d2b11, before the follower cascode M11, the
same sets reached -1.166 % and -1.125 % with a systematic part of about -0.5 % (review finding H3,
and the failures document). On the first 16 draws of each set the error spans -0.785 to +0.429 %
(sign-off) and -0.796 to +0.589 % (seed 7919), and its mean over those 32 draws is -0.093 %
(``signoff sim signoff/wheeltrim.toml vds --corner tt --samples 16 [--seed 7919]`` at c094337, the
same cells). cm_shift_error reaches -18.3 mV on sample 14, the closest of any figure to its limit.
