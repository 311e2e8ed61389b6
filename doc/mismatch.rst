Mismatch records
================

The sign-off judges the mismatch rows on 8 fixed-seed samples at tt (4 for THD, 16 for the VDS
error). ``make mismatch`` runs the ac, trim and thd testbenches on 30 samples at tt, outside CI,
because the trim and thd runs take about two minutes each. Each sample is trimmed on its own by the
trim search at 27 C and 3.3 V, then judged at 3.0 and 3.6 V and at -40, 27 and 125 C.

Run: ``signoff sim signoff/wheeltrim.toml BENCH --corner tt --samples 30 -j 5`` for ac, trim and
thd, as ``make mismatch`` runs them (it leaves the worker count to signoff), at commit c74f6ee on the
extracted core (gm_cell and cmff as Magic extracted them, fingers joined, every other block
schematic). Samples 1 to 8 are the sign-off's.

Results
-------

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - 30 samples
     - worst sample
   * - trimmed cutoff over supply and temperature
     - 1.92 to 2.08 MHz
     - 1.9397 to 2.0581 MHz
     - 1.9397 MHz, sample 26
   * - passband gain
     - within +-0.5 dB
     - -0.149 to 0.099 dB
     - -0.149 dB, sample 21
   * - trimmed code
     -
     - 15 to 17 (16 with no mismatch)
     -
   * - output noise
     - at most 200 uVrms
     - 139.9 to 142.9 uVrms
     -
   * - THD at 0.8 Vpp, 200 kHz
     - at most -46 dB
     - -64.9 to -62.0 dB (HD2 -95 to -73 dB)
     - -62.0 dB, sample 15
   * - cm_shift_error (input common mode at vcm +-50 mV)
     - within +-20 mV
     - -15.1 to 15.6 mV
     - 15.6 mV, sample 18
   * - m4_share
     - 25 to 75 %
     - 52.4 to 61.2 %
     -
   * - untrimmed mid-code cutoff
     - none
     - 1.962 to 2.064 MHz, sigma/mean 1.30 %
     -
   * - untrimmed output offset
     - none
     - -7.4 to 7.5 mV, 11.0 mV 3 sigma
     -

Every sample meets every limit. The lowest trimmed cutoff, 1.9397 MHz on sample 26, misses the
1.94 MHz aimed at for 30 samples by 0.3 kHz. The same 30 samples at 719ea1d, before the common-mode
feedback change, reached 1.9465 MHz. The larger DDA pairs add gate capacitance at n1 and at the
outputs, and the new devices change every sample's draws, so the two runs do not separate the
causes. No attempt on this aim was made after the change.

The sign-off's own 8 samples reach 13.9 mV of common-mode shift and a lowest trimmed cutoff of
1.9442 MHz in the same commit (README), so the 30 samples widen the common-mode shift by 1.7 mV.

Drift between samples
---------------------

The trim logs of the same run also give each sample's drift after trim (read again from
``build/mismatch/trim`` at c74f6ee). From 27 to -40 C the cutoff rises by 1.39 % on average with a
sigma of 0.24 % between samples at 3.0 V (0.25 % at 3.6 V). From 27 to 125 C it falls by 2.20 %
with a sigma of 0.23 %. The model population's drift (doc/population.rst) is compared with these.

Production trim on 30 samples
-----------------------------

The trim testbench was run again on the same 30 samples with the production trim (one 1.5 MHz tone
read at five codes, doc/trim.rst) in place of the .ac search, with ``signoff sim
signoff/wheeltrim.toml trim --corner tt --samples 30 -j 5`` at b346893 (extracted core). Every
sample meets the cutoff and passband rows. 27 samples get the same code as the .ac search at
c74f6ee, and three are one code off:

.. list-table::
   :header-rows: 1

   * - sample
     - production code
     - .ac search code
     - trimmed cutoff over supply and temperature
     - fit
   * - 2
     - 15
     - 16
     - 1.932 to 2.013 MHz
     - G -0.038 dB, residual 3.95
   * - 21
     - 17
     - 16
     - 1.987 to 2.066 MHz
     - G -0.030 dB, residual 2.22
   * - 29
     - 14
     - 15
     - 1.927 to 2.015 MHz
     - G -0.168 dB, residual 8.73

The lowest trimmed cutoff is now 1.9268 MHz (sample 29), against 1.9397 MHz with the .ac search,
so the 1.94 MHz aimed at for 30 samples is missed by more. The locked limit of 1.92 MHz is met. Three attempts on the procedure did not raise it (doc/failures.rst). The
codes span 14 to 17, passband gain -0.147 to +0.099 dB and noise 139.9 to 144.1 uVrms. Sample 29
has the largest passband gain error of the set and the largest residual, and its -3 dB point was
predicted about 2 % high. The population testbench shows the same mechanism on the model: a part's
own VDS offsets add a Gm error that is the same at every code, and its law departs a little from
the design's (doc/population.rst).
