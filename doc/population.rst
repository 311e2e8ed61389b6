Model population
================

The population testbench tells what share of parts meets 2.0 MHz +-4 % from -40 to 125 C and 3.0 to
3.6 V once the production procedure has trimmed them. A transistor-level mismatch sample takes about
two minutes per bench, so we build 200 parts from the Verilog-A model instead. Each part carries a
process of its own, drawn by the kit's global statistics, and a mismatch of its own, drawn from
statistics that the same run measures on the blocks. Nothing is carried over from an earlier run.

The testbench is ``benches/population.py``, with its code in ``wheeltrim/mismatch.py`` (the block
copies and their statistics) and ``wheeltrim/population.py`` (process draws, parts, code law, trim,
judgement and data file). Its figure ``population.yield_pct`` is judged by the stretch row
trim_yield_stretch, which asks for at least 99 % at tt.

How the population is built
---------------------------

Process draws
~~~~~~~~~~~~~

The kit's statistical sections (``mos_tt_stat`` in cornerMOShv.lib, ``res_typ_stat`` in
cornerRES.lib and ``cap_typ_stat`` in cornerCAP.lib) draw the global parameters once, when ngspice
reads the netlist. One seed is therefore one process at every temperature and supply. Among them are
the rppd sheet resistance and the MIM capacitance per area, each with a sigma of 3.3 %, and the MOS
flat-band voltage, mobility and oxide thickness. The testbench takes ten draws (seeds 4001 to 4010).
Parts 1 to 20 sit on the first draw, parts 21 to 40 on the second, and so on.

Every draw gets its own block simulations, exactly as the model testbench makes them for a corner:
a transfer fit of gm_cell and the reference resistor at each of the nine conditions, and one model
card there for every code, with its ac points at codes 0, 8, 16, 24 and 31 (Behavioural model,
section Parameters from block simulations). The testbench checks that a
draw is the same at every condition. Its reference resistor and its first integrator, taken over the
typical process's, must not move by more than 0.1 % between conditions, or the run stops.

The corner's own header is kept as process 0 (typical). The same 200 mismatch draws on it make a
second population, which is the one to set beside the transistor mismatch samples, because those
are all at tt.

The statistical sections exist only for the typical corner, so the testbench stops at any other
corner. Process and mismatch are drawn apart. The mismatch statistics are measured on the typical
process and used on every draw.

Mismatch of the blocks
~~~~~~~~~~~~~~~~~~~~~~

The kit draws a fresh mismatch sample for every instance, so forty copies of a block in one deck give
forty samples in one ngspice run. The testbench takes the corner's model header, switches the MOS,
resistor, capacitor and HBT sections to their ``_mismatch`` versions and fixes the seed at 7. The same
deck is run at -40, 27 and 125 C, always at 3.3 V. Each run checks on 172 instance parameters of the
first and last copies that every temperature sees the same draws. Every error is taken against a
nominal copy of the same block at the same temperature.

A part's cutoff follows its replica and its cells at each code's own Vprog, and the replica works at
each code's own test input k Vref. An error read at one code cannot show how a part's law bends, so
the transconductors and the sense path are read at the five law codes 0, 8, 16, 24 and 31, each at
its nominal tuning point at that temperature. One DC sweep covers all five codes: a step source
drives Vprog and the test input through piecewise-linear sources. The codes are the inner sweep,
because ngspice starts every step of the outer sweep from the nodesets again, and from code 0's
operating point the later codes take minutes of gmin stepping.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - block
     - how each copy is read
   * - gm_cell
     - The extracted cell with its outputs held at vcm and an ideal loop on its M4 gates, as in the
       block simulations of the model. Gm is the difference of two DC points at +-10 mV input, read at
       each law code's Vprog +-20 mV. The two readings give beta and Vos in Gm = beta (Vprog + Vos).
   * - gm_replica
     - Held the same way, but read at each law code's own tap pair (0.695 V at code 0, 0.417 V at code
       31). The replica's offset current then counts in its Vos, as it does in the loop, and its share
       changes with the code.
   * - trim_dac
     - The resistor string alone, taken from trim_dac's netlist lines. k of each code is
       (tp - tn)/(vrefp - vrefn), against the tap law.
   * - rppd
     - tune_sense's reference resistor, 1 um by 384 um, with 1 V across it.
   * - cap_cmim
     - Each integrating unit (54.5 um and 47 um square), read at one ac point at 1 MHz.
   * - tune_sense
     - s held at vrefn, and an ideal sink of the replica's low-side current into the mirror's input,
       stepped through each law code's current (7.1 uA at code 0 to 14.1 uA at code 31, at 27 C) and
       then to zero. The mirror's error at a code is read between that code's current and no input.
   * - tune_amp
     - Output fed back to the input by unity gain about each law code's Vprog, so that its input sits
       at its offset.

