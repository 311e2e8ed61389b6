Crossings of the sign-off corners
=================================

The sign-off corners pair slow MOS with slow passives and fast with fast. A part can also have slow
MOS with fast rppd and MIM, or the reverse, and the cell's regulated-cascode loop and the
common-mode loops are most sensitive there, because the trimmed code follows the passives while
the loop gains follow the MOS. We run the cell and loops testbenches at three crossings:

.. list-table::
   :header-rows: 1

   * - corner
     - MOS
     - passives (rppd, MIM, HBT)
     - supply
     - temperature
   * - slow_mos_fast_passives_cold
     - ss
     - bcs
     - 3.0 V
     - -40 C
   * - fast_mos_slow_passives_hot
     - ff
     - wcs
     - 3.6 V
     - 125 C
   * - fs_fast_passives_hot
     - fs
     - bcs
     - 3.0 V
     - 125 C

The corners are in crossings/crossings.toml, which is kept out of signoff/ so that CI does not run
it. ``make crossings`` runs both testbenches at each of them on the extracted core (gm_cell and cmff
as Magic extracted them, fingers joined) with every other block as its schematic. The cell
testbench covers every code at 27 C and 3.3 V and the trimmed code of that passive corner, plus or
minus four codes, at the corner's own supply and temperature (doc/design.rst, section Reachable
states). The loops testbench runs codes 31 and 0.

Results
-------

Run: ``signoff sim crossings/crossings.toml BENCH --corner CORNER`` for each bench and corner, as
``make crossings`` does, at commit c74f6ee, extracted core. Each figure is the worst over the
states that the testbench prints.

.. list-table::
   :header-rows: 1

   * - row (limit)
     - slow MOS, fast passives, cold
     - fast MOS, slow passives, hot
     - fs, fast passives, hot
   * - cell_loop_stability, peaking (at most 1 dB)
     - 0.646 dB
     - 0.548 dB
     - 0.726 dB
   * - vds_tracking (within +-1 %)
     - -0.502 %
     - -0.586 %
     - -0.539 %
   * - m5_gain (at least 2)
     - 3.22
     - 2.72
     - 3.16
   * - tune_loop_stability (at least 60 deg)
     - 93.2 deg
     - 91.9 deg
     - 89.8 deg
   * - cmfb_stability (at least 60 deg)
     - 68.3 deg
     - 69.5 deg
     - 64.3 deg
   * - cm_pulse_n1 (at most 2 us)
     - 0.42 us
     - 0.70 us
     - 0.55 us
   * - cm_pulse_out (at most 2 us)
     - 0.14 us
     - 0.24 us
     - 0.22 us

Every row holds at the three crossings, so no design change followed. The thinnest figures are the
common-mode loop at the fs crossing (64.3 deg, against 65.0 deg at the ff_hot sign-off corner) and
the cell's peaking there (0.73 dB). The first run of these crossings, at 5d3339c before the bias and
common-mode feedback changes, gave the same verdict, with the common-mode loop at 61.6 deg at the fs
crossing.
