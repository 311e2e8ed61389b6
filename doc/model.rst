Behavioural model
=================

``model/wheeltrim.va`` is a Verilog-A model of the whole filter with its tuning loop, compiled by
OpenVAF (``make osdi``) and loaded by ngspice through OSDI. It is what the population, the long
records and the datasheet's code sweep run on, because a transistor run of the whole filter takes
minutes and the model's takes a fraction of a second.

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

The tuning loop is solved in closed form. The DAC gives k = 0.5 * 1.0215^(15.5 - code). The replica
is a quarter of a cell (``width_ratio`` = 4) and the loop makes its differential current at k Vref
equal to Vref/R, so

    Gm_replica * k Vref * (1 - a3 (k Vref)^2 - ...) = Vref / rref,
    Vprog = width_ratio * Gm_replica / beta - vos,
    Gm = beta * (Vprog + vos)

for each cell. The tuning law (width ratio, tap law, Vref) is taken from the design. Only device
behaviour comes from block simulations: beta and vos, the shape terms, tau, go, the capacitances and
the reference resistor at the corner. A slip in the replica or the DAC therefore moves the
transistors' cutoff and not the model's, and the model_cutoff row catches it (fault
replica_three_fingers).

One part's mismatch enters through instance parameters: a VDS offset (vos1 to vos4, vos_rep) and a
beta error (dbeta1 to dbeta4, dbeta_rep) per cell and replica, the selected tap pair's k error
(kerr), the capacitors' side and common errors, the reference resistor's error and the sense path's
error (drref, dsense). They are drawn in the population testbench (doc/population.rst).

Parameters from block simulations
---------------------------------

``benches/model.py`` (bench ``model``) and ``wheeltrim/model.py`` take every parameter at the corner
that the bench runs at, and nothing is carried over from another run:

* a DC sweep of the extracted gm_cell with its outputs held at vcm, its input swept from 0 to 1 V
  differential at Vprog from 0.15 to 0.75 V, and the reference rppd of tune_sense between its two
  held nodes. An odd seventh-order fit over +-0.9 V gives Gm, a3, a5 and a7 at each Vprog, and the
  tuning equation above, solved on the fit, gives the code's Vprog, beta and vos;
* an ac point at 2 MHz and that Vprog: Gm's phase (tau), the input and output admittances (cin, go,
  cout), and the integrator nodes of the top level with the cells taken out (c1, c2, cload1, cload2);
* the whole filter on transistors at the same corner and code, with the same driver and ADC load as
  the model.

The bench prints the model's and the transistors' -3 dB points at codes 0, 16 and 31 and their
difference, model.cutoff_error_pct, which the model_cutoff row holds to 2 %. It also writes the
transistors' magnitude responses and the model's cutoff at every code for the datasheet.

Results
-------

From the sign-off run of ``bash .ci/run`` in a clean clone at e84b09b (model testbench, every corner;
the transistors are the extracted core):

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
     - 0.241 V
     - 1.4333 MHz
     - 1.4370 MHz
     - +0.26 %
   * - tt
     - 16
     - 0.335 V
     - 2.0028 MHz
     - 2.0073 MHz
     - +0.23 %
   * - tt
     - 31
     - 0.459 V
     - 2.7478 MHz
     - 2.7521 MHz
     - +0.16 %
   * - ss_cold
     - 0
     - 0.158 V
     - 1.2135 MHz
     - 1.2171 MHz
     - +0.29 %
   * - ss_cold
     - 16
     - 0.220 V
     - 1.6869 MHz
     - 1.6918 MHz
     - +0.29 %
   * - ss_cold
     - 31
     - 0.304 V
     - 2.3080 MHz
     - 2.3142 MHz
     - +0.27 %
   * - ss_hot
     - 0
     - 0.371 V
     - 1.1590 MHz
     - 1.1620 MHz
     - +0.26 %
   * - ss_hot
     - 16
     - 0.516 V
     - 1.6252 MHz
     - 1.6280 MHz
     - +0.18 %
   * - ss_hot
     - 31
     - 0.744 V
     - 2.2345 MHz
     - 2.2377 MHz
     - +0.14 %
   * - ff_cold
     - 0
     - 0.165 V
     - 1.7872 MHz
     - 1.7902 MHz
     - +0.17 %
   * - ff_cold
     - 16
     - 0.231 V
     - 2.4922 MHz
     - 2.4967 MHz
     - +0.18 %
   * - ff_cold
     - 31
     - 0.318 V
     - 3.4162 MHz
     - 3.4218 MHz
     - +0.16 %
   * - ff_hot
     - 0
     - 0.399 V
     - 1.7137 MHz
     - 1.7170 MHz
     - +0.20 %
   * - ff_hot
     - 16
     - 0.553 V
     - 2.4046 MHz
     - 2.4072 MHz
     - +0.11 %
   * - ff_hot
     - 31
     - 0.789 V
     - 3.3113 MHz
     - 3.3084 MHz
     - -0.09 %

The model errs high by 0.09 to 0.29 % everywhere, against the row's 2 %. With the replica's input
devices planted at three fingers instead of two (fault replica_three_fingers), the transistors'
cutoff falls by a third and the model's does not, so the same run reads 50.3 to 50.8 % at every
corner and code and the fault is caught.

The valid swing that the bench prints is where the shape fit stays within 1 % of the cell's DC
current. That is not a THD bound: at ss_hot the model's THD follows the transistors' to 1.2 Vpp
and reads 8.5 dB too good at 1.6 Vpp (doc/records.rst, section THD against output swing), because
the held-output sweep cannot show what the outputs' own swing does to the cells and the
common-mode loops.
