wheeltrim-gmc datasheet
=======================

wheeltrim-gmc is a second-order gm-C low-pass filter for the ADC input of an automotive sensor
interface on IHP SG13G2. Its -3 dB cutoff is set to 2.0 MHz by a 5-bit trim code written once at
27 C and 3.3 V, and a constant-Gm tuning loop holds it within 4 % from -40 to 125 C and from 3.0 to
3.6 V. It takes a differential input with its common mode at vcm and drives a differential ADC
input of 0.5 pF a side. Every device is an sg13_hv MOS, a cap_cmim capacitor or an rppd resistor.

Block diagram
-------------

::

                 vrefp vrefn  trim0..4                    ibias
                   |     |      |                           |
              +----+-----+------+----+                 +----+-----+
              | trim_dac (rppd string,|                | bias_gen |--- nbias, pbias
              | two 5-bit trees)      |--- vcm         +----------+
              +--+---------------+----+
            vtp,vtn              vcm
              +--+--+     +------+------+
              |replica|-->| tune_sense  |<-- Vref/R (rppd)
              +------+    +------+------+
                                 s
                           +-----+-----+
                           | tune_amp  |--- Vprog ----------------+----------+
                           +-----------+                          |          |
                                                              +---+---+      |
                                                              | cmff  |--- pcm, ncm
                                                              +-------+      |
    inp/inn --[G1]--> n1 (C1) --[G3]--> out (C2) --> outp/outn (ADC)         |
                 ^                 |   |                                      |
                 +---[G2, crossed]-+ [G4, crossed]     every gm_cell takes Vprog, pcm
          cmfb_dda on n1 and on out drive the M4 loads of their cells

The four transconductors (gm_cell) are pseudo-differential pairs whose input devices work in
triode at VDS = Vprog, held by FVF-regulated cascodes, so each Gm is beta Vprog. The tuning loop
drives Vprog until a quarter-width replica, driven by k Vref from the trim DAC, carries Vref/R.
Each Gm is then 1/(k R) times the width ratio, and the cutoff follows 1/(R C) and the code. A
common-mode feedforward branch (cmff) sets each cell's load current, and a
differential-difference amplifier on each integrator corrects the rest of the common mode.
The design is described in the design notes (doc/design.rst).

Pins
----

============  =========  ===========================  =============================================
pin           direction  level                        function
============  =========  ===========================  =============================================
vdd, vss      supply     3.0 to 3.6 V                 supply and ground
inp, inn      input      vcm +- 50 mV common mode     signal, 0.8 Vpp differential full scale
outp, outn    output     vcm common mode              to the ADC, 0.5 pF a side, no DC load
vrefp, vrefn  input      2.15 V and 1.15 V            reference from a buffer, 22 uA and 12 uA
vcm           output     (vrefp + vrefn)/2            common-mode reference, gate loads only
ibias         input      10 uA into the pin           bias current
trim0..trim4  input      0 or vdd, static             trim code, trim0 is the LSB
============  =========  ===========================  =============================================

The macro has no logic and no clock. The trim pins are static levels from the chip's trim
register, which the tester writes once, and the DAC's own inverters make their complements. The
sign-off's logic checks (a reset test in Icarus and the OpenROAD flow with its slack at slow and
fast corners) judge synthesised logic, and there is none here to judge.

Operating conditions
--------------------

======================  =======================================================
condition               range
======================  =======================================================
supply                  3.0 to 3.6 V
temperature             -40 to 125 C
trim                    once at 27 C and 3.3 V
source                  100 Ohm a side, common mode at vcm
load                    0.5 pF a side
reference               Vref = vrefp - vrefn = 1.0 V, 50 Ohm source
======================  =======================================================

Electrical characteristics
--------------------------

The table below is every row of the specification and of the project's design review, as the
sign-off run named in its first line judged it. "typical (tt)" is the tt corner (3.3 V, 27 C,
typical passives). "over the run" covers the five corners (tt, ss_cold, ss_hot, ff_cold, ff_hot,
where slow MOS run at 3.0 V with slow passives and fast MOS at 3.6 V with fast passives, each at
-40 and 125 C) and, for rows named _mismatch, the fixed-seed mismatch samples at tt. Rows judged
after trim use the code that the production trim picked from the part's own tone readings. The
source says what was simulated: "extracted core" is the filter with every leaf block extracted from
its layout (capacitance only, fingers joined) and the top level's estimated wire loads, and "model"
is the Verilog-A model with parameters from block simulations of the extracted gm_cell.

