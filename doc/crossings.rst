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
``make crossings`` does, at commit 5d3339c, extracted core. Each figure is the worst over the
states that the testbench prints.

.. list-table::
   :header-rows: 1

   * - row (limit)
     - slow MOS, fast passives, cold
     - fast MOS, slow passives, hot
     - fs, fast passives, hot
   * - cell_loop_stability, peaking (at most 1 dB)
     - 0.635 dB
     - 0.532 dB
     - 0.705 dB
   * - vds_tracking (within +-1 %)
     - -0.470 %
     - -0.597 %
     - -0.543 %
   * - m5_gain (at least 2)
     - 3.12
     - 2.77
     - 3.20
   * - tune_loop_stability (at least 60 deg)
     - 93.6 deg
     - 92.2 deg
     - 90.1 deg
   * - cmfb_stability (at least 60 deg)
     - 64.3 deg
     - 65.8 deg
     - 61.6 deg
   * - cm_pulse_n1 (at most 2 us)
     - 0.040 us
     - 0.056 us
     - 0.050 us
   * - cm_pulse_out (at most 2 us)
     - 0.044 us
     - 0.057 us
     - 0.054 us

Every row holds at the three crossings, so no design change followed. The thinnest figure is the
common-mode loop at the fs crossing (61.6 deg), close to the 60.9 deg of the ff_hot sign-off
corner.
