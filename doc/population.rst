Model population
================

The population testbench tells what share of parts meets 2.0 MHz +-4 % from -40 to 125 C and 3.0 to
3.6 V once the production procedure has trimmed them. A transistor-level mismatch sample takes about
two minutes per bench, so we build 200 parts from the Verilog-A model instead. Each part carries its
own mismatch, drawn from statistics that the same run measures on the blocks themselves. Nothing is
carried over from an earlier run.

The testbench is ``benches/population.py``, with its code in ``wheeltrim/mismatch.py`` (the block
copies and their statistics) and ``wheeltrim/population.py`` (parts, trim, judgement and data file).
Its figure ``population.yield_pct`` is judged by the stretch row trim_yield_stretch, which asks for at
least 99 % at tt.

How the population is built
---------------------------

Mismatch of the blocks
~~~~~~~~~~~~~~~~~~~~~~

The kit draws a fresh mismatch sample for every instance, so forty copies of a block in one deck give
forty samples in one ngspice run. The testbench takes the corner's model header, switches the MOS,
resistor, capacitor and HBT sections to their ``_mismatch`` versions and fixes the seed at 7. The same
deck is run at -40, 27 and 125 C, always at 3.3 V. The draws happen when ngspice reads the netlist,
so the same seed and netlist give the same draws at every temperature. Each run checks this on 172
instance parameters of the first and last copies (the MOS threshold and mobility draws, the rppd and
cap_cmim draws), and stops if one of them differs.

Every error is taken against a nominal copy of the same block, simulated with the corner's own header
at the same temperature, because the model card already holds the nominal block. The blocks are
placed as follows.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - block
     - how each copy is read
   * - gm_cell
     - The extracted cell with its outputs held at vcm and an ideal loop on its M4 gates, as in the
       block simulations of the model. Gm is the difference of two DC points at +-10 mV input, read at
       the tuning point's Vprog +-20 mV. The two readings give beta and Vos in Gm = beta (Vprog + Vos).
   * - gm_replica
     - Held the same way, but read at its own test input, the tap pair of code 16 (0.495 V). The
       replica's offset current then counts in its Vos, as it does in the loop.
   * - trim_dac
     - The resistor string alone, taken from trim_dac's netlist lines. k of each code is
       (tp - tn)/(vrefp - vrefn), against the tap law. The switch trees carry no current at DC, and with
       them forty copies only find their operating point by a transient of several minutes.
   * - rppd
     - tune_sense's reference resistor, 1 um by 384 um, with 1 V across it.
   * - cap_cmim
     - Each integrating unit (54.5 um and 47 um square), read at one ac point at 1 MHz.
   * - tune_sense
     - s held at vrefn, and an ideal sink of the replica's low-side current into the mirror's input.
       The mirror's error is read between no input and that current.
   * - tune_amp
     - Output fed back to the input by unity gain about the tuning point, so that its input sits at
       its offset.

The last two belong to the sense path. The loop holds the replica's differential current at Vref/R,
plus the mirror's error times the low-side current (about 10.6 uA at 27 C, close to Vref/R), less the
amplifier's offset over R. The testbench folds both into one relative error of the held current.

Model parameters
~~~~~~~~~~~~~~~~

The model gained three instance parameters for this, ``dc1_common``, ``dc2_common`` and ``drref``,
and a fourth, ``dsense``, for the sense path. The model testbench gives the same figures as before,
because every new parameter is zero by default. A part at one temperature sets these instance
parameters.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - instance parameter
     - from the measured errors
   * - vos1 to vos4, dbeta1 to dbeta4
     - one gm_cell draw per cell
   * - vos_rep, dbeta_rep
     - one gm_replica draw
   * - kerr
     - the part's string, at the instance's own code
   * - drref
     - one rppd draw
   * - dsense
     - one sense-path draw (mirror and amplifier)
   * - dc1_common, dc1, dc2_common, dc2
     - mean and half difference of the two sides of each integrator, each side the weighted mean of
       its own unit draws

