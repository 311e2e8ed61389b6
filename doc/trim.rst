Production trim
===============

The filter's cutoff is trimmed once, on the tester, at 27 C and 3.3 V, by the 5-bit code of the
resistor-string DAC. A tester cannot sweep a response at every code, so the production procedure in
``wheeltrim/production.py`` finds the code from one tone, read at the codes that the procedure asks
for. The trim and thd testbenches trim every corner and mismatch sample this way
(``wheeltrim/trim.py``). A single-frequency ac analysis of the whole filter stands for the tester's
reading at each code, and reading noise of the stated accuracy is added from a generator seeded by
the sample. The population testbench trims its model parts the same way.

What the tester does
--------------------

1. Hold the part at 27 C and 3.3 V and apply one sine tone at 0.5 MHz, 0.2 V peak differential (half
   of the 0.8 Vpp full scale).
2. At each code that ``production.next_codes(readings)`` names, read the complex ratio of the output
   tone to the input tone as gain (dB) and phase (degrees), and the output tone's peak level. Each is a
   ``production.Reading(code, gain_db, phase_deg, peak)``. The first pass reads codes 0, 8, 16, 24 and
   31. Each later pass reads the code that the readings so far point at and its two neighbours, until
   the chosen code's neighbours have been read, at most three passes in all. Most parts need two passes
   and seven or eight codes.
3. When ``next_codes`` returns nothing, call ``production.choose(readings)``. It returns a ``Trim``
   with the code to write, the part's gain and Q at that code, and the pole frequency and predicted
   -3 dB point of all 32 codes. If it raises ``TrimRefused``, the part is not trimmed, and ``reason``
   names the cause. ``production.trim(read)`` runs the whole program for a ``read(codes)`` function.

The target is 2.008 MHz. A part trimmed at 27 C and 3.3 V drifts by +1.27 to +2.09 % to its highest
point over -40 to 125 C and 3.0 to 3.6 V and by -1.95 to -2.88 % to its lowest, over the five sign-off
corners and the sign-off's eight mismatch samples (``signoff sim signoff/wheeltrim.toml trim -j 6`` at
7e29f75, extracted core). The mean drift, +1.57 % up and -2.35 % down, is centred by a target 0.39 %
above 2.0 MHz. The 60 mismatch draws of ``make mismatch`` check the centring (doc/mismatch.rst).

What the procedure does
-----------------------

We model the filter as a biquad whose four cells each lag a little. With x = f/f0 and
L = 1/(1 + j x kappa) the lag of one cell,

    H = G L^2 / (L^2 - x^2 + j x L/Q).

At every code the part has its own G, f0, Q and lag. One tone at one frequency cannot find all four
at each code, and it cannot tell a gain that changes from code to code from a change of Q or of the
pole frequency's law. The first procedure imposed one G and one Q on every code and the design's code
law, and mismatched parts, whose law bends and whose gain tilts over the codes, came out a code off
with a fitted gain 0.1 dB wrong (doc/failures.rst). So the procedure now reads each part against the
design's own shape, and gives the part only the freedom that its offsets have.

The design shape (``production.DESIGN``) is the extracted filter without mismatch at the ss, tt and
ff process corners with their passives. A tone sweep at every code (``make trim-design``, below) is
fitted code by code with the lagged biquad, the gain held at the 1 kHz gain, and each of Q, the lag,
the 1 kHz gain and the bend of the pole frequency's law becomes a straight line in
kappa = k(code)/k(mid) - 1. The bias is what the lagged biquad's -3 dB point misses the .ac cutoff by
(0.10 to 0.12 %). A part is placed between the three corners by its own pole frequency at mid-code.

