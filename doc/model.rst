Behavioural model
=================

``model/wheeltrim.va`` is a Verilog-A model of the whole filter with its tuning loop, compiled by
OpenVAF (``make osdi``) and loaded by ngspice through OSDI. It is what the population, the long
records and the datasheet's code sweep run on, because a transistor run of the whole filter takes
minutes and the model's takes a fraction of a second. One model card describes the filter at one
corner for every trim code, so a customer needs one card per corner.

Equations
---------

Each of the four cells is a differential transconductor whose output current, split half into
each output, is

    i = Gm * x,   x = v (1 - a3 v^2 - a5 v^4 - a7 v^6) / (1 + s tau)

with v its differential input. The lag tau stands for the cell's excess phase. Each output node
carries the output conductance go and capacitance cout of the two cells that drive it, the input
capacitance cin of the cells that it drives, its integrating capacitor (c1 or c2 a side), and the
rest of its load (cload1, cload2: the common-mode amplifier's inputs and the wire loads). G1's input
gates load the driver.

Every one of these terms except c1 and c2 moves with Vprog, and so with the code. The lag moves
most: at tt it falls from 4.25 ns at code 0 to 2.03 ns at code 31 (Results below). The card gives each
term as a cubic in d = Vprog - vmid, where vmid is the Vprog of code 16 at the card's corner:

    p(Vprog) = p + p_1 d + p_2 d^2 + p_3 d^3

The card parameter named after the term (``gm``, ``tau``) is its value at vmid, and ``gm_1``,
``tau_2`` and so on are the coefficients.

.. list-table::
   :header-rows: 1

   * - terms
     - fitted to
   * - gm (Gm), a3, a5, a7
     - the DC sweep of one cell
   * - tau, go, cin, cout, cload1, cload2
     - ac points of one cell at the Vprog of codes 0, 8, 16, 24 and 31
   * - c1, c2 (constant)
     - the ac point at code 16

The tuning loop is solved inside the model. The DAC gives k = 0.5 * 1.0215^(15.5 - code). The
replica is a quarter of a cell (``width_ratio`` = 4) and the loop makes its differential current at
k Vref equal to Vref/R, so Vprog is the root of

    Gm(Vprog) * k Vref * (1 - a3 (k Vref)^2 - a5 (k Vref)^4 - a7 (k Vref)^6) = width_ratio * Vref / rref

with the shape terms taken at Vprog too. The model takes 40 Newton steps from vmid. The step uses
Gm's slope and leaves out how the shape terms move, so it needs a few more steps than a full Newton
step would, and 40 are far more than the cards below need. Each cell then takes Gm and every other
term at that Vprog.

The tuning law (width ratio, tap law, Vref) is taken from the design. Only device behaviour comes
from block simulations: Gm against Vprog, the shape terms, tau, go, the capacitances and the
reference resistor at the corner. A slip in the replica or the DAC therefore moves the transistors'
cutoff and not the model's, and the model_cutoff row catches it (fault replica_three_fingers).

One part's mismatch enters through instance parameters. A cell or the replica with a VDS offset
(vos1 to vos4, vos_rep) and a beta error (dbeta1 to dbeta4, dbeta_rep) takes

    Gm_part = (1 + dbeta) (Gm(Vprog) + Gm'(Vprog) vos)

which is the straight line beta (Vprog + Vos) that the mismatch measurement fits about each code's
tuning point. The others are the selected tap pair's k error (kerr), the capacitors' side and common
errors, the reference resistor's error and the sense path's error (drref, dsense). They are drawn in
the population testbench (Model population, section Mismatch of the blocks).

Parameters from block simulations
---------------------------------

``benches/model.py`` (testbench ``model``) and ``wheeltrim/model.py`` build one card at the corner
that the testbench runs at, and nothing is carried over from another run:

* a DC sweep of the extracted gm_cell with its outputs held at vcm, its input swept from 0 to 1 V
  differential at Vprog from 0.15 to 0.85 V in 50 mV steps, and the reference rppd of tune_sense
  between its two held nodes. An odd seventh-order fit over +-0.9 V gives Gm, a3, a5 and a7 at each
  swept Vprog, and the tuning equation above, solved on splines through them, gives each code's
  Vprog. The cubics are least-squares fits to the splines at 41 points from 20 mV below code 0's
  Vprog to 20 mV above code 31's, so that a part's offsets stay inside them;
* an ac point at 2 MHz at the Vprog of codes 0, 8, 16, 24 and 31: Gm's phase (tau), the input and
  output admittances (cin, go, cout), and the integrator nodes of the top level with the cells taken
  out (c1, c2, cload1, cload2). Their cubics are least-squares fits to the five points;
* the whole filter on transistors at the same corner and at codes 0, 8, 16, 24 and 31, with the same
  driver and ADC load as the model.

The card also carries the Vprog range of its DC cubics (``vprog_min``, ``vprog_max``). The
equations do not use it. The model testbench fails when a code's tuning point lies outside it, and
the population testbench stops when a part's instance falls outside it. At 125 C, on the two process
draws of the population with the lowest rppd (-4.4 and -8.2 %), code 31 needs more Gm than the cell
gives at 0.85 V, the top of the sweep. There the card is fitted up to the last code that the sweep
reaches, and the end point of the ac fit moves in to that code. No part of the population is
trimmed above code 21 (population testbench at tt, 2581299).

The testbench prints the card, each code's Vprog from the sweep (``vprog_v``) and from the card
(``card_vprog_v``), the model's and the transistors' -3 dB points at codes 0, 8, 16, 24 and 31, and
their difference, model.cutoff_error_pct, which the model_cutoff row holds to 2 %. It also writes
the transistors' magnitude responses and the card's cutoff at all 32 codes (``model_codes.csv``),
from which the datasheet draws its cutoff against code.

Results
-------

Every figure below comes from the model testbench in the sign-off run of ``bash .ci/run`` in a clean
clone at 54c9a31, one run per corner, with the follower cascode M11 in every cell. The model's
parameters come from block simulations of the extracted gm_cell and cmff, and the transistors are
the extracted core (gm_cell and cmff from Magic's extraction, the other blocks as schematics).

.. list-table::
   :header-rows: 1

   * - corner
     - code
     - Vprog
     - transistors
     - model
     - error
   * - tt
     - 0
     - 0.240 V
     - 1.4346 MHz
     - 1.4369 MHz
     - +0.16 %
   * - tt
     - 8
     - 0.283 V
     - 1.6947 MHz
     - 1.6977 MHz
     - +0.18 %
   * - tt
     - 16
     - 0.334 V
     - 2.0040 MHz
     - 2.0069 MHz
     - +0.15 %
   * - tt
     - 24
     - 0.395 V
     - 2.3712 MHz
     - 2.3746 MHz
     - +0.14 %
   * - tt
     - 31
     - 0.457 V
     - 2.7489 MHz
     - 2.7519 MHz
     - +0.11 %
   * - ss_cold
     - 0
     - 0.157 V
     - 1.2148 MHz
     - 1.2170 MHz
     - +0.18 %
   * - ss_cold
     - 8
     - 0.185 V
     - 1.4306 MHz
     - 1.4335 MHz
     - +0.21 %
   * - ss_cold
     - 16
     - 0.219 V
     - 1.6880 MHz
     - 1.6915 MHz
     - +0.20 %
   * - ss_cold
     - 24
     - 0.260 V
     - 1.9943 MHz
     - 1.9988 MHz
     - +0.22 %
   * - ss_cold
     - 31
     - 0.302 V
     - 2.3090 MHz
     - 2.3140 MHz
     - +0.22 %
   * - ss_hot
     - 0
     - 0.370 V
     - 1.1599 MHz
     - 1.1621 MHz
     - +0.19 %
   * - ss_hot
     - 8
     - 0.435 V
     - 1.3722 MHz
     - 1.3735 MHz
     - +0.09 %
   * - ss_hot
     - 16
     - 0.514 V
     - 1.6260 MHz
     - 1.6284 MHz
     - +0.15 %
   * - ss_hot
     - 24
     - 0.612 V
     - 1.9299 MHz
     - 1.9313 MHz
     - +0.07 %
   * - ss_hot
     - 31
     - 0.741 V
     - 2.2348 MHz
     - 2.2378 MHz
     - +0.13 %
   * - ff_cold
     - 0
     - 0.164 V
     - 1.7890 MHz
     - 1.7901 MHz
     - +0.06 %
   * - ff_cold
     - 8
     - 0.194 V
     - 2.1108 MHz
     - 2.1126 MHz
     - +0.09 %
   * - ff_cold
     - 16
     - 0.230 V
     - 2.4939 MHz
     - 2.4963 MHz
     - +0.09 %
   * - ff_cold
     - 24
     - 0.272 V
     - 2.9496 MHz
     - 2.9531 MHz
     - +0.12 %
   * - ff_cold
     - 31
     - 0.316 V
     - 3.4177 MHz
     - 3.4214 MHz
     - +0.11 %
   * - ff_hot
     - 0
     - 0.397 V
     - 1.7151 MHz
     - 1.7173 MHz
     - +0.13 %
   * - ff_hot
     - 8
     - 0.467 V
     - 2.0299 MHz
     - 2.0306 MHz
     - +0.03 %
   * - ff_hot
     - 16
     - 0.551 V
     - 2.4058 MHz
     - 2.4076 MHz
     - +0.07 %
   * - ff_hot
     - 24
     - 0.655 V
     - 2.8555 MHz
     - 2.8551 MHz
     - -0.01 %
   * - ff_hot
     - 31
     - 0.786 V
     - 3.3118 MHz
     - 3.3085 MHz
     - -0.10 %

The one card errs by -0.10 to +0.22 % at every corner and code, against the row's 2 %, and its
own tuning point lies within 0.23 mV of the sweep's. With the replica's input devices
planted at three fingers instead of two (fault replica_three_fingers, the sign-off's fault run at tt
on a copy with the fault's patch, in the CI run at f7b6c69), the transistors' cutoff falls by a
third and the model's does not, so the run reads 50.2 to 50.9 % at the five codes and the fault is
caught. With every block drawn (CI at ea6464c, the patch then also drawing the three-finger pair in
one row) it reads 50.2 to 50.9 % again.

Up to 777a486 the card was built for one code, with every term read at that code's Vprog. Each such
card met its own code within 0.3 %, but the datasheet's code sweep drawn from the code 16 card read
2.03 % high at code 31 and 0.97 % low at code 0 at tt (the same command at 777a486), because tau kept
its code 16 value of 2.98 ns.

The valid swing that the testbench prints is where the shape fit stays within 1 % of the cell's DC
current. That is not a THD bound: at ss_hot the model's THD follows the transistors' to 1.2 Vpp
and reads 8.5 dB too good at 1.6 Vpp (Model records, section THD against output swing), because
the held-output sweep cannot show what the outputs' own swing does to the cells and the
common-mode loops.