Drawing the parts
~~~~~~~~~~~~~~~~~

Each group of errors (a cell, the replica, the string, the resistor, the sense path, each capacitor
unit) is drawn from a Gaussian with the mean and covariance of its forty copies. The covariance runs
across the three temperatures, so a part keeps the drift that its own copies showed, and across the
32 codes for the string, whose taps share their resistors. We draw with an eigendecomposition rather
than Cholesky, because the string has more features than copies and a capacitor's error is the same at
every temperature. The 200 parts come from numpy seed 2031.

Trim and judgement
~~~~~~~~~~~~~~~~~~

The tester is simulated as the production procedure describes it. Each part is read at the 1.5 MHz
tone at codes 0, 8, 16, 24 and 31, with the model card of that code at 27 C and 3.3 V. A card per
code is needed, because the cells' excess phase and node capacitances move with Vprog, and one card
would read them as fixed. The gain and phase of the output over the source's tone become a reading,
``production.add_noise`` adds the stated reading noise with seed 8100 plus the part number, and
``production.choose`` returns the code or refuses. A refused part is a loss. All 1000 instances run in
one model deck.

Each part is then judged at its code at -40, 27 and 125 C by 3.0, 3.3 and 3.6 V. The cards come from
block simulations at that condition, one small-signal run per code that any part uses, and the part
takes its own mismatch at that temperature. The cutoff is the point 3 dB below the gain at 1 kHz, from
an ac sweep at 200 points a decade, and a part passes when all nine cutoffs lie within 1.92 to
2.08 MHz. Every part and every set of codes is in one deck per condition.

Two more sets of codes are judged the same way. The untrimmed set holds every part at code 16. The
reference set gives each part the code nearest the 2.011 MHz target from its own mid-code cutoff at
27 C and 3.3 V and the tap law. No tester knows that cutoff, so the reference set is not a yield of
the product. It shows what the trim could reach with perfect readings.

The testbench writes ``population.csv`` into its run folder for the datasheet's histograms. It has
one row per part: the part number, its code (empty when refused), the reason of a refusal, the
reference code, and the cutoff in MHz at each of the nine conditions untrimmed, trimmed and with the
reference code. The testbench reads the file back and stops if a field is missing or not a number.

Results
-------

The statistics come from ``signoff sim signoff/wheeltrim.toml population --corner tt --samples 0`` at
commit e97bc36, and the yields from the same command at b346893 (production trim with the 1.5 MHz
tone), source model, with block simulations of the extracted gm_cell and cmff and the other blocks'
schematics. The statistics, untrimmed and reference figures are the same in both runs, because the
seeds and the blocks did not change. The run took 130 to 145 s of CPU time.

Measured statistics
~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 34 16 16 16 18

   * - error, 40 copies
     - sigma at -40 C
     - sigma at 27 C
     - sigma at 125 C
     - mean at 27 C
   * - gm_cell Vos
     - 0.696 mV
     - 0.685 mV
     - 0.788 mV
     - +0.137 mV
   * - gm_cell beta
     - 0.055 %
     - 0.051 %
     - 0.055 %
     - +0.006 %
   * - gm_replica Vos, at its test input
     - 1.701 mV
     - 1.901 mV
     - 2.356 mV
     - +0.170 mV
   * - gm_replica beta, at its test input
     - 0.494 %
     - 0.493 %
     - 0.448 %
     - +0.005 %
   * - tap pair k, code 16
     -
     - 0.141 %
     -
     -
   * - tap pair k, codes 0 to 31
     -
     - 0.120 to 0.189 %
     -
     -
   * - reference rppd
     -
     - 0.074 %
     -
     -
   * - tune_sense mirror
     - 0.972 %
     - 0.819 %
     - 0.691 %
     -
   * - tune_amp offset
     -
     - 2.215 mV
     -
     -
   * - sense path, held current
     -
     - 0.849 %
     -
     -
   * - cap_cmim unit, 54.5 um
     -
     - 0.020 %
     -
     - +0.004 %
   * - cap_cmim unit, 47 um
     -
     - 0.016 %
     -
     - +0.004 %

