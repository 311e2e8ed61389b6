Production trim
===============

The filter's cutoff is trimmed once, on the tester, at 27 C and 3.3 V, by the 5-bit code of the
resistor-string DAC. The trim testbench still finds the code by searching on the -3 dB point of an
ac analysis (``wheeltrim/trim.py``). A tester cannot sweep a response at every code, so the
production procedure in ``wheeltrim/production.py`` finds the code from one tone read at five
codes. The testbenches do not use it yet.

What the tester does
--------------------

1. Hold the part at 27 C and 3.3 V and apply one sine tone at 2.0 MHz, 0.2 V peak differential
   (half of the 0.8 Vpp full scale).
2. At codes 0, 8, 16, 24 and 31, read the complex ratio of the output tone to the input tone as
   gain (dB) and phase (degrees), and the output tone's peak level. Each is a
   ``production.Reading(code, gain_db, phase_deg, peak)``.
3. Call ``production.choose(readings)``. It returns a ``Trim`` with the code to write, the fitted
   passband gain and Q, and the pole frequency and predicted -3 dB point of all 32 codes. If it
   raises ``TrimRefused``, the part is not trimmed. ``reason`` then names the cause.

What the procedure does
-----------------------

The filter is a biquad, H(s) = G w0^2 / (s^2 + s w0/Q + w0^2). Its pole frequency follows the DAC's
tap law: Gm is proportional to 1/k(code) with k(code) = 0.5 * 1.0215^(15.5 - code), so f0 rises by
2.15 % per code. The law is imported from the DAC's netlist generator, so the two cannot drift apart.
Only three numbers are unknown: G, f0 at one code, and Q. ``fit`` solves for all three together by
least squares on the gain and phase of every reading, each weighed by the reading accuracy below.

The code is then chosen on the -3 dB point, not on f0:
f3 = f0 * sqrt(1 - 1/(2Q^2) + sqrt((1 - 1/(2Q^2))^2 + 1)). Q is about 0.733 at typical and 0.755
at one corner, not 0.707, so f3 lies 3.5 to 6.3 % above f0. ``choose`` takes the code whose
predicted f3 lies nearest the 2.011 MHz target on a log scale.

Two simpler ways trim parts high, and the tests keep both as counter-examples:

* Taking the code at which the tone at the target frequency reads -3 dB ignores G. A part whose
  passband gain is -0.3 dB is then trimmed 3.3 % high (the next code up, 2.3 % above the target).
* Fitting a Butterworth shape (Q held at 0.707, f3 = f0) reads the real Q as passband gain:
  +0.29 dB at Q 0.733 and +0.44 dB at Q 0.755. It lands two codes high (4.5 %) and three codes
  high (6.2 %). The fit lands on the best code in both cases.

``choose`` refuses, with ``TrimRefused`` (a ``ValueError``) and no code, when:

* fewer than four codes are read, or they span fewer than 16 codes, or a code is read twice
  (``too_few_codes``);
* a reading is missing or not a number, or the tone reads below -20 dB of the input, at gain or
  peak. The lowest response at the tone anywhere in the reach is about -13 dB (``missing_tone``);
* an output peak is at or above the full scale, 0.4 V by default (``clipped``);
* the readings do not move with the code (``no_code_response``), or f0 moves by another law,
  such as the wrong sign or half or twice the step (``code_law``). Both are found by refitting
  with the ratio per code left free;
* the rms residual of the fit is more than 3 times the reading accuracy, so the part is not a
  biquad (``not_biquad``);
* the target lies outside the reach, that is, more than half a step below code 0's f3 or above
  code 31's f3 (``out_of_reach``).

Reading accuracy
----------------

The procedure needs readings good to 0.003 dB rms in gain and 0.02 deg rms in phase
(``READING_DB_RMS`` and ``READING_DEG_RMS``). Each is about 0.035 % of the ratio. At this accuracy
the predicted -3 dB point scatters by 0.055 % rms (at most 0.23 % in 1000 draws on the 200 noisy
parts). The code is then the best one, unless the target lies within 0.25 % (``NEAR_BOUNDARY``) of
the half-step boundary between two codes. There it may be the neighbour, and the trim error is at
most half a step (1.07 %) plus 0.25 %. The 1000 draws gave no code outside that band. With twice
the noise (and the fit weighing the readings by twice the accuracy), one of 1000 draws fell outside
the band and the -3 dB point erred by up to 0.43 %. The transistor testbench adds noise of exactly
the stated size with a fixed seed (``production.add_noise``).

