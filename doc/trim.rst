Production trim
===============

The filter's cutoff is trimmed once, on the tester, at 27 C and 3.3 V, by the 5-bit code of the
resistor-string DAC. A tester cannot sweep a response at every code, so the production procedure
in ``wheeltrim/production.py`` finds the code from one tone read at five codes. The trim and thd
testbenches trim every corner and mismatch sample this way (``wheeltrim/trim.py``): a
single-frequency ac analysis of the whole filter stands for the tester's reading at each code, and
reading noise of the stated accuracy is added with a fixed seed. The cutoff rows are judged at the
code that the procedure picks. The population testbench trims its 200 model parts the same way.

What the tester does
--------------------

1. Hold the part at 27 C and 3.3 V and apply one sine tone at 1.5 MHz, 0.2 V peak differential
   (half of the 0.8 Vpp full scale). The response at the tone lies between about -8 and +0.6 dB
   over the reach, so the output stays well inside full scale.
2. At codes 0, 8, 16, 24 and 31, read the complex ratio of the output tone to the input tone as
   gain (dB) and phase (degrees), and the output tone's peak level. Each is a
   ``production.Reading(code, gain_db, phase_deg, peak)``.
3. Call ``production.choose(readings)``. It returns a ``Trim`` with the code to write, the fitted
   passband gain and Q, and the pole frequency and predicted -3 dB point of all 32 codes. If it
   raises ``TrimRefused``, the part is not trimmed. ``reason`` then names the cause.

What the procedure does
-----------------------

We model the filter as a biquad whose four cells each lag a little. With x = f/f0 and
L = 1/(1 + j x kappa) the lag of one cell,

    H = G L^2 / (L^2 - x^2 + j x L/Q),

where kappa = w0 tau is the cell's lag at the pole frequency (``LAG``). The pole frequency follows
the DAC's tap law. The tuning loop sets the replica's current at a test voltage of k Vref, with
k(code) = 0.5 * 1.0215^(15.5 - code), and the replica's own third-order term lowers its Gm there.
So f0 goes as 1/(k (1 - c (k Vref)^2)), which rises a little less than 2.15 % per code at the low
codes (2.11 % from code 0 to 1, 2.14 % from 30 to 31). The tap law comes from ``wheeltrim.dac``,
which the DAC's netlist generator also uses, so the two cannot drift apart. The coefficient c
(``COMPRESSION``) is 0.017 per square volt. Block simulation gives the cell's own a3 as 0.034 at tt,
but with that value the three transistor parts below, read at 2.0 MHz, came out 0.9 to 1.5 % high,
and with the geometric law alone (c = 0) 0.6 to 1.5 % low. The value 0.017 was chosen on those same
three parts, so they are not an independent check of it. The fit's passband gain is the quantity
that moves most with c, because G trades against the slope of the law when all readings sit near
the pole. At the 1.5 MHz tone the choice matters less. The three parts get their right codes with
c anywhere from 0 to 0.034, and their -3 dB points move from -0.5 to +0.9 % over that range.

``fit`` solves for G, f0 at one code and Q together by least squares on the gain and phase of
every reading, each weighed by the reading accuracy below.

The code is then chosen on the -3 dB point, not on f0. ``choose`` finds f3/f0 by a root search
on the fitted response (the closed form of the plain biquad does not hold with the lag) and takes
the code whose predicted f3 lies nearest the 2.011 MHz target on a log scale. Q and the lag both
move f3 away from f0:

.. list-table::
   :header-rows: 1

   * - Q
     - f3/f0, plain biquad
     - f3/f0, lag 0.035
   * - 0.68
     - 0.960
     - 1.009
   * - 0.70
     - 0.990
     - 1.041
   * - 0.707
     - 1.000
     - 1.051
   * - 0.733
     - 1.035
     - 1.088
   * - 0.755
     - 1.063
     - 1.117

Two simpler ways trim parts high, and the tests keep both as counter-examples:

* Taking the code at which the tone at the target frequency reads -3 dB ignores G. A part whose
  passband gain is -0.3 dB is then trimmed 3.1 % high (the next code up, 2.3 % above the target).
* Fitting a Butterworth shape (Q held at 0.707, with the lag) reads the real Q as passband gain:
  +0.24 dB at Q 0.733 and +0.36 dB at Q 0.755. It lands one code high (2.3 %) and two codes
  high (4.0 %). The fit lands on the best code in both cases.

``choose`` refuses, with ``TrimRefused`` (a ``ValueError``) and no code, when:

* fewer than four codes are read, or they span fewer than 16 codes, or a code is read twice
  (``too_few_codes``);
* a reading is missing or not a number, or the tone reads below -20 dB of the input, at gain or
  peak. The lowest response at the tone anywhere in the reach is about -8 dB (``missing_tone``);
* an output peak is at or above the full scale, 0.4 V by default (``clipped``);
* the readings do not move with the code (``no_code_response``), or f0 moves by another law,
  such as the wrong sign or half or twice the step (``code_law``). Both are found by refitting
  with the ratio per code left free;
* the fit's residual is above the limit given below, so the part does not have the model's shape
  (``not_biquad``);
* the target lies outside the reach, that is, more than half a step below code 0's f3 or above
  code 31's f3 (``out_of_reach``).

The cells' lag
--------------

Block simulations of the transconductor at 27 C give each cell's Gm a lag of tau = 4.25, 3.58,
2.98, 2.46 and 2.03 ns at codes 0, 8, 16, 24 and 31 (tt). Tau falls as Vprog rises with the code,
so kappa stays between 0.033 and 0.036 at every code. The excess phase at the pole is then the
same at every code, and the whole response scales with f0. Across process at 27 C the lag spreads
from about 0.028 to 0.036. We hold it at the design value, 0.035 (tau about 3 ns at f0 about
1.87 MHz at mid-code).

The lag could also be fitted as a fourth unknown. It is well conditioned (the noisy parts scatter
0.041 % rms with the lag held and 0.048 % with it fitted), but it does not help on the transistor
parts, and it takes up faults. The table compares the two on the three transistor parts read at
1.5 MHz, with the code law above.

.. list-table::
   :header-rows: 1

   * - corner
     - lag held at 0.035
     - lag fitted
   * - tt
     - residual 2.3, f3 +0.29 %, code 16
     - lag 0.035, residual 2.4, f3 +0.27 %, code 16
   * - ss
     - residual 5.6, f3 +0.24 %, code 25
     - lag 0.032, residual 3.6, f3 +0.23 %, code 25
   * - ff
     - residual 2.0, f3 -0.00 %, code 6
     - lag 0.037, residual 1.6, f3 +0.16 %, code 6

The residual is in units of the reading accuracy, and f3 is the error of the predicted -3 dB point
at the right code. The fitted lag picks the same codes and moves f3 by 0.2 % at most (0.3 % on the
2.0 MHz readings). A synthetic part with an extra output pole at 20 MHz is refused with the lag
held (under another reason, see Misses), but with the lag fitted it passes and is trimmed two codes
(4.2 %) high. Held at the design value, the lag reads parts at the ends of the process spread to
within 0.6 % (the ``lag`` family below).

Residual limit
--------------

The fit weighs each reading by the reading accuracy alone, because that is the random part of
its error. The residual is judged against the reading accuracy and a model tolerance of 0.035 dB
and 0.2 deg rms (``MODEL_DB_RMS``, ``MODEL_DEG_RMS``), added in quadrature. The part is refused
when the rms residual in these units, over the readings' degrees of freedom, is above 3
(``MAX_RESIDUAL``).

