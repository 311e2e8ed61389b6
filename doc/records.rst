Model records
=============

The Verilog-A model of the filter runs in seconds where the transistor filter takes minutes, so it
carries the records that are too long for CI: THD over a range of output swings, a spectrum of many
periods and the trimmed cutoff at every temperature and supply. Each record takes the model card of
its own condition, built from block simulations of the extracted gm_cell as the model testbench
builds it for a corner (Behavioural model, section Parameters from block simulations), and one card
serves every code read at that condition. The records below were run at b346893, before the card
covered every code. Each code then took a card of its own, with the ac point at that code's Vprog.
The model sits between the testbench's 100 Ohm driver and the 0.5 pF ADC load, as the transistor
filter does.

``make records`` runs the benches of ``records/records.toml``, which is kept out of ``signoff/`` so
that CI does not run them, writes each run's output to ``build/records_RUN.txt`` and its data to
``build/records/data``, and then draws the figures below with ``scripts/plot_records.py``. The
whole target took 6.6 minutes on this machine (394 s wall, with the layout and extraction it
depends on, and at most two ngspice runs at a time).

.. list-table::
   :header-rows: 1

   * - run
     - bench
     - corner
     - what it records
   * - amplitude.tt, amplitude.ss_hot
     - amplitude
     - tt, ss_hot
     - THD of the model from 0.2 to 1.6 Vpp differential at 200 kHz
   * - transistors.ss_hot
     - transistors
     - ss_hot
     - THD of the model against the extracted core from 0.8 to 1.6 Vpp
   * - spectrum.tt
     - spectrum
     - tt
     - 64 periods of a 0.8 Vpp tone on the model
   * - temperature.tt
     - temperature
     - tt
     - trimmed -3 dB point from -40 to 125 C at 3.0, 3.3 and 3.6 V

Every transient is the thd testbench's own, taken from that testbench: 256 samples a period, six
periods to settle, tran's largest step a quarter of the sample step, and the drive set from the
gain at 200 kHz so that the output swings the aimed Vpp. The records are measured with the
project's coherent-sampling DFT, which refuses a record that has not settled. The model decks
include no corner header, so the model's transients run at the sign-off's reltol of 1e-4 with the
gear method. With these options every bin between the harmonics of the long record lies below
-190 dB.

Trim
----