The loop holds the replica's differential current at Vref/R, plus the mirror's error times the
low-side current, less the amplifier's offset over R. The testbench folds both into one relative
error of the held current at each law code. The nominal sense deck finds its operating point by
source stepping, because gmin stepping meets a singular matrix at the mirror's diode.

Model parameters
~~~~~~~~~~~~~~~~

The model's instance parameters ``dc1_common``, ``dc2_common``, ``drref`` and ``dsense`` carry the
part's mismatch beside the cells' own, and every one of them is zero by default. A part at one code
and temperature sets these instance parameters.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - instance parameter
     - from the measured errors
   * - vos1 to vos4, dbeta1 to dbeta4
     - one gm_cell draw per cell, at the instance's code
   * - vos_rep, dbeta_rep
     - one gm_replica draw, at the instance's code
   * - kerr
     - the part's string, at the instance's code
   * - drref
     - one rppd draw
   * - dsense
     - one sense-path draw (mirror and amplifier), at the instance's code
   * - dc1_common, dc1, dc2_common, dc2
     - mean and half difference of the two sides of each integrator, each side the weighted mean of
       its own unit draws

A value "at the instance's code" is interpolated linearly in the code between the two law codes on
either side. At a law code it is the value read there.

Drawing the parts
~~~~~~~~~~~~~~~~~

Each group of errors (a cell, the replica, the string, the resistor, the sense path, each capacitor
unit) is drawn from a Gaussian with the mean and covariance of its forty copies. The covariance runs
across the three temperatures and the five law codes, so a part keeps the drift and the bend that its
own copies showed, and across the 32 codes for the string. A cell or replica group has 30 features
(Vos and beta at five codes and three temperatures) and the string 96, against 40 copies. We draw
with an eigendecomposition rather than Cholesky for that reason. The 200 parts come from numpy seed
2031.

Code law of each part
~~~~~~~~~~~~~~~~~~~~~

Every part is simulated at all 32 codes at 27 C and 3.3 V, on its own process and on the typical
one, with the -3 dB cutoff f3(c) and the 1 kHz gain G(c) in dB read at each code. With
k(c) = 0.5 * 1.0215^(15.5 - c) and kappa(c) = k(c)/0.5 - 1, two figures describe the law:

* the law bend d, the slope of a straight-line fit of ln(f3(c) / production.pole_mhz(1.0, c))
  against kappa(c) over codes 0 to 31. A part that follows the trim's own code law has d = 0;
* the gain tilt a, the slope of G(c) against kappa(c), divided by 8.686.

The same cutoffs give each part its reference code (the code of all 32 whose cutoff lies nearest
production.TARGET_MHZ on a log scale) and its best code after trim (the one among the trimmed code and
its two neighbours whose cutoff lies nearest the target). A part whose trimmed code differs from its
best code counts in ``code_error_parts``. One part without mismatch on every process gives that
process's own law, which the testbench prints with the draw.

Trim and judgement
~~~~~~~~~~~~~~~~~~

The tester is simulated as the production procedure describes it. ``production.next_codes`` names
the codes to read, pass by pass, and each part is read at the procedure's tone with the model card of
its process at 27 C and 3.3 V. The gain and phase of the output over the source's tone
become a reading, ``production.add_noise`` adds the stated reading noise with seed 8100 plus the part
number, and ``production.choose`` returns the code or refuses. A refused part is a loss.