The tolerance is what the lagged model misses on the extracted filter. At the tt, ss and ff
corners, read at 2.0 MHz, its rms error was 0.019, 0.013 and 0.032 dB in gain and 0.12, 0.20 and
0.09 deg in phase, 4 to 11 times the reading accuracy. These figures were taken with the geometric
code law, before the replica's compression was added to it. With the compression, and read at
1.5 MHz, the misfit falls to 0.001 to 0.012 dB and 0.03 to 0.10 deg, and the three parts land at
0.19 to 0.53 against the limit of 3 (0.34 to 0.89 at 2.0 MHz). The factor of 3 leaves room for
mismatch and for corners that have not been simulated. Without the lag, the same limit refuses tt
and ss, but ff passes at 2.3, is read 2.7 % low and is trimmed to code 8 (6 or 7 is right). At
2.0 MHz all three were refused.

The tolerance costs sensitivity, and more so at 1.5 MHz than at 2.0 MHz, because the lower tone
sees less of anything above the pole. Parts that differ from the model by less than about three
times what the transistors do are no longer refused, and their code can be off. On synthetic
parts (Q 0.70, best code 2, 16 or 29) an output pole or a zero at 30 MHz (f3 read 3.2 to 5.2 %
off) is still refused. At 40 MHz (2.4 to 4.0 % off) the part is trimmed without complaint, one
code off, and two at code 2. The 2.0 MHz tone refused these parts. An output pole at 60 MHz (f3 1.7 to
2.7 % low), a zero at 100 MHz (1.0 to 1.6 % high) or a cell pole at 100 MHz that stays put (1.7
to 2.0 % low) is trimmed at either tone.

Note that ``Trim.residual`` stays in units of the reading accuracy alone, so a part with exactly
the model's shape reads about 1 there, and the transistor parts read 2.0 to 5.6.

Reading accuracy
----------------

The procedure needs readings good to 0.003 dB rms in gain and 0.02 deg rms in phase
(``READING_DB_RMS`` and ``READING_DEG_RMS``). Each is about 0.035 % of the ratio. At this accuracy
the predicted -3 dB point scatters by 0.042 % rms (at most 0.17 % in 1000 draws on the 200 noisy
parts). The code is then the best one, unless the target lies within 0.25 % (``NEAR_BOUNDARY``) of
the half-step boundary between two codes. There it may be the neighbour, and the trim error is at
most half a step (1.07 %) plus 0.25 %. The 1000 draws gave no code outside that band. With twice
the noise (and the fit weighing the readings by twice the accuracy), the -3 dB point scatters by
0.083 % rms and errs by up to 0.33 %, beyond the band. No code fell outside it in 1000 draws (nor
in 4000), because that also takes a target near a boundary, so at 1.5 MHz the stated accuracy has
some margin. The transistor testbench adds noise of exactly the stated size with a fixed seed
(``production.add_noise``).

Fixed errors of the tester's reading path act differently. A gain error common to all codes is
read as G and moves nothing else. A phase error common to all codes, such as a delay between the
input and output paths, does not show in the residual. It biases the -3 dB point by about 1.4 %
per degree. The two paths must therefore match to a few hundredths of a degree, about 40 ps at
1.5 MHz, or be calibrated to that.

Tone frequency
--------------

The tone sits at 1.5 MHz, a quarter below the target. It was at 2.0 MHz before, so that the part
was read where its code is decided. Two results moved it.

The population testbench at tt (source model, ``signoff sim signoff/wheeltrim.toml population
--corner tt --samples 0`` at commit ddea251) trims its 200 parts from their own simulated tone
readings with the stated reading noise and judges them from -40 to 125 C and 3.0 to 3.6 V:

.. list-table::
   :header-rows: 1

   * - trim
     - parts within 1.92 to 2.08 MHz
     - spread at 27 C and 3.3 V (sigma/mean)
   * - tone at 2.0 MHz
     - 98.5 % (3 fail)
     - 0.91 %
   * - tone at 1.5 MHz
     - 99.5 %
     - 0.70 %
   * - best code from each part's own .ac
     - 100 %
     - 0.59 %