Each record trims the model as the tester would trim a part, at 27 C and 3.3 V at the record's
process corner, with the card of that condition and with the transistor testbench's reading noise
and seed. The records below were run at b346893, when the procedure read a 1.5 MHz tone at codes 0,
8, 16, 24 and 31. They were not run again with the reworked procedure (0.5 MHz tone, read against the
transistors' design shape, Production trim notes). That procedure reads the model against the
transistors' shape, which the model misses at tt by 0.0015 in Q and 0.0019 in lag, so a record's
model part may land a code from the transistors' code, which moves its THD and cutoff figures little.

At commit b346893 the procedure accepted the model's readings and the transistors' at both corners:

=========  =================  ====================================================================
corner     filter             fit
=========  =================  ====================================================================
tt         model              G -0.061 dB, Q 0.721, residual 3.2, code 16 (predicted 2.0154 MHz)
ss_hot     model              G -0.053 dB, Q 0.706, residual 4.1, code 25 (predicted 2.0257 MHz)
ss_hot     extracted core     code 25, 2.0098 MHz at 27 C and 3.3 V on its .ac sweep
=========  =================  ====================================================================

These are the sign-off's codes at the same corners. In an earlier run (f766981), before the cells'
lag and the replica's compression were in the procedure's model, it refused all three readings as
not a biquad (residuals 76 to 88 times the reading accuracy).

THD against output swing
------------------------

This record and the next answer case P5 of the design review: a shape fitted on a small sweep
cannot show M1 leaving triode near 1.6 Vpp at ss_hot, so the model's THD is checked against the
transistors there.

.. list-table::
   :header-rows: 1

   * - output (Vpp differential)
     - THD at tt, code 16
     - THD at ss_hot, code 25
   * - 0.2
     - -87.93 dB
     - -81.22 dB
   * - 0.4
     - -75.83 dB
     - -69.11 dB
   * - 0.6
     - -68.70 dB
     - -61.96 dB
   * - 0.8
     - -63.58 dB
     - -56.81 dB
   * - 1.0
     - -59.53 dB
     - -52.75 dB
   * - 1.2
     - -56.15 dB
     - -49.38 dB
   * - 1.4
     - -53.21 dB
     - -46.48 dB
   * - 1.6
     - -50.58 dB
     - -43.95 dB

The swings between these (0.3 to 1.5 Vpp) are in the runs' output. HD3 makes up the THD to within
0.01 dB everywhere, and HD5 is at most -71.4 dB (1.6 Vpp at ss_hot). The model's HD3 rises by
12 to 13 dB for every doubling of the swing, close to the 12 dB of a pure third-order term. At 0.8 Vpp the model meets
the -46 dB limit by 17.6 dB at tt and 10.8 dB at ss_hot.

The shape fit's valid swing is the largest swing at a cell's input at which the fit stays within
1 % of the swept current. Both corners reach the end of the sweep (2.0 Vpp at the input, 1.99 Vpp
at the output after the passband gain of -0.04 dB). The next section shows that this figure does
not bound the swing at which the model's THD can be trusted.

.. image:: plots/thd_amplitude.png

The model against the extracted core at ss_hot
----------------------------------------------

A shape taken from the DC sweep of a cell may not show M1 leaving triode at 1.6 Vpp at ss_hot,
where Vprog is highest (0.629 V at code 25). We therefore ran the whole transistor filter, with
gm_cell and cmff as extracted, through the thd testbench's transient at 0.8 and 1.6 Vpp and at
three swings between, at the same code as the model.

.. list-table::
   :header-rows: 1

   * - output (Vpp)
     - model THD
     - extracted THD
     - model less extracted
     - extracted HD3
     - extracted HD5
     - model HD5
   * - 0.8
     - -56.81 dB
     - -56.94 dB
     - 0.13 dB
     - -56.95 dB
     - -91.0 dB
     - -93.8 dB
   * - 1.0
     - -52.75 dB
     - -52.76 dB
     - 0.00 dB
     - -52.76 dB
     - -82.3 dB
     - -86.3 dB
   * - 1.2
     - -49.38 dB
     - -49.19 dB
     - -0.19 dB
     - -49.21 dB
     - -72.4 dB
     - -80.2 dB
   * - 1.4
     - -46.48 dB
     - -45.11 dB
     - -1.38 dB
     - -46.16 dB
     - -53.3 dB
     - -75.3 dB
   * - 1.6
     - -43.95 dB
     - -35.50 dB
     - -8.45 dB
     - -38.77 dB
     - -39.7 dB
     - -71.4 dB

The two agree within 0.2 dB up to 1.2 Vpp. At 1.6 Vpp they disagree: the model's THD is 8.45 dB
too optimistic (-43.95 dB against -35.50 dB), and its valid swing of 1.99 Vpp does not warn of
it. The transistors' HD5 rises by 33 dB from 1.2 to 1.6 Vpp, a hard onset that the model's
polynomial does not have. HD2 of the extracted core stays below -86 dB.

The shape fit itself is not the cause. The same transfer under a sine at the cell's input, taken
from the DC sweep and from the fit at the two swept Vprog either side of 0.629 V, gives the same
harmonics. Their HD3 differ by at most 0.02 dB at every swing from 0.8 to 1.6 Vpp. The table gives
the 1.6 Vpp rows:

.. list-table::
   :header-rows: 1

   * - Vprog
     - output (Vpp)
     - HD3, sweep
     - HD3, fit
     - HD5, sweep
     - HD5, fit
   * - 0.60 V
     - 1.6
     - -38.94 dB
     - -38.94 dB
     - -78.4 dB
     - -78.3 dB
   * - 0.65 V
     - 1.6
     - -37.57 dB
     - -37.57 dB
     - -76.4 dB
     - -76.5 dB

The distortion that the model misses is therefore not in the DC sweep of one held cell. In that
sweep the cell's outputs sit at vcm and an ideal loop holds their common mode, while in the filter
every cell's outputs swing 0.4 V a side and the common-mode loops act at the tone. This record does
not separate those causes. Until the block simulations cover them, the model's THD at ss_hot is to
be used up to 1.2 Vpp only, and its valid swing is not a bound on THD. The limit of -46 dB is set
at 0.8 Vpp, where model and transistors agree within 0.13 dB.

Long spectrum at tt
-------------------

The model at tt, code 16, was run for 64 periods of a 0.8 Vpp tone after six periods of settling,
16384 samples with a bin of 3.125 kHz.

=====================================  ==============
figure                                 value
=====================================  ==============
output                                 0.800 Vpp
HD2                                    -197.2 dB
HD3                                    -63.58 dB
THD                                    -63.58 dB
noise floor, mean of a bin             -197.2 dB
=====================================  ==============

The noise floor is the mean power of the bins that hold neither DC nor a harmonic, relative to the
tone. The model has no noise and is odd in its input, so HD2 and the floor are what the
integration leaves. HD3 of the 64-period record matches the 4-period one above to 0.01 dB.

.. image:: plots/spectrum.png

Trimmed cutoff over temperature and supply
------------------------------------------

The model at tt, trimmed to code 16 at 27 C and 3.3 V, took a card at every temperature and supply
below. Each point is the -3 dB point relative to the gain at 1 kHz.

=============  ============  ============  ============
temperature    3.0 V         3.3 V         3.6 V
=============  ============  ============  ============
-40 C          2.0355 MHz    2.0368 MHz    2.0376 MHz
-25 C          2.0290 MHz    2.0302 MHz    2.0311 MHz
-10 C          2.0225 MHz    2.0237 MHz    2.0247 MHz
5 C            2.0157 MHz    2.0171 MHz    2.0181 MHz
20 C           2.0090 MHz    2.0105 MHz    2.0114 MHz
27 C           2.0058 MHz    2.0073 MHz    2.0083 MHz
35 C           2.0021 MHz    2.0037 MHz    2.0047 MHz
50 C           1.9951 MHz    1.9968 MHz    1.9978 MHz
65 C           1.9879 MHz    1.9896 MHz    1.9907 MHz
80 C           1.9807 MHz    1.9825 MHz    1.9836 MHz
95 C           1.9737 MHz    1.9753 MHz    1.9765 MHz
110 C          1.9667 MHz    1.9684 MHz    1.9695 MHz
125 C          1.9598 MHz    1.9615 MHz    1.9627 MHz
=============  ============  ============  ============

The worst point is 1.9598 MHz at 3.0 V and 125 C, 2.01 % below 2.0 MHz, inside the 4 % band. The
cutoff falls by about 0.46 kHz per degree, almost the same at every supply, and the supply moves it
by at most 0.15 %. The passband gain stays between -0.053 and +0.001 dB. The transistor trim
testbench at tt gives 1.957 to 2.033 MHz over -40, 27 and 125 C at 3.0 and 3.6 V (wheeltrim-gmc,
section Results), close to the model's 1.9598 to 2.0376 MHz.

.. image:: plots/cutoff_temperature.png

Runs
----

Every figure and table above comes from one ``make records`` at commit b346893, with local
changes to two documents only (the design review and the pending list), on the extracted core (gm_cell and cmff as extracted, fingers joined, every other block
as its schematic) for the block simulations and the transistor points.

.. list-table::
   :header-rows: 1

   * - figure
     - command
     - corner
     - source
   * - THD against swing (plots/thd_amplitude.png)
     - ``signoff sim records/records.toml amplitude --corner C`` and ``transistors --corner ss_hot``
     - tt and ss_hot, transistors at ss_hot
     - model, and the extracted core for the square points
   * - long spectrum (plots/spectrum.png)
     - ``signoff sim records/records.toml spectrum --corner tt``
     - tt
     - model
   * - trimmed cutoff (plots/cutoff_temperature.png)
     - ``signoff sim records/records.toml temperature --corner tt``
     - tt at 3.0 and 3.6 V
     - model

One result of this run is a failure and stands as such: the model's THD at 1.6 Vpp at ss_hot is
8.45 dB better than the transistors'.