The procedure reads a part against the design shape of the extracted filter (Production trim,
section What the procedure does), and it resolves that shape to a few hundredths of a per cent. The
model meets the transistors' cutoff only to a few tenths of a per cent, and at tt its own Q sits
0.0015 and its lag 0.0019 above the transistors' (``model_shape_q_offset``, ``model_shape_lag_offset``).
Read against the transistors' shape, 27 of the 200 drawn parts came out a code off. So the testbench
sweeps the nominal model on the typical process at every code, takes its shape the way
``make trim-design`` takes the transistors', and moves the whole design shape by the difference
(``production.moved``). The model's parts are then read as the tester reads the transistors.

Each part is then judged at its code at -40, 27 and 125 C by 3.0, 3.3 and 3.6 V, with its process's
card at that condition and its own mismatch at that temperature. The cutoff is the point 3 dB
below the gain at 1 kHz, read on a sweep from 0.6 to 6 MHz at 200 points a decade. A part passes when
all nine cutoffs lie within 1.92 to 2.08 MHz (+-4 %), and the narrow yield asks for 1.94 to 2.06 MHz
(+-3 %). Two more sets of codes are judged the same way. The untrimmed set holds every part at code
16, and the reference set gives each part its reference code. No tester knows the reference code, so
that set shows what the trim could reach with perfect readings.

The same trim and judgement run on the typical population, whose figures carry the prefix
``typical_``.

ngspice slows down faster than the number of model instances grows (800 instances take six times as
long as 200), so every model run is split into decks of 200 instances. The testbench runs up to four
ngspice processes at a time, each on one thread. Small-signal runs of a draw start from the operating
point of a code at most four codes away where one is available.

Data files
~~~~~~~~~~

The testbench writes ``population.csv`` (the drawn population) and ``population_typical.csv`` into
its run folder. The datasheet's histogram reads the first. Each has one row per part: the part
number, its process draw, its code (empty when refused), the reason of a refusal, the reference code,
the law bend and gain tilt, and the cutoff in MHz at each of the nine conditions untrimmed, trimmed
and with the reference code. The testbench reads both files back and stops if a field is missing or
not a number.

Results
-------

Every figure below comes from ``signoff sim signoff/wheeltrim.toml population --corner tt --samples 0``,
source model, with block simulations of the extracted gm_cell and cmff and the other blocks'
schematics. The statistics and the process draws are from the run at 9ab02e1. The trim, code errors,
yields and drift are from the run at 13d2b11, with the production trim of that commit (0.5 MHz tone,
target 2.008 MHz), which draws the same parts. The run at 9ab02e1 took 2.6 minutes of wall time with
up to four ngspice processes beside other jobs on the same 8 cores.

Process draws
~~~~~~~~~~~~~

Each draw's errors are taken against the typical process at 27 C and 3.3 V. The cutoff is that of a
part without mismatch at code 16.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 20 22

   * - draw (seed)
     - rppd
     - cap_cmim
     - cell beta
     - cutoff at code 16
     - best code, law bend
   * - typical
     - 0
     - 0
     - 0
     - 2.0074 MHz
     - 16, +0.0053
   * - 1 (4001)
     - -3.68 %
     - +1.42 %
     - +2.12 %
     - 2.0557 MHz
     - 15, +0.0051
   * - 2 (4002)
     - -1.11 %
     - +3.60 %
     - -0.56 %
     - 1.9635 MHz
     - 17, +0.0054
   * - 3 (4003)
     - -4.44 %
     - -1.99 %
     - -1.92 %
     - 2.1416 MHz
     - 13, +0.0057
   * - 4 (4004)
     - -1.75 %
     - -3.38 %
     - +1.93 %
     - 2.1100 MHz
     - 14, +0.0044
   * - 5 (4005)
     - +0.05 %
     - -3.29 %
     - +0.65 %
     - 2.0720 MHz
     - 15, +0.0060
   * - 6 (4006)
     - -8.19 %
     - +1.75 %
     - +1.22 %
     - 2.1502 MHz
     - 13, +0.0052
   * - 7 (4007)
     - -2.75 %
     - +2.11 %
     - +0.68 %
     - 2.0255 MHz
     - 16, +0.0063
   * - 8 (4008)
     - -3.27 %
     - -3.43 %
     - +0.51 %
     - 2.1448 MHz
     - 13, +0.0046
   * - 9 (4009)
     - +4.71 %
     - +1.11 %
     - +1.09 %
     - 1.8961 MHz
     - 19, +0.0039
   * - 10 (4010)
     - -0.47 %
     - -1.93 %
     - -1.22 %
     - 2.0545 MHz
     - 15, +0.0054