Fixed errors of the tester's reading path act differently. A gain error common to all codes is
read as G and moves nothing else. A phase error common to all codes, such as a delay between the
input and output paths, does not show in the residual. It biases the -3 dB point by about 1.1 %
per degree. The two paths must therefore match to a few hundredths of a degree, about 30 ps at
2 MHz, or be calibrated to that.

Why 2.0 MHz
-----------

On a perfect biquad, a 1.0 MHz tone would scatter the -3 dB point a little less (0.04 % against
0.055 % rms). The tone is placed at the target instead. There the part is read where its code is
decided, and a part that is not quite a biquad shows in the residual. The synthetic cases model
this with cells whose Gm has a pole of its own (excess phase), fixed while the code moves f0, so
that Q moves with the code. At 2.0 MHz such parts are trimmed to the best code or refused. At
1.0 MHz, three of the nine are trimmed one code high without complaint.

This is also the procedure's main open point. The design notes (section Signal path) keep C2 a
little under half of C1 because the transconductors' excess phase adds Q. If that excess phase
comes from poles that stay put while the code moves Gm, real parts may be refused as not biquads.
The synthetic model refuses two of three such parts with a cell pole at 400 MHz, and all three at
200 MHz. The transistor
testbench will show whether real parts pass the residual check. If they do not, the model needs a
term for Q moving with the code.

Synthetic results
-----------------

``scripts/trim_cases.py`` writes the cases into ``tests/cases/trim/cases.json``, with fixed seeds,
and ``tests/test_production_trim.py`` checks them (``python3 -m pytest -q
tests/test_production_trim.py``). The generator finds each expected code from the exact response:
it solves for the -3 dB point of every code numerically and takes the code nearest the target. It
does not use the procedure. The families:

* gain: G from -0.5 to +0.5 dB;
* q: Q from 0.68 to 0.78;
* reach: each code 0 to 31 as the answer, and both ends of the reach;
* boundary: targets just either side of the boundary between two codes;
* random: 40 parts drawn at random;
* counter: the counter-example parts;
* noisy: 200 random parts read with the stated noise. These pass when the code is the best or the
  near-boundary neighbour;
* excess: cells with a pole of their own at 1000, 400 and 200 MHz, each part read at 2.0 MHz and
  at 1.0 MHz;
* refusal: each cause of refusal.

``python3 scripts/trim_cases.py --table`` prints this table:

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
   * - excess
     - 9
     - 5 refused (not_biquad), 4 exact
   * - excess, 1 MHz tone
     - 9
     - 6 exact, 2 wrong code 3, 1 wrong code 17
   * - refusal
     - 22
     - 22 refused as expected
   * - all
     - 344
     - 310 exact, 22 refused as expected, 5 refused (not_biquad), 4 neighbour, 2 wrong code 3, 1 wrong code 17

With exact readings, the tests also check the fitted G to 1e-6 dB, Q to 1e-7, and f0 and f3 of
every code to 1e-7. Of the 101 cases with exact readings in the families gain, q, reach, boundary
and random, 94 fail if the procedure uses f0 in place of f3, and all 101 if it uses the code law
with the wrong sign.

Misses
------

The following cases stay in the tests as expected failures:

.. list-table::
   :header-rows: 1

   * - case
     - outcome
     - reason
   * - excess_400MHz_code16, excess_400MHz_code29
     - refused (not_biquad), residual 3.8 and 4.6
     - A cell pole at 400 MHz, fixed while the code moves f0, makes Q move with the code. One Q for
       every code does not fit that to the reading accuracy.
   * - excess_200MHz_code02, excess_200MHz_code16, excess_200MHz_code29
     - refused (not_biquad), residual 5.5 to 9.3
     - As above, with a cell pole at 200 MHz.
   * - excess_400MHz_code02_tone1MHz
     - code 3 for 2
     - At 1.0 MHz the cell pole hardly shows in the residual, and the fit reads f3 0.6 % low.
   * - excess_200MHz_code02_tone1MHz, excess_200MHz_code16_tone1MHz
     - code 3 for 2, code 17 for 16
     - As above, with f3 read 1.2 % low.