At 2.0 MHz, 57 parts were trimmed one code below the code nearest the target, 7 one above and 1 two
below. The cause is each part's own mismatch. A VDS offset of each cell and of the replica adds a
Gm error that is the same at every code, so the part's code law departs a little from the
design's. At 2.0 MHz every reading lies near the pole, and the fitted G takes this departure up.
At 1.5 MHz the readings reach further down the slope, where G and the pole frequency are told
apart better.

The extracted filter agrees. Read by ngspice .ac at 27 C and 3.3 V, tt, ss and ff all get their
right codes at either tone, and at 1.5 MHz the fit is closer to the transistors (residual 2.0 to
5.6 against 3.5 to 9.5, see Transistor parts).

Reading noise does not decide between the tones. On a part with exactly the model's shape the
-3 dB point scatters about 0.039 % rms at 1.5 MHz, against 0.037 % at 1.0 MHz and 0.049 % at
2.0 MHz. The lower tone has two costs. First, a cell pole that stays put while the code moves f0
(the ``excess`` family) makes Q move with the code. Every tone reads such parts low, and the lower
the tone, the more so. At 1.5 MHz the error is 0.77 to 0.84 times that at 1.0 MHz but 1.3 to 1.4
times that at 2.0 MHz, and the residual is about half that at 2.0 MHz. Of the nine such parts, two
are trimmed one code high at 1.5 MHz, one at 2.0 MHz and three at 1.0 MHz. Second, the residual
check is less sensitive to an output pole or a zero (see Residual limit).

Transistor parts
----------------

The extracted filter was read by ngspice .ac at 27 C and 3.3 V at the five trim codes, at the tt,
ss and ff process corners, once at the 1.5 MHz tone and once at 2.0 MHz. The right codes come from
.ac sweeps of the -3 dB point. At ff the target lies at the boundary between codes 6 and 7
(1.02 % above code 6, 1.08 % below code 7), so either is taken. The readings and the swept -3 dB
points are typed into ``tests/cases/trim/transistor.json``, a file written by hand, with each
part's tone. The 2.0 MHz parts are kept as a second set, read with their tone passed explicitly.
``python3 scripts/trim_cases.py --table`` prints this table:

.. list-table::
   :header-rows: 1

   * - corner
     - tone
     - right code
     - predicted f3
     - true f3
     - error
     - code
   * - tt
     - 1.5 MHz
     - 16
     - 2.0085 MHz
     - 2.0028 MHz
     - +0.29 %
     - 16
   * - ss
     - 1.5 MHz
     - 25
     - 2.0146 MHz
     - 2.0098 MHz
     - +0.24 %
     - 25
   * - ff
     - 1.5 MHz
     - 6 or 7
     - 1.9906 MHz
     - 1.9906 MHz
     - -0.00 %
     - 6
   * - tt
     - 2.0 MHz
     - 16
     - 2.0079 MHz
     - 2.0028 MHz
     - +0.26 %
     - 16
   * - ss
     - 2.0 MHz
     - 25
     - 2.0050 MHz
     - 2.0098 MHz
     - -0.24 %
     - 25
   * - ff
     - 2.0 MHz
     - 6 or 7
     - 1.9957 MHz
     - 1.9906 MHz
     - +0.25 %
     - 6

All six pass the residual check and get their right codes. At 1.5 MHz the fitted passband gains
are -0.044, -0.028 and -0.054 dB and the fitted Q of tt is 0.7156 (tt reads -0.04 dB at 1 kHz on
the .ac sweep). Over the swept codes the predicted -3 dB points lie within -0.14 to +0.37 % of the
true ones (-0.62 to +0.34 % at 2.0 MHz). Before the replica's compression was added to the code
law, tt and ss read at 2.0 MHz were trimmed one code high (17 and 26), because the fit put G 0.08
to 0.14 dB too high and read every -3 dB point 0.7 to 1.5 % low. The plain biquad (no lag,
geometric law) reads the three -3 dB points -1.82, -0.76 and -3.14 % off at 1.5 MHz (-0.35, +0.79
and -1.75 % at 2.0 MHz), with a residual of 31 to 52 times the reading accuracy (57 to 82 at
2.0 MHz).