Over the ten draws the sigma is 3.36 % for rppd, 2.66 % for cap_cmim, 1.32 % for the cell's beta
and 4.03 % for the cutoff. The ten draws happen to sit low in rppd (mean -2.1 %), so the drawn
population's mid-code cutoff is high on average. A check outside the testbench, sixty seeds of the
same sections on one resistor and one capacitor, gave means of +0.3 % and -0.3 % with sigmas of
3.1 % and 2.8 %, so the kit's statistics are not biased and the shift is the sampling of ten draws.

Measured statistics
~~~~~~~~~~~~~~~~~~~

At 27 C, 40 copies each:

.. list-table::
   :header-rows: 1
   :widths: 28 14 14 14 14 16

   * - error
     - code 0
     - code 8
     - code 16
     - code 24
     - code 31
   * - Vprog of the tuning point
     - 0.241 V
     - 0.284 V
     - 0.335 V
     - 0.396 V
     - 0.459 V
   * - gm_cell Vos, sigma
     - 0.674 mV
     - 0.679 mV
     - 0.686 mV
     - 0.707 mV
     - 0.798 mV
   * - gm_replica Vos, sigma
     - 1.421 mV
     - 1.627 mV
     - 1.901 mV
     - 2.275 mV
     - 2.741 mV
   * - gm_replica beta, sigma
     - 0.360 %
     - 0.422 %
     - 0.493 %
     - 0.573 %
     - 0.648 %
   * - tune_sense mirror, sigma
     - 1.001 %
     - 0.900 %
     - 0.819 %
     - 0.752 %
     - 0.704 %
   * - sense path, held current, sigma
     - 0.693 %
     - 0.773 %
     - 0.849 %
     - 0.918 %
     - 0.969 %

The cells' Vos barely depend on the code (correlation with code 16 above 0.997, the difference
between codes 0 and 31 has a sigma of 0.14 mV). The replica's does, with a sigma of 1.50 mV between
codes 0 and 31, because its offset current is a larger share of its current at the small test inputs
of the high codes. The sense path's error between codes 0 and 31 has a sigma of 0.29 %. At code 16 the
figures are those of the earlier single-code reading: cell beta sigma 0.051 %, tap pair k 0.141 %,
reference rppd 0.074 %, tune_amp offset 2.215 mV, cap_cmim units 0.020 % and 0.016 %.

Law against the transistors
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The transistor column comes from the tone sweeps of ``make trim-design`` at e242791 (before M11): all 32 codes at
27 C and 3.3 V on 12 mismatch samples of the extracted core at tt (seed 700), kept in
``tests/cases/trim/transistor.json``, with the same definitions. Their code errors are those of the
production trim on their exact readings.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - figure at 27 C, 3.3 V
     - transistors, 12 samples
     - model, typical process
     - model, process draws
   * - law bend d, mean
     - -0.0001
     - +0.0062
     - +0.0061
   * - law bend d, sigma
     - 0.0097
     - 0.0087
     - 0.0086
   * - gain tilt a, mean
     - -0.0011
     - -0.0017
     - -0.0017
   * - gain tilt a, sigma
     - 0.0038
     - 0.0029
     - 0.0028
   * - G at code 16, mean
     - -0.038 dB
     - -0.039 dB
     - -0.039 dB
   * - G at code 16, sigma
     - 0.030 dB
     - 0.024 dB
     - 0.024 dB
   * - untrimmed cutoff at code 16, mean
     - 1.9961 MHz
     - 2.0068 MHz
     - 2.0608 MHz
   * - untrimmed spread (sigma/mean)
     - 1.48 %
     - 1.28 %
     - 3.99 %
   * - parts trimmed off their best code
     - 0 of 12
     - 2 of 200
     - 21 of 200
   * - worst cost of a code error
     - none
     - 0.10 %
     - 0.70 %