From 27 to -40 C the cells' Vos keep their values (correlation 0.9998, the difference has a sigma of
0.018 mV). The replica's Vos move more (correlation 0.992, 0.299 mV), and the sense path's error
moves with a sigma of 0.100 %. The nominal string lies within +0.007 to +0.034 % of the tap law.

Yield
~~~~~

.. list-table::
   :header-rows: 1
   :widths: 28 14 16 22 20

   * - codes
     - yield
     - refused
     - cutoff over the nine conditions
     - spread at 27 C, 3.3 V (sigma/mean)
   * - production trim
     - 99.5 %
     - 0
     - 1.9263 to 2.0811 MHz
     - 0.70 %
   * - untrimmed, code 16
     - 88 %
     -
     - 1.9156 to 2.1318 MHz
     - 1.25 %
   * - reference
     - 100 %
     -
     - 1.9325 to 2.0697 MHz
     - 0.59 %

The stretch row is met: 199 of the 200 parts hold 1.92 to 2.08 MHz at all nine conditions after the
production trim, and none is refused. The one loss reaches 2.0811 MHz at -40 C. With the tone at
2.0 MHz the same population gave 98.5 % (three losses, spread 0.91 %), and with the first procedure,
which fitted a plain biquad, every part was refused as not a biquad (doc/failures.rst). The trim
rescues the 24 parts that fail at mid-code (88 % untrimmed).

The reference set shows that the spread itself leaves room. With each part on the code nearest the
target, every part passes, with 12.5 kHz to spare at the low end (125 C) and 10.3 kHz at the high end
(-40 C). The reference codes are 14 (1 part), 15 (29), 16 (122) and 17 (48). Untrimmed, 24 parts
fail, 18 of them high.

Drift from 27 to -40 C
~~~~~~~~~~~~~~~~~~~~~~

Between parts, the cutoff's drift from 27 to -40 C at 3.3 V has a sigma of 0.27 % (0.273 % on the
trimmed codes, 0.274 % on the reference codes, 0.269 % at code 16), about a mean of +1.50 %. The drift
to 125 C is -2.30 % with a sigma of 0.26 to 0.27 %.

The transistors' 30 mismatch samples of ``make mismatch`` at c74f6ee (Mismatch records), read again
from that run's logs, drift from 27 to -40 C by +1.39 % with a sigma of 0.24 % at 3.0 V (0.25 % at
3.6 V), and to 125 C by -2.20 % with a sigma of 0.23 %. The model population's drift spread, 0.27 %,
is within a tenth of a percent of the transistors'. An earlier design was quoted with a drift sigma of
0.93 %; that figure does not hold for the present design and was not reproduced here. The untrimmed
spread at 27 C, 1.25 %, is close to the transistors' 1.30 % on the same 30 samples. The population
leaves out the mismatch of bias_gen, cmff and the DDAs (shared by every cell), and takes the mismatch
at 3.0 and 3.6 V from 3.3 V.

Notes
-----

* The Gm of the copies is read within 20 mV of code 16's tuning point and used at every code. The
  reference codes lie within 14 to 17, so this holds where the parts are judged. The trim codes 0 and
  31 see the same errors.
* Each judgement card comes from one small-signal run per code. Codes within four of the middle
  one start Newton's iteration from that code's operating point, which takes a fifth of the time of the
  transient operating point. A run that misses is repeated without it.
* The sense-path deck needs a 1 TOhm shunt on every node (``rshunt``). Without it Newton's iteration,
  gmin stepping and source stepping all miss the operating point of two or more copies at -40 C.