The trim testbench reads the same parts in the sign-off, with the reading noise added, at every
corner and mismatch sample (see the README's results).

Synthetic results
-----------------

``scripts/trim_cases.py`` writes the synthetic cases into ``tests/cases/trim/cases.json``, with
fixed seeds, and ``tests/test_production_trim.py`` checks them and the transistor parts
(``python3 -m pytest -q tests/test_production_trim.py``). Every synthetic part carries the design
lag, scaled with f0 as on the transistors, unless its family says otherwise. The generator finds
each expected code from the exact response. It solves for the -3 dB point of every code
numerically and takes the code nearest the target. It does not use the procedure. The families:

* gain: G from -0.5 to +0.5 dB;
* q: Q from 0.68 to 0.78;
* reach: each code 0 to 31 as the answer, and both ends of the reach;
* boundary: targets just either side of the boundary between two codes;
* random: 40 parts drawn at random;
* counter: the counter-example parts;
* noisy: 200 random parts read with the stated noise. These pass when the code is the best or the
  near-boundary neighbour;
* lag: cells lagging by 0.028, 0.032 and 0.036 in place of the design's 0.035;
* excess: cells with a pole of their own at 1000, 400 and 200 MHz besides the design lag, each
  part read at 1.5 MHz and, for comparison, at 1.0 and 2.0 MHz;
* refusal: each cause of refusal.

The table:

.. list-table::
   :header-rows: 1

   * - family
     - cases
     - outcomes
   * - gain
     - 11
     - 11 exact
   * - q
     - 10
     - 10 exact
   * - reach
     - 34
     - 34 exact
   * - boundary
     - 6
     - 6 exact
   * - random
     - 40
     - 40 exact
   * - counter
     - 3
     - 3 exact
   * - noisy
     - 200
     - 196 exact, 4 neighbour
   * - lag
     - 9
     - 9 exact
   * - excess
     - 9
     - 7 exact, 2 wrong code 3
   * - excess, 1 MHz tone
     - 9
     - 6 exact, 2 wrong code 3, 1 wrong code 17
   * - excess, 2 MHz tone
     - 9
     - 8 exact, 1 wrong code 3
   * - refusal
     - 22
     - 21 refused as expected, 1 refused (code_law)
   * - all
     - 362
     - 330 exact, 21 refused as expected, 5 wrong code 3, 4 neighbour, 1 wrong code 17, 1 refused (code_law)

With exact readings, the tests also check the fitted G to 1e-6 dB, Q to 1e-7, and f0 and f3 of
every code to 1e-7. Of the 101 cases with exact readings in the families gain, q, reach, boundary
and random, 95 fail if the procedure uses f0 in place of f3, and all 101 if it uses the code law
with the wrong sign.

Misses
------

The following cases stay in the tests as expected failures:

.. list-table::
   :header-rows: 1

   * - case
     - outcome
     - reason
   * - excess_400MHz_code02
     - code 3 for 2
     - A cell pole at 400 MHz that stays put lies within the model tolerance, and the fit reads f3
       0.5 % low.
   * - excess_200MHz_code02
     - code 3 for 2
     - As above with a cell pole at 200 MHz and f3 read 1.0 % low.
   * - excess_200MHz_code02_tone2MHz
     - code 3 for 2
     - As above at the 2.0 MHz tone, with f3 read 0.8 % low.
   * - excess_400MHz_code02_tone1MHz
     - code 3 for 2
     - As above at the 1.0 MHz tone, with a cell pole at 400 MHz and f3 read 0.6 % low.
   * - excess_200MHz_code02_tone1MHz, excess_200MHz_code16_tone1MHz
     - code 3 for 2, code 17 for 16
     - As above at the 1.0 MHz tone, with f3 read 1.2 % low.
   * - refuse_output_pole_20MHz
     - refused as ``code_law``, not ``not_biquad``
     - The pole adds the same 4.3 deg at the tone at every code, and a free ratio per code takes it
       up within the model tolerance. The part is still refused.
