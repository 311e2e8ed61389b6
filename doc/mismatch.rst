Mismatch records
================

The sign-off judges the mismatch rows on 8 fixed-seed samples at tt (4 for THD, 16 for the VDS
error). ``make mismatch`` runs the trim, ac, vds and thd testbenches at tt on 30 of the sign-off's
draws (samples 1 to 30, of which 1 to 8 are the sign-off's) and on 30 draws of another seed (7919,
samples 79190001 to 79190030), outside CI, because a trim or thd run takes two to three minutes a
sample. Each sample is trimmed on its own by the production trim at 27 C and 3.3 V, then judged at
3.0 and 3.6 V and at -40, 27 and 125 C. ``scripts/mismatch_summary.py`` reads the trim runs and prints
the statistics below.

Run: ``make mismatch JOBS=7`` at 13d2b11 (production trim at 0.5 MHz, target 2.008 MHz), extracted
core (gm_cell and cmff as Magic extracted them, fingers joined, every other block schematic). The
make target ended in an error, because the vds testbench missed its row on both sets (below, and its
repair).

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
     - 1.9397 MHz (sample 26)
     - 1.9401 MHz (79190020)
     - 1.9397 MHz
   * - highest trimmed cutoff
     - 2.0581 MHz (sample 29)
     - 2.0617 MHz (79190007)
     - 2.0617 MHz
   * - each part's lowest: mean, sigma
     - 1.9597, 0.0123 MHz
     - 1.9605, 0.0117 MHz
     -
   * - mean - 3 sigma, margin to 1.92 MHz
     - 1.9229 MHz, +0.15 %
     - 1.9256 MHz, +0.29 %
     - 1.9245 MHz, +0.23 %
   * - each part's highest: mean, sigma
     - 2.0343, 0.0129 MHz
     - 2.0388, 0.0146 MHz
     -
   * - mean + 3 sigma, margin to 2.08 MHz
     - 2.0730 MHz, +0.33 %
     - 2.0825 MHz, -0.12 %
     - 2.0780 MHz, +0.09 %
   * - parts with a code error
     - 0 of 30
     - 1 of 30
     - 1 of 60
   * - trimmed codes
     - 15 to 17
     - 15 to 17
     -

No part leaves 1.92 to 2.08 MHz. The closest come within 1.03 % (low side) and 0.88 % (high side).

The aim is 0.2 % of margin on each side at 3 sigma. It is met on the low side over the 60 draws and
missed on the high side by 0.11 %. The statistic is a pessimistic one here: most of a part's spread
is where the target falls within its code step, which is uniform over +-1.07 % (sigma 0.62 %) and
bounded, so mean +- 3 sigma counts 1.86 % for what can be at most 1.07 %. With the code error,
the drift spread and the step at their sigmas, the 8.0 % window holds the mean drift (+1.45 % and
-2.21 %) and 3 sigma each side with about 0.1 % to spare per side. Moving the target does not change
that: with each part on its best code, targets from 2.005 to 2.011 MHz give a high-side margin of
+0.15 to -0.02 % and a low-side one of +0.28 to +0.27 % (worked from the same runs' cutoffs at the
codes next to the trimmed one). The aim stays in the pending list.

The code error is sample 79190011. Its codes 16 and 17 sit 0.99 % below and 1.12 % above the target
at 27 C and 3.3 V, so the target lies 0.06 % from their boundary. The procedure predicted code 17 at
2.0290 MHz against its .ac 2.0306 MHz (0.08 % low) and took it. Code 17 is 0.13 % farther from the
target than code 16.

Drift between parts
-------------------

Each part's cutoff from 27 C to -40 C and to 125 C at the same supply, at its trimmed code:

.. list-table::
   :header-rows: 1

   * - drift
     - sign-off draws, mean (sigma)
     - seed 7919, mean (sigma)
   * - 3.0 V, to -40 C
     - +1.395 % (0.250 %)
     - +1.501 % (0.253 %)
   * - 3.0 V, to 125 C
     - -2.175 % (0.231 %)
     - -2.247 % (0.227 %)
   * - 3.6 V, to -40 C
     - +1.406 % (0.256 %)
     - +1.511 % (0.260 %)
   * - 3.6 V, to 125 C
     - -2.175 % (0.234 %)
     - -2.246 % (0.230 %)

The model population (Model population, section Drift) drifts by +1.51 % (sigma 0.27 %) and -2.31 %
(sigma 0.25 %) at 3.3 V.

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
     - -0.149 to +0.099 dB
     - -0.114 to +0.087 dB
   * - output noise
     - 200 uVrms
     - 139.9 to 142.9 uVrms
     - 140.1 to 142.9 uVrms
   * - THD at 0.8 Vpp, 200 kHz
     - -46 dB
     - -64.9 to -62.0 dB
     - -65.6 to -62.6 dB
   * - cm_shift_error
     - +-20 mV
     - -15.1 to +15.6 mV
     - -16.8 to +16.5 mV
   * - m4_share
     - 25 to 75 %
     - 52.4 to 61.2 %
     - 52.1 to 60.9 %
   * - untrimmed mid-code cutoff
     - none
     - 1.962 to 2.064 MHz, sigma/mean 1.30 %
     - 1.960 to 2.042 MHz, sigma/mean 0.99 %
   * - untrimmed output offset
     - none
     - -7.4 to 7.5 mV, 10.7 mV at 3 sigma
     - -8.0 to 7.3 mV, 11.8 mV at 3 sigma
   * - M1's VDS against Vprog (vds_tracking_mismatch, codes 0, 16, 31)
     - +-1 %
     - -1.166 to +0.066 %, 2 values outside
     - -1.125 to +0.293 %, 3 values outside

These VDS figures are from the run above, before the follower cascode M11. The error then had a
systematic part of about -0.5 % (review finding H3, and the failures document). With M11 the vds
testbench alone was run again on the same two sets of draws (``signoff sim signoff/wheeltrim.toml vds
--corner tt --samples 30 [--seed 7919] -j 2`` at c094337, extracted core):

=======================  ======================  ======================
draws                    range                   mean, sigma
=======================  ======================  ======================
sign-off, samples 1-30   -0.785 to +0.695 %      -0.078 %, 0.273 %
seed 7919, 30 samples    -0.796 to +0.804 %      -0.006 %, 0.238 %
sign-off, samples 1-16   -0.785 to +0.429 %      -0.154 %, 0.223 %
seed 7919, samples 1-16  -0.796 to +0.589 %      -0.033 %, 0.228 %
=======================  ======================  ======================

Every value of the 60 draws lies inside +-1 %, and the mean over the 16 and 16 draws is -0.093 %. The
trim, ac and thd figures above were not run again after M11.