.. include:: datasheet_table.rst

Cutoff before and after trim
----------------------------

Before trim, at mid-code (16), the cutoff follows the passives: 2.005 MHz at tt and 1.63 to
2.49 MHz over the corners, with a mismatch spread (sigma/mean, 8 samples at tt) of 1.07 %. The
untrimmed differential output offset spans -5.4 to +9.8 mV at mean -+ 3 sigma (8 samples). After
trim at 27 C and 3.3 V, the cutoff lies within 1.940 to 2.043 MHz at every corner, at 3.0 and 3.6 V
and at -40, 27 and 125 C, and within 1.938 to 2.052 MHz over the 8 mismatch samples, each on the code
nearest the target. These come from the run named in the table above. On 60 mismatch draws at tt
(``make mismatch`` at 1bffe33, doc/mismatch.rst) the trimmed cutoff spans 1.9379 to 2.0621 MHz, and 3
parts, each within 0.07 % of a code boundary, take the code above the nearest one. Of a population of
200 model parts with process drawn from the kit's statistics and their own mismatch, 30 % lie within
2.0 MHz +-4 % over temperature and supply at mid-code and 100 % after the production trim (17 % and
88 % within +-3 %; the population testbench in the run named in the table, described in
doc/population.rst).

Production trim
---------------

The tester applies a 0.2 V peak differential tone at 0.5 MHz at 27 C and 3.3 V and reads the gain
and phase of the output tone at the codes that ``wheeltrim.production.next_codes`` names: codes 0,
8, 16, 24 and 31 first, then the candidate code and its two neighbours, seven or eight codes in all.
``wheeltrim.production.choose`` reads the part against the extracted filter's own shape, with the
part's gain, Q and code law moved by its offsets, and returns the code whose -3 dB point lies nearest
2.008 MHz, or refuses the part. ``wheeltrim.production.trim`` runs the whole program for a tester's
read function. The readings must be good to 0.003 dB and 0.02 deg rms, and the input and output paths
must match in phase to a few hundredths of a degree. On 60 mismatch draws at tt with every block
drawn, 57 parts got the code nearest the target and 3 near a code boundary the code above, with the
design shape of the filter before the blocks were drawn (doc/mismatch.rst, doc/trim.rst). At crossings
of the MOS and passive corners the -3 dB point is read up to 0.55 % off, which can put a part near a
code boundary one code off (doc/trim.rst).

Plots
-----

The plots are drawn by ``scripts/plot_datasheet.py`` from the same sign-off run as the table, at
tt unless they say otherwise. The cutoff against code is the exception. Its line is the model's
cutoff at every code from the one card of the tt corner, and its points are the extracted core at
codes 0, 8, 16, 24 and 31, both from the model testbench at tt in the same sign-off run. In the trimmed cutoff against temperature, ss_cold and
ss_hot coincide, because both trim the same process at 27 C and are judged at the same temperatures
and supplies (and so do ff_cold and ff_hot). The model's trimmed cutoff from -40 to 125 C in 15 C steps
and its THD against output swing are records of ``make records`` (doc/records.rst).

.. image:: plots/response.png
.. image:: plots/cutoff_code.png
.. image:: plots/thd_spectrum.png
.. image:: plots/noise.png
.. image:: plots/cutoff_corners.png
.. image:: plots/cutoff_temperature.png
.. image:: plots/population.png

Layout
------

Every leaf block is drawn by ``layout/core.py``, passes DRC and LVS in its own sign-off, and is
extracted into every filter testbench (doc/layout.rst). The blocks' areas (bounding boxes, signoff's
BLOCK.area_um2) are gm_cell 30,095 um2, cmff 12,304, gm_replica 11,014, cmfb_dda 4,702, tune_amp
9,382, tune_sense 5,326, bias_gen 2,893, trim_dac 12,921 and int_caps 23,406 um2. The macro uses four
gm_cell and two cmfb_dda, so its blocks cover 207,030 um2 before the top level, with the lag
capacitors (about 8,500 um2), is placed and wired. The macro's own outline is not known until then.

.. image:: ../layout/gm_cell.png
.. image:: ../layout/cmff.png
.. image:: ../layout/gm_replica.png
.. image:: ../layout/cmfb_dda.png
.. image:: ../layout/tune_amp.png
.. image:: ../layout/tune_sense.png
.. image:: ../layout/bias_gen.png
.. image:: ../layout/trim_dac.png
.. image:: ../layout/int_caps.png
