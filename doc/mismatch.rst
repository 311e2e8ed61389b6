Mismatch records
================

The sign-off judges the mismatch rows on 8 fixed-seed samples at tt (4 for THD, 16 for the VDS
error). ``make mismatch`` runs the trim, ac, vds and thd testbenches at tt on 30 of the sign-off's
draws (samples 1 to 30, of which 1 to 8 are the sign-off's) and on 30 draws of another seed (7919,
samples 79190001 to 79190030), outside CI, because a trim or thd run takes two to three minutes a
sample. Each sample is trimmed on its own by the production trim at 27 C and 3.3 V, then judged at
3.0 and 3.6 V and at -40, 27 and 125 C. ``scripts/mismatch_summary.py`` reads the trim runs and prints
the statistics below.

Run: ``make mismatch JOBS=7`` at 1bffe33, extracted core with every leaf block drawn (Magic's
extraction, capacitance only, fingers joined), the production trim at 0.5 MHz with the design shape
of d63b613 (made before the blocks were drawn), target 2.008 MHz. It took 59 minutes. The make target
ended with an error, because the trim testbench missed trim_code_error_mismatch on both sets and the
vds testbench missed vds_tracking_mismatch on seed 7919 (below); every run finished and every sample
was read. The extraction adds devices (each row's dummies), so the kit's fixed seeds draw other
mismatch for the same sample numbers than the run at f7b6c69: the draws are other parts.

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
     - 1.9379 MHz (sample 5)
     - 1.9425 MHz (79190019)
     - 1.9379 MHz
   * - highest trimmed cutoff
     - 2.0572 MHz (sample 16)
     - 2.0621 MHz (79190009)
     - 2.0621 MHz
   * - each part's lowest: mean, sigma
     - 1.9623, 0.0134 MHz
     - 1.9627, 0.0146 MHz
     - 1.9625, 0.0139 MHz
   * - mean - 3 sigma, margin to 1.92 MHz
     - 1.9221 MHz, +0.11 %
     - 1.9189 MHz, -0.06 %
     - 1.9209 MHz, +0.04 %
   * - each part's highest: mean, sigma
     - 2.0363, 0.0131 MHz
     - 2.0356, 0.0157 MHz
     - 2.0359, 0.0143 MHz
   * - mean + 3 sigma, margin to 2.08 MHz
     - 2.0755 MHz, +0.22 %
     - 2.0828 MHz, -0.13 %
     - 2.0790 MHz, +0.05 %
   * - parts with a code error
     - 1 of 30 (sample 14)
     - 2 of 30 (79190016, 79190018)
     - 3 of 60
   * - trimmed codes
     - 15 to 17
     - 15 to 17
     -

The "all 60" column was computed from the per-part lowest and highest values that the summary
prints (sample sigma over the 60 parts). No part leaves 1.92 to 2.08 MHz. The closest come within
0.93 % (low side) and 0.86 % (high side).

Three parts take code 17 where code 16 lies nearest the target:

=========  ===================  ===================  ========================  =====================
part       code 16 at 27 C      code 17 at 27 C      distance apart from the   trim's prediction at
           and 3.3 V            and 3.3 V            boundary                  code 17
=========  ===================  ===================  ========================  =====================
14         1.9876 MHz (-1.02 %) 2.0298 MHz (+1.08 %) 0.06 %                    2.0287 MHz (-0.05 %)
79190016   1.9877 MHz (-1.01 %) 2.0297 MHz (+1.08 %) 0.06 %                    2.0275 MHz (-0.11 %)
79190018   1.9878 MHz (-1.01 %) 2.0299 MHz (+1.09 %) 0.07 %                    2.0283 MHz (-0.08 %)
=========  ===================  ===================  ========================  =====================

Percentages are log distances from the 2.008 MHz target, and the predictions are the trim's ``fit``
lines in each sample's log. Each part sits within 0.07 % of the boundary between two codes, and on
all three the prediction at the chosen code is low by 0.05 to 0.11 %. One direction on all three
points at the design shape, which was made on the filter with the schematic blocks (doc/trim.rst,
section The design shape). The 3-sigma margins fall with these parts, since each then reaches its
code's upper cutoffs. The miss, the margin aim (0.2 % a side) and the lowest cutoff's aim (1.94 MHz)
are in the pending list.

Drift between parts
-------------------

Each part's cutoff from 27 C to -40 C and to 125 C at the same supply, at its trimmed code:

.. list-table::
   :header-rows: 1

   * - drift
     - sign-off draws, mean (sigma)
     - seed 7919, mean (sigma)
   * - 3.0 V, to -40 C
     - +1.379 % (0.335 %)
     - +1.355 % (0.299 %)
   * - 3.0 V, to 125 C
     - -2.131 % (0.297 %)
     - -2.119 % (0.259 %)
   * - 3.6 V, to -40 C
     - +1.392 % (0.347 %)
     - +1.361 % (0.312 %)
   * - 3.6 V, to 125 C
     - -2.131 % (0.304 %)
     - -2.114 % (0.267 %)

The mean drift is 0.03 to 0.13 % smaller than in the run at f7b6c69 (+1.41 to +1.49 % and -2.19 to
-2.24 %), and its sigma between parts is the same (0.26 to 0.35 % against 0.30 to 0.36 %). We have
not found the cause of that sigma; it was 0.23 to 0.26 % at 13d2b11, before the follower cascode
M11.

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
     - -0.121 to +0.059 dB
     - -0.101 to +0.081 dB
   * - output noise
     - 200 uVrms
     - 139.9 to 143.3 uVrms
     - 139.6 to 142.7 uVrms
   * - THD at 0.8 Vpp, 200 kHz
     - -46 dB
     - -65.1 to -62.8 dB
     - -65.4 to -62.1 dB
   * - cm_shift_error
     - +-20 mV
     - -17.8 to +15.6 mV
     - -19.0 to +17.7 mV
   * - m4_share
     - 25 to 75 %
     - 52.3 to 60.8 %
     - 52.5 to 60.9 %
   * - untrimmed mid-code cutoff
     - none
     - 1.959 to 2.052 MHz, sigma/mean 1.13 %
     - 1.952 to 2.049 MHz, sigma/mean 1.18 %
   * - untrimmed output offset
     - none
     - -3.8 to 7.9 mV, 10.1 mV at 3 sigma
     - -9.2 to 7.6 mV, 12.3 mV at 3 sigma
   * - differential output per volt of vdd ripple, worst 10 kHz to 10 MHz, mid-code
     - none
     - -62.5 to -39.5 dB
     - -65.8 to -38.8 dB
   * - M1's VDS against Vprog (vds_tracking_mismatch, codes 0, 16, 31)
     - +-1 %
     - -0.589 to +0.778 %, mean -0.026 %, sigma 0.241 %
     - -1.125 to +0.739 %, mean +0.025 %, sigma 0.303 %

M1's VDS leaves +-1 % on one part, 79190026, whose B side reads -1.125, -0.863 and -0.672 % at codes
0, 16 and 31 (its A side -0.43 to -0.32 %): an offset of a few millivolts between the follower's M6
and that side's M5, which weighs most at code 0, where Vprog is lowest. The sigma of 0.24 and 0.30 % puts 3 sigma at 0.7 to 0.9 %, so a
part of 60 at 3.7 sigma is a tail of the same spread, not a new error; the run at f7b6c69 reached
-0.80 and +0.80 % on its 60 draws. The 16 samples of CI reach +0.778 %. The miss is in the pending
list.

The differential ripple is set by mismatch: the nominal part gives -75.2 dB, and a mismatched part up
to -38.8 dB (11.5 mV of differential output per volt of ripple). cm_shift_error reaches -19.0 mV on
79190018, the closest of any passing figure to its limit.