The cost of a code error is how much farther from the target the trimmed code puts the part's
cutoff at 27 C than its best code would, on a log scale (``code_error_worst_pct``).

The spread of the law bend matches the transistors'. With the blocks read at code 16 only, the same
seeds gave a sigma of 0.0070. Reading the mirror at code 16 and scaling its error with each code's
low-side current overstates the bend (0.012), because the mirror's relative error falls as its current
rises, so the mirror is read at each code's current. The model's mean bend lies 0.0062 above the
transistors', partly the model's own law (the model is 0.26 % high at code 0 and 0.16 % at code 31 at
tt, Behavioural model notes) and partly sampling (0.0028 for 12 samples). The gain tilt and the gain
at code 16 agree within their sampling errors. The model's untrimmed spread on the typical process,
1.28 %, is close to the transistors' 1.48 %. On the process draws it is 3.99 %, which is what the trim
removes.

On the typical process the production trim puts 2 of 200 parts one code off, at most 0.10 % farther
from the target than their best code, as reading noise and the procedure's 0.07 % accuracy allow near
a boundary. The 60 transistor draws of ``make mismatch`` are compared with this in the Mismatch
records. On the process draws 21 parts are a code off, at most 0.70 % farther from the target. That
is the limit that the Production trim notes describe: the design shape follows the sign-off corners,
and a MOS process away from them moves the cells' lag at a given pole frequency, which one tone
cannot read.

Yield
~~~~~

.. list-table::
   :header-rows: 1
   :widths: 26 13 13 26 22

   * - codes
     - yield +-4 %
     - yield +-3 %
     - cutoff over the nine conditions
     - spread at 27 C, 3.3 V
   * - production trim, process draws
     - 100 %
     - 87.5 %
     - 1.9317 to 2.0711 MHz
     - 0.65 %
   * - untrimmed, process draws
     - 24.5 %
     - 12 %
     - 1.7984 to 2.2415 MHz
     - 3.99 %
   * - reference, process draws
     - 100 %
     - 88.5 %
     - 1.9355 to 2.0711 MHz
     - 0.62 %
   * - production trim, typical
     - 100 %
     - 89 %
     - 1.9334 to 2.0645 MHz
     - 0.61 %
   * - untrimmed, typical
     - 91.5 %
     - 53.5 %
     - 1.9061 to 2.1020 MHz
     - 1.28 %
   * - reference, typical
     - 100 %
     - 87.5 %
     - 1.9334 to 2.0687 MHz
     - 0.62 %

The stretch row is met: all 200 parts hold 1.92 to 2.08 MHz at all nine conditions after the
production trim, and none is refused. The untrimmed yield, 24.5 %, shows the process spread that the
5-bit trim removes. At +-3 % the trim keeps 87.5 % on the process draws and 89 % on the typical
process, against 90.5 % and 89 % with the reference codes. The reference and untrimmed rows are those
of the run at 9ab02e1.

Drift
~~~~~

Between trimmed parts at 3.3 V, the cutoff drifts from 27 to -40 C by +1.51 % with a sigma of
0.27 %, and from 27 to 125 C by -2.31 % with a sigma of 0.25 %. The typical population gives the
same within 0.01 %, because the kit's process draws do not move the rppd temperature coefficients.
The transistors' 60 mismatch draws of ``make mismatch`` at 13d2b11 (Mismatch records) drift at 3.0 V
to -40 C by +1.40 % (sigma 0.25 %) on the sign-off's draws and +1.50 % (sigma 0.25 %) on seed 7919,
and to 125 C by -2.18 % (sigma 0.23 %) and -2.25 % (sigma 0.23 %). At 3.0 V the model's trimmed
parts drift by +1.52 % (sigma 0.27 %) and -2.32 % (sigma 0.25 %) (the CI run at 249d00b, the same
parts and procedure as 13d2b11). The drift sigmas agree within 0.02 %, and the model's mean drift
lies 0.02 to 0.12 % beyond the transistors' to -40 C and 0.07 to 0.14 % beyond to 125 C.