A part's offsets (the cells' and the replica's VDS and threshold offsets) change its Gm by a voltage
over Vprog, and Vprog goes as k. So a part's deviation from the nominal at any code is its deviation
at mid-code times k(code)/k(mid), and its gain tilt, Q tilt and law bend are tied to how far its
gain, Q and pole frequency sit from the nominal. The fit has six unknowns: the part's nominal gain
and Q, its pole frequency at mid-code, and three deviations (gain against G1 and G2, Q against the
other cells, and the law bend of the cells against the replica). Each deviation has a Gaussian prior
with the spread of 24 transistor mismatch samples at tt (0.34 %, 0.28 % and 0.0084 per unit kappa,
from .ac sweeps of every code with the tone sweep's decks, seed 500),
and the nominal gain and Q have what the offsets leave of them (0.006 dB and 0.0006). The readings
are weighed by the reading accuracy. The code is then chosen on the predicted -3 dB point.

The tone sits at 0.5 MHz, well below the pole. On the 12 tt mismatch samples of the transistor test
parts, each read once exactly and three times with reading noise, the predicted -3 dB point at the
best code is off by 0.07 % rms at 0.5 MHz, 0.11 % at 1.0 MHz and 0.18 % at 1.5 MHz (the same design
shape at each tone). The low tone reads the gain, which sets the -3 dB reference, with the least help
from the model. The tone was chosen on these figures, so these parts are not an independent check of
it. The 60 draws of ``make mismatch`` are.

``choose`` refuses, with ``TrimRefused`` (a ``ValueError``) and no code, when:

* a first-pass code or a code of a later pass is missing, or a code is read twice
  (``too_few_codes``);
* a reading is missing or not a number, or the tone reads below -20 dB of the input at gain or peak
  (``missing_tone``);
* an output peak is at or above the full scale, 0.4 V by default (``clipped``);
* the readings do not move with the code (``no_code_response``);
* the fit fails and a plain lagged biquad with a free ratio per code fits, with a ratio more than
  0.4 of a step away from the DAC's, such as the wrong sign or half or twice the step (``code_law``);
* the readings miss the fit by more than three times the reading accuracy and a model tolerance
  (0.01 dB, 0.06 deg) together, so the part is not the design's shape (``not_biquad``);
* the fit lands more than four sigma from the design's spread, for example a passband gain 0.3 dB
  off, a Q of 0.78, or an extra pole or zero that the fit takes up with such values
  (``unlike_design``);
* the target lies more than half a step beyond code 0's or code 31's -3 dB point
  (``out_of_reach``).

Accuracy
--------

Transistor parts. The tone sweeps of ``make trim-design`` at d63b613 (the follower cascode M11 in
every cell) hold 33 parts of the extracted filter at 27 C and 3.3 V, typed into
``tests/cases/trim/transistor.json`` by ``scripts/trim_design.py``. Read with exact readings (no
reading noise), 31 parts get the code whose .ac cutoff lies nearest the target, and two take its
neighbour:

.. list-table::
   :header-rows: 1

   * - parts
     - count
     - code errors
     - error of the predicted -3 dB point at the best code
   * - nominal ss, tt, ff
     - 3
     - 0
     - -0.017 to +0.004 %
   * - mismatch at tt, seed 700
     - 12
     - 2
     - -0.127 to +0.046 %
   * - mismatch at ss and ff, seed 600
     - 12
     - 0
     - -0.033 to +0.048 %
   * - crossings of MOS and passive corners
     - 6
     - 0
     - -0.552 to +0.535 %

``python3 scripts/trim_cases.py --table`` prints each part with the codes it read. The two code
errors (samples 7000005 and 7000008) are parts whose target lies within 0.03 % of the boundary
between two codes, so a read error of 0.06 and 0.03 % picks the neighbour, 0.06 % farther from the
target. The tests accept a neighbour within the stated accuracy of a boundary. With the sweeps at
e242791, before M11, all 33 parts got their best code. The crossings
(ss MOS with fast passives, ff MOS with slow passives, sf, fs, tt with slow and with fast passives)
are read up to 0.55 % off, because the design shape follows the sign-off corners, where MOS and
passives move together. At a crossing the cells' lag at that pole frequency differs from the design's
by up to 0.004, and one tone cannot read the lag (see Limits). Their codes were right here because
none of them lay near a boundary.

Reading noise. At the stated accuracy (0.003 dB and 0.02 deg rms) the predicted -3 dB point of a part
of the design's shape scatters by 0.040 % rms, at most 0.13 % in 192 draws.

Synthetic parts. ``scripts/trim_cases.py`` writes ``tests/cases/trim/cases.json``: each part's readings
at every code, from which the tests read what the procedure asks for. A part follows the design shape
at its own pole frequency with the offsets and extra features of its family. Its expected code comes
from root searches on its exact response. The families are the design's own shape with every code as
the answer, targets either side of a boundary, 60 parts with offsets drawn from their spread and exact
readings, 200 such parts with reading noise, counter-examples, the lag moved by a MOS corner, a cell
pole that stays put, and each refusal. ``python3 -m pytest -q tests/test_production_trim.py`` checks
them:

.. list-table::
   :header-rows: 1

   * - family
     - cases
     - outcomes
   * - design
     - 34
     - 34 exact
   * - boundary
     - 6
     - 6 exact
   * - mismatch
     - 60
     - 59 exact, 1 neighbour
   * - counter
     - 3
     - 3 exact
   * - noisy
     - 200
     - 189 exact, 10 neighbour, 1 refused at the end of the reach
   * - process
     - 24
     - 18 exact, 6 a code off
   * - excess
     - 9
     - 6 exact, 3 a code off
   * - refusal
     - 20
     - 20 refused as expected

A neighbour is the next code with the target within 0.25 % of their boundary. On the mismatch and
noisy families the predicted -3 dB point at the best code is good to 0.08 % rms and 0.24 % at most.
The design's own shape is read to 1e-7. The counter-examples are parts whose law bends by three sigma
and whose gain tilts by two: a fit with one gain and the design's law puts each a code off, and the
procedure does not.

The trim testbench prints each part's code error: the chosen code less the code among it and its
neighbours whose .ac cutoff at 27 C and 3.3 V lies nearest the target (rows trim_code_error and
trim_code_error_mismatch). The README gives the sign-off's figures and doc/mismatch.rst those of 60
draws.

Limits
------

The misses below stay in the tests as expected failures.

.. list-table::
   :header-rows: 1

   * - cases
     - outcome
     - reason
   * - lag_-0.004 at codes 6, 16, 25, target 0.3 step below the code; lag_+0.004, 0.3 step above
     - a code off
     - The lag that a MOS corner gives at another corner's pole frequency is not in the design shape,
       and the -3 dB point is read 0.57 % off. The lag cannot be fitted: with the lag free, the
       mismatched transistor parts scattered by 0.16 to 0.23 % in place of 0.07 % (doc/failures.rst).
   * - excess_400MHz_code02, excess_200MHz_code02, excess_200MHz_code16
     - a code off
     - A cell pole at 400 or 200 MHz that stays put while the code moves f0 lies within the model
       tolerance, and the -3 dB point is read 0.7 to 1.4 % low.

The same limit shows in the model population with process drawn from the kit's statistics
(doc/population.rst): 21 of 200 parts are a code off, at most 0.70 % farther from the target than
their best code, against 2 of 200 (0.10 %) when every part sits on typical process.

A gain error common to every code is read as the nominal gain. A phase error common to every code,
such as a delay between the tester's input and output paths, biases the -3 dB point. The two paths
must match to a few hundredths of a degree at 0.5 MHz (about 100 ps), or be calibrated to that.

The design shape
----------------

``make trim-design`` runs ``benches/tone_sweep.py`` (the tone at 0.5 to 2.0 MHz in 0.25 MHz steps and
the .ac cutoff at every code, 27 C and 3.3 V) from ``records/trim_design.toml`` at nine nominal
corners of process and passives, on 12 mismatch samples at tt (seed 700) and on 6 each at ss and ff
(seed 600). ``scripts/trim_design.py`` prints ``production.DESIGN`` from the ss, tt and ff nominal
parts and rewrites ``tests/cases/trim/transistor.json``. A test checks that the table equals the one
the file's nominal parts give. Rerun it after any change to the circuit or the layout.

The design shape in the product was made at d63b613, with gm_cell and cmff extracted and the other
blocks as schematics. With every leaf block drawn and extracted, ``make trim-design`` has not been
rerun yet. The production trim with the old shape gives every sign-off corner and every mismatch
sample of CI the code nearest the target (rows trim_code_error and trim_code_error_mismatch), but 3
of the 60 draws of ``make mismatch`` at 1bffe33 take the code above, each within 0.07 % of the
boundary between two codes, with the prediction at the chosen code 0.05 to 0.11 % low on all three
(doc/mismatch.rst). One direction on all three points at the shape. The configuration reads every
drawn block's extraction, so the next run of ``make trim-design`` refits the shape to the drawn
filter; that miss is in the pending list.
