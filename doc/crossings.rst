Crossings of the sign-off corners
=================================

The sign-off corners pair slow MOS with slow passives and fast with fast. A part can also have slow
MOS with fast rppd and MIM, or the reverse, and the cell's regulated-cascode loop, the common-mode
loops and the tuning loop's regulation are most sensitive there, because the trimmed code follows the
passives while the loop gains and Vprog follow the MOS. We run the cell and loops testbenches at four
crossings:

.. list-table::
   :header-rows: 1

   * - corner
     - MOS
     - passives (rppd, MIM, HBT)
     - supply
     - temperature
     - loops at codes
   * - slow_mos_fast_passives_cold
     - ss
     - bcs
     - 3.0 V
     - -40 C
     - 31 and 0
   * - fast_mos_slow_passives_hot
     - ff
     - wcs
     - 3.6 V
     - 125 C
     - 31 and 0
   * - fs_fast_passives_hot
     - fs
     - bcs
     - 3.0 V
     - 125 C
     - 31 and 0
   * - slow_mos_fast_passives_hot
     - ss
     - bcs
     - 3.6 V
     - 125 C
     - 10 and 0

The corners are in crossings/crossings.toml, which is kept out of signoff/ so that CI does not run
it. ``make crossings`` runs both testbenches at each of them on the extracted core (every leaf block
as Magic extracted it, fingers joined, and the top level's estimated wire loads). The cell
testbench covers every code at 27 C and 3.3 V and the trimmed code of that passive corner, plus or
minus four codes, at the corner's own supply and temperature (doc/design.rst, section Reachable
states).

The loops testbench runs codes 31 and 0 at the corner's own supply and temperature, except where
the tuning loop cannot regulate at code 31 there. With slow MOS, fast passives, 3.6 V and 125 C,
code 31 asks for more Gm than the replica can give with its cascodes saturated. Vprog then runs to
the supply, node S sits 78 mV above vrefn, and the testbench finds no crossover. Parts of that
crossing trim to code 6 at 27 C and keep that code when hot, so no part reaches the state. There the
corner sets ``code_high = 10`` (the trimmed code plus four for mismatch), and the loops testbench
runs codes 10 and 0. Every code stays reachable at 27 C and 3.3 V, where the production trim's
search sets them. There the same crossing needs 0.55 V at code 31, and node S sits 0.17 mV above
vrefn (``signoff sim crossings/crossings.toml loops --corner slow_mos_fast_passives_hot --at
code_high=31 --at temp=27 --at vdd=3.3`` at 6551003).

The edge of regulation at that crossing was found with ``signoff sim crossings/crossings.toml loops
--corner slow_mos_fast_passives_hot --at code_high=24,25,26,27,28 -j 3`` at 6551003
(extracted core):

=====  ==========  ==============
code   Vprog       S above vrefn
=====  ==========  ==============
24     0.823 V     0.24 mV
25     0.870 V     0.24 mV
26     0.940 V     0.24 mV
27     1.084 V     0.86 mV
28     1.68 V (*)  18.6 mV
=====  ==========  ==============

(*) still rising after 100 us, towards the supply. The loop holds S within 2 mV up to a Vprog of
about 1.1 V, where the replica's cascodes, whose drains sit near vrefn (1.15 V), leave saturation.
At the fs crossing (3.0 V) code 31 needs 0.85 V and regulates within 0.25 mV, so that crossing keeps
codes 31 and 0. A first reading of these states at the 20 us operating point had put the edge near
code 23 and the fs crossing outside 2 mV (see the failures document).

Results
-------

Run: ``make crossings`` (``signoff sim crossings/crossings.toml BENCH --corner CORNER`` for each bench
and corner) at 8cc1335, extracted core with every leaf block drawn. The make target ended without an
error. Each figure is the worst over the states that the testbench prints.

.. list-table::
   :header-rows: 1

   * - row (limit)
     - ss MOS, fast passives, cold
     - ff MOS, slow passives, hot
     - fs MOS, fast passives, hot
     - ss MOS, fast passives, 3.6 V, hot
   * - cell_loop_stability, peaking (at most 1 dB)
     - 0.706 dB
     - 0.591 dB
     - 0.794 dB
     - 0.788 dB
   * - vds_tracking (within +-1 %)
     - +0.094 %
     - -0.152 %
     - -0.094 %
     - -0.135 %
   * - m5_gain (at least 2)
     - 3.22
     - 2.72
     - 3.16
     - 4.09
   * - tune_loop_stability (at least 60 deg)
     - 91.8 deg
     - 91.2 deg
     - 88.4 deg
     - 88.6 deg
   * - tune_regulation (within +-2 mV)
     - 0.15 mV
     - 0.24 mV
     - 0.24 mV
     - 0.23 mV
   * - cmfb_stability (at least 60 deg)
     - 64.8 deg
     - 66.4 deg
     - 61.0 deg
     - 64.3 deg
   * - cm_pulse_n1 (at most 2 us)
     - 0.42 us
     - 0.70 us
     - 0.55 us
     - 0.64 us
   * - cm_pulse_out (at most 2 us)
     - 0.14 us
     - 0.24 us
     - 0.22 us
     - 0.25 us

Every row holds at the four crossings. The thinnest figure is the common-mode loop at the fs
crossing, 61.0 deg at code 31, against 64.3 deg in the run at 6551003, with only gm_cell and cmff drawn,
and 61.6 deg at the ff_hot sign-off corner: the drawn M4 gate lines cost the loop 3.1 to 3.6 deg at
every crossing (see the failures document, section "Common-mode loop margin down 3.4 deg with the
drawn M4 lines"). The cell's peaking rose by about 0.01 dB at every crossing (0.794 dB at the fs
crossing against 0.782 dB), and the tuning loop lost 0.8 to 1.5 deg, with the drawn replica, tuning
amplifier and sense. The VDS error and M5's gain are those of the run before, since
gm_cell's devices have not changed.