One card per condition
~~~~~~~~~~~~~~~~~~~~~~

The runs above built a model card per code, with the lag, the output conductance and the node loads
read at that code's nominal Vprog. Since 2581299 every condition of every draw has one card for all
codes (Behavioural model), and each part's terms follow the Vprog that its own loop sets. A part
whose replica or sense path pushes Vprog up by a few millivolts now also gets the shorter lag of that
Vprog, which moves its cutoff at code 16 by up to +-0.14 % (sigma 0.056 %) against the card per
code. The table sets the two runs of ``signoff sim signoff/wheeltrim.toml population --corner tt``
side by side, at 777a486 (card per code) and 2581299 (one card), both with the same parts and
production trim.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - figure
     - card per code
     - one card
   * - yield +-4 % after trim, process draws
     - 100 %
     - 100 %
   * - yield +-3 % after trim, process draws
     - 87.5 %
     - 87 %
   * - yield +-4 % untrimmed, process draws
     - 24.5 %
     - 24.5 %
   * - yield +-4 % after trim, typical
     - 100 %
     - 100 %
   * - yield +-3 % after trim, typical
     - 89 %
     - 89 %
   * - yield +-4 % untrimmed, typical
     - 91.5 %
     - 92.5 %
   * - cutoff after trim, process draws
     - 1.9317 to 2.0711 MHz
     - 1.9282 to 2.0708 MHz
   * - code errors, process draws (worst cost)
     - 21 (0.70 %)
     - 26 (0.86 %)
   * - code errors, typical (worst cost)
     - 2 (0.10 %)
     - 5 (0.19 %)
   * - law bend mean, typical
     - +0.0062
     - +0.0062

The yields hold. The code errors grow because the lag now moves with each part's Vprog, which one
tone cannot read, the same limit that the process draws show (section Law against the transistors).
With at most two ngspice processes at a time, the run took 6.3 minutes of wall time at 2581299
against 4.5 minutes at 777a486, because every condition of every draw now takes five ac points.

With the follower cascode
~~~~~~~~~~~~~~~~~~~~~~~~~

The same command at c094337 (the follower cascode M11 in every cell, the replica and cmff, one model
card a condition), run once more outside CI after the transconductor deck gained a 1 TOhm shunt
(see the failures document), gave 100 % within +-4 % after trim and 86 % within +-3 %, against 26 %
and 14.5 % untrimmed. 13 of the 200 parts were trimmed a code off (worst 0.32 % farther from the
target). The typical population gave 100 % and 88 % after trim, with 4 code errors (worst 0.11 %).
The tables above were not run again.

Limits and what was not run
~~~~~~~~~~~~~~~~~~~~~~~~~~~

* Ten process draws give a coarse picture of the process spread, so the untrimmed yield is uncertain
  by several tens of parts. A run with twenty draws at the same commit (outside CI, five minutes of
  wall time) gave 35.5 % untrimmed, 99 % after trim (two losses), 77.5 % at +-3 % and 35 code errors.
  The sign-off keeps ten draws to stay within its time budget.
* Process and mismatch are drawn apart. The mismatch statistics come from the typical process and
  are used on every draw.
* The population leaves out the mismatch of bias_gen, cmff and the DDAs (shared by every cell), and
  takes the mismatch at 3.0 and 3.6 V from 3.3 V.
* Between the law codes each error is interpolated linearly in the code.
* The mirror's error is read at the nominal low-side current of each code, not at each copy's own.
* No transistor sample of the law was run at -40 or 125 C.
