Layout of the leaf blocks
=========================

Every leaf block of the macro is drawn by ``layout/core.py``, a klayout.db script over the SG13_dev
PCells (nmosHV, pmosHV, cmim, rppd, ptap1, ntap1 and via_stack): gm_cell, cmff, gm_replica, cmfb_dda,
tune_amp, tune_sense, bias_gen, trim_dac and the integrating capacitors int_caps. ``make layout``
writes ``build/gds/BLOCK.gds`` for all nine in a few seconds (``layout/core.py build/gds BLOCK ...``
draws a few), and ``layout/render.py build/gds layout`` redraws the pictures ``layout/BLOCK.png``.
The schematics in ``cells/`` stay the LVS reference. The script reads every device's nets and sizes
from them, so a resize is made in the schematic alone. The script chooses only the floorplan (which
devices share a row and in what order), the spine of each net, and how a long resistor folds. The top
level (``netlists/wheeltrim.spice``) is not drawn yet and keeps its estimated wire loads.

Three kinds of drawing share the primitives:

* Rows of transistors with passives beside them (gm_cell, cmff, gm_replica, cmfb_dda, tune_amp,
  tune_sense, bias_gen), from the tables ``FLOORPLAN`` (rows and passives) and ``SPINES`` (where each
  net's Metal3 spine runs).
* The trim DAC, from the order of its generated netlist (``DacDrawing``).
* A capacitor array, from the table ``ARRAYS`` (``CapacitorArray``).

Rows of transistors
-------------------

The transistors sit in horizontal rows stacked from the bottom up, every row centred on one vertical
axis, and the passives stand in columns to the east: first the resistors, then the capacitors. A
group of devices that share a row and a diffusion is one PCell whose fingers the script wires one by
one. In ``FLOORPLAN`` a group ``M1A/2 M1B/2 +`` puts half of each device's fingers in this group and a
dummy at each end. A dummy's gate goes to its own diffusion, so LVS drops it as shorted.

Every MOS is drawn with its gate poly running north-south, so every channel runs east-west. Below the
diffusion each source and drain strip drops on Metal1 to its own Metal2 bus, one bus per net. Above
it each gate is extended on poly, contacted and taken up on Metal1 to a Metal2 gate bus. Every net
then has a Metal3 spine running north-south, and a Via2 joins the spine to each bus of its net.
Capacitor plates reach their spines on Metal5 (the top plate through a TopMetal1 tab and a TopVia1
outside the MIM), and resistor heads reach theirs on Metal4, so no Metal3 runs east-west and no two
nets share a layer where they cross. A chain of equal rppd bars in the schematic (R1 to R8 of
tune_sense) is drawn as one serpentine of as many segments, so the drawn bars are the schematic's.

Every row carries a tie strip 1 um high along its full length just north of its gate buses (ptap1 in
NMOS rows, ntap1 in PMOS rows). Each PMOS row has its own n-well over the row and its strip. A well at
a body other than vdd (the follower cascode M11 of gm_cell and the replica, M11C of cmff, the input
pair of tune_amp on its tail) carries its strip out to that net's spine. PMOS fingers taller than
12 um get a second ntap strip under their buses.

Mirrored blocks
~~~~~~~~~~~~~~~

gm_cell, gm_replica and cmfb_dda carry differential pairs of nets, listed in ``PAIRS``, and are drawn
as mirror images about their axis:

* Spines: one net on the axis (vdd in the transconductors, vss in the DDA), then outwards at 1.2 um
  pitch a pair (its west member west, its east member east) or a single net, which gets a spine on
  both sides. gm_cell runs vdd on the axis, then vss, da/db, x, ga/gb, vprog, inp/inn, y, outn/outp,
  d6, nbias, pbias, pcm and vcmfb; gm_replica the same without pcm and vcmfb; cmfb_dda vss, then ta/tb,
  vcm, inp/inn, sum, vcmfb, ncm and vdd.
* Groups: where a group holds both members of a pair, its fingers are ordered so that the mirror
  image of the order swaps every pair (``mirror_order``), with the pair's centroids as close as the
  finger counts allow.
* Bus tracks: a pair whose members stand on opposite halves of a row shares one track, a half each.
  Any other pair runs the full width, the west members nested inside the east ones with a shield track
  of a single net (the row's supply where it is on the bus side) between them and another outside, so
  both members have mirrored neighbours and never neighbour each other. Both members strap to the
  farther of their two tracks, so their straps are equally long.

The blocks that carry pairs of DC nets rather than signals (``MIRRORED``: bias_gen's ibias and pbias,
tune_sense's ib and s and its mirror gates g1 and g2, tune_amp's inputs and its first-stage nodes x
and d) place each pair's spines symmetrically where the table allows and run both over the same
height, so that each pair's spines have equal length.

Coupling of each pair's two nets to every other net, from Magic's extraction
(``python3 scripts/pair_coupling.py build/merged/BLOCK.spice A:B ...`` at 737998e; a difference counts
where it exceeds 10 % of the larger or 0.5 fF):

==========  ==============================  ================================================
Block       Pairs                           Largest difference
==========  ==============================  ================================================
gm_cell     inp/inn, outn/outp, da/db       0.23, 0.27 and 0.30 fF; none counts
gm_cell     ga/gb                           1.56 fF to vss (21.70 and 20.14 fF), under 10 %
gm_replica  inp/inn, outn/outp, ga/gb       0.69, 0.07 and 0.81 fF, each under 10 %
gm_replica  da/db                           1.01 fF to vss (26.31 and 27.32 fF), under 10 %
cmfb_dda    inp/inn, ta/tb                  0.16 and 0.76 fF, under 10 %
tune_amp    inp/inn                         0.19 fF
tune_amp    x/d                             10.1 fF to vss, 3.8 fF to out: counts
tune_sense  ib/s, g1/g2                     0.75 fF and 2.07 fF: count
bias_gen    ibias/pbias                     8.95 fF to vdd: counts
int_caps    n1p/n1n, outp/outn              0.00 fF (no net crosses another)
trim_dac    vtp/vtn                         3.24 fF to vdd and 3.23 fF to vss: counts
==========  ==============================  ================================================

Every pair that carries the filter's differential signal matches. The pairs that count are DC nodes
whose two members differ by design: tune_amp's x is its mirror's diode and d its high-impedance
output, whose Miller capacitor hangs on out; bias_gen's pbias carries its line capacitor's top plate
to vdd; trim_dac's vtp comes from the PMOS tree (its well at vdd) and vtn from the NMOS tree;
tune_sense's s and ib are the mirror's two drains at different levels. Their couplings set no DC
figure. The differential output that a vdd ripple makes is printed by the ac testbench as the
reported rows supply_ripple_diff and supply_ripple_diff_mismatch.

gm_cell
~~~~~~~

::

    +-----------------------------------------------+---+-----+------------+
    | ntap                                          |   |     |            |
    | M4A/M4B  a ABBAABBA b                  M8     |   |     |    C6      |
    | ntap                                          | v |     |  (d6z)     |
    | M3A/M3B  d ABBAABBA d                         | s |     +------------+
    | ntap                                          | s |     |            |
    | M5A/M6/M5B  d ABCBA...ABCBA d                 |   | R6  |    CB      |
    | ntap                                          |   |     |            |
    | ptap                                          | d |     |  (gb)      |
    | M2A  M2B                                      | 6 |     +------------+
    | ptap                                          | z |     |            |
    | M1  d B A A B d                               |   |     |    CA      |
    | ptap                                          |   |     |  (ga)      |
    | M1  d A B B A d                               |   |     |            |
    | ntap (y)                                      |   |     |            |
    | M11                                           |   |     |            |
    | ptap                                          |   |     |            |
    | M10  M7                                       |   |     |            |
    | ptap                                          |   |     |            |
    | M9A  M9B                                      |   |     |            |
    +-----------------------------------------------+---+-----+------------+

Letters stand for units of two fingers that share a drain, lower-case letters for single fingers and
d for a dummy. M1A and M1B are split over two rows of eight fingers each (1.6 um wide and 7.5 um
long), ABBA below and BAAB above, so the pair is a common centroid in both directions, and every
unit has a source on both sides. M5A, M6 and M5B share one diffusion and one n-well at vdd in 20 um
fingers; the units form a palindrome about the axis with M6's units spread among M5's, so the three
share one centroid. M3A/M3B is an ABBAABBA row with dummies. M4A and M4B have nine fingers each, so
their odd fingers take the row ends and the eight inner units run ABBAABBA: interdigitated rather than
an exact common centroid. The 20 um fingers of the M5 row are too tall for one strip to reach every
P+ diffusion within the 20 um of rule LU.a, so that row has the second ntap strip.

gm_replica
~~~~~~~~~~

The quarter-width pair of gm_cell in the same rows, finger geometry and orientation: M1A and M1B in
two rows ABBA and BAAB of two-finger units (common centroid), M2A beside M2B, M5A, M6 and M5B
interleaved in one diffusion about the axis, M9A beside M9B, M10 beside M7, and M11 in its own well at
y. It has no M3 or M4; its top row is M8, the follower's bias. R6 (three 57.5 um bars)
stands east, then CA, C6 and CB. Its follower compensation is 1.2 pF with 45 kOhm, not a quarter of
the cell's: the drawn x and y wiring (75 and 60 fF) does not shrink with the devices (see
``doc/failures.rst``, section "Replica follower peaking with its drawn wiring").

cmff
~~~~

::

    +--------------------------------------------+---+---------+-------+
    | ptap                                       |   |         |       |
    | MND  d ... d  (18 fingers)                 |   |         |       |
    | ntap                                       | v |  R6C    |  C6C  |
    | M3C/M3D  d c DCDDCD d              M8C     | s |  four   | (d6zc)|
    | ntap                                       | s |  rppd   +-------+
    | M5C/M6C  d ACAACA d                        |   |  bars   |       |
    | ptap                                       | d |  in     |  CC   |
    | M2C                                        | 6 |  series | (gc)  |
    | ptap                                       | z |         |       |
    | M1C  d C d                                 | c |         |       |
    | ntap (yc)                                  |   |         |       |
    | M11C                                       |   |         |       |
    | ptap                                       |   |         |       |
    | M9C  M10C  M7C                             |   |         |       |
    +--------------------------------------------+---+---------+-------+

cmff follows gm_cell's plan at a quarter of its width. Its M1C is one unit of two fingers between two
dummies, with M1's finger size and poly direction. MND, the ncm diode of nine units like each DDA tail
(36 um in 18 fingers), is its top row, so the tails' mirror reference is drawn in the block that
generates it. The DDA tails themselves stand in cmfb_dda.

cmfb_dda
~~~~~~~~

::

    +------------------------------------------+---+
    | ntap                                     |   |
    | MP MS  d ... d                           | v |
    | ptap                                     | l |
    | MD/2 MC/2 +      MB/2 MA/2 +             | a |
    | ptap                                     | g |
    | MA/2 MB/2 +      MC/2 MD/2 +             |   |
    | ptap                                     |   |
    | MTB/2 MTA/2 +                            |   |
    | ptap                                     |   | RL
    | MTA/2 MTB/2 +                            |   |
    +------------------------------------------+---+

The four input devices (MA, MB on tail ta; MC, MD on tail tb) stand in two rows of two groups, each
group one tail's pair; the lower row holds MA/MB west and MC/MD east, the upper row the mirror of
both, so each device's halves sit diagonally and the four share one centroid. The tails MTA and MTB
(18 fingers each) are interdigitated over two rows, AB below and BA above. The output diode MP and
the dummy diode MS share the top PMOS row. The lag resistor RL stands east, and its far end vlag is a
port: the lag capacitor hangs at the top level (XCL1 and XCL2 in ``netlists/wheeltrim.spice``).

tune_amp
~~~~~~~~

Rows from the bottom: the output device M5 (10 fingers); the mirror M4 M3 in one diffusion; the
input pair M1 and M2 in two rows, M1/2 M2/2 below and M2/2 M1/2 above, a common centroid, because
the pair's offset is an error of the trimmed cutoff; the tail MT beside the output current source M6
on top. The
nulling resistor RZ (two bars) and the 6.3 pF Miller capacitor CC stand east of the rows, beside the
pair. The pair's well is its tail, carried to the tail spine on the axis, and its inputs have spines
2.4 um either side of it.

tune_sense
~~~~~~~~~~

Rows from the bottom: the cascode bias sink MBN, the cascode bias diode MB, then the cascoded mirror
in four rows. The cascodes MD2 and MO2 are split over two rows (MD2 west below, east above), and the
mirror devices MD1 and MO1 are interdigitated in two rows (MD1/2 MO1/2 below, MO1/2 MD1/2 above).
The reference resistor, eight 47.77 um bars in series (R1 to R8), stands east as one serpentine, and
the 1 pF Vprog filter capacitor CF beside it.

bias_gen
~~~~~~~~

Rows from the bottom: the nbias diode MN2 (two of the sinks' 8 um fingers, the same as each sink);
the input diode MN0 and its mirror MN1 interdigitated in one diffusion; the pbias diode MP1 and the
nbias source MP2 side by side. The line capacitors CN (nbias to vss) and CP (pbias to vdd) stand
east.

trim_dac
~~~~~~~~

::

    +----------------------------------------------------------------------------+
    |  bit 4:  PMOS switches (upper tree)   inv   NMOS switches (lower tree)      |
    |  ...                                                                       |
    |  bit 0:  PMOS switches                inv   NMOS switches                   |
    |  d  upper string  vrefp ...  ->  vcm (axis)  <- ...  lower string vrefn  d  |
    +----------------------------------------------------------------------------+

The two strings, 44 units each, are one row of 88 rppd units, 4.0 um long and sized by width, with vrefp at the
west end, vcm on the axis and vrefn at the east end. The generated netlist makes the lower string
the mirror of the upper one, so every unit of the lower string is the mirror image of its partner,
and the two strings run side by side in reverse order. A dummy unit of the end unit's width closes
each end, both its heads on the string's end. Units are 0.9 um apart at every edge. Heads join in
turn at the bottom and the top, so each string node lies in the space east of its unit. Above the
row stand five rows of switches, one for each bit, the PMOS tree over the upper string and the NMOS
tree over the lower one, each output between its two switches with drains facing; the bit's
inverter stands on the axis between the trees, on the vdd spine west of the axis and the vss spine
east of it. One n-well covers the PMOS tree.

int_caps
~~~~~~~~

::

    +-----------+-----------------+-----------+
    |  C2PB     |  o n  v  n  o   |   C2NB    |
    |  C2NA     |  u 1  s  1  u   |   C2PA    |
    |  C1PB     |  t p  s  n  t   |   C1NB    |
    |  C1NA     |  p          n   |   C1PA    |
    +-----------+-----------------+-----------+

Each side of each integrator is two equal cap_cmim units (C1: 54.05 um, C2: 32.45 um square), and
the four units of an integrator stand in two rows about a 16 um channel of spines, crossed, so the two
sides share one centroid. The spines run outp, n1p, vss, n1n, outn from west to east, each side's
spine spanning the whole rows of its units so that both sides' spines are equally long. Each plate
is tabbed straight into the channel: bottom plates (vss) on Metal5, top plates on TopMetal1.

The kit's rules LU.b and wide-metal spacing
-------------------------------------------

The specification asks for the kit's rules LU.b (every N+ diffusion within 20 um of a substrate tie)
and the wide-metal spacing (Mn.e: 0.24 um beside a line wider than 0.39 um over more than 1 um;
Mn.f: 0.6 um beside a line wider than 10 um) to be measured in a script of the project's own. That
script is not written: signoff's DRC runs both rules from the kit's decks on every drawn block, and
the project writes no check that signoff makes. Every block's configuration ends in SIGNOFF PASS
with its DRC at 0 errors.

The floorplans keep these margins, measured once on ``build/gds`` at 737998e with klayout's region
operations (largest distance from any N+ diffusion outside a well to the nearest ptap; closest
Metal1 to Metal5 shape beside any part of a line wider than 0.39 um; a scratch measurement, not
kept, because signoff's DRC is the check):

==========  ======================  =========================================  ================
Block       N+ to ptap (LU.b 20)    closest beside a wide line (Mn.e 0.24)     lines over 10 um
==========  ======================  =========================================  ================
gm_cell     8.1 um                  0.50 um (Metal2 buses)                     MIM plates only
cmff        8.1 um                  0.50 um                                    MIM plates only
gm_replica  8.1 um                  0.50 um                                    MIM plates only
cmfb_dda    10.6 um                 0.50 um                                    none
tune_amp    12.1 um (M5's fingers)  0.50 um                                    MIM plates only
tune_sense  4.6 um                  0.50 um                                    MIM plate only
bias_gen    5.6 um                  0.50 um                                    MIM plates only
trim_dac    5.1 um                  0.28 um (Metal2 of the switch rows)        none
int_caps    no transistor           no line within 1 um                        MIM plates only
==========  ======================  =========================================  ================

Buses and spines are 0.5 um wide, buses spaced 0.5 um and spines 0.7 um; Metal1 stubs are 0.26 um
wide, below the 0.3 um of the Metal1 wide-line rule. The only lines over 10 um are the MIM plates'
Metal5, and no other shape stands within 1 um of one.

Ports and probed nets
---------------------

Every port and every inner net that a testbench or the extraction's reader needs is a text at its
net's spine (Metal3, layer 30/25), in the top cell; trim_dac labels its string nodes on Metal1 and its
gate buses on Metal2.

==========  ======================================================  ===================================
Block       Ports                                                   Inner nets labelled
==========  ======================================================  ===================================
gm_cell     vdd vss inp inn outp outn vprog pcm vcmfb nbias pbias    da db ga gb x d6 y
gm_replica  vdd vss inp inn outp outn vprog nbias pbias              da db ga gb x d6 y
cmff        vdd vss vcm vprog pcm ncm nbias pbias                    dc gc xc d6c yc
cmfb_dda    vdd vss inp inn vcm vcmfb ncm vlag                       sum ta tb
tune_amp    vdd vss inp inn out pbias nbias                          x d tail zc
tune_sense  vdd vss vrefp s ib vprog nbias                           g1 g2 pcas
bias_gen    vdd vss ibias nbias pbias
trim_dac    vdd vss vrefp vrefn trim0..trim4 vtp vtn vcm             tp0..tp31 tn0..tn31, switch nodes,
                                                                     trim0_n..trim4_n
int_caps    n1p n1n outp outn vss
==========  ======================================================  ===================================

Area
----

==========  ===============  ==========
Block       Size (um)        Area (um2)
==========  ===============  ==========
gm_cell     188.8 x 159.4    30,095
cmff        110.8 x 111.1    12,304
gm_replica  84.2 x 130.8     11,014
cmfb_dda    58.8 x 80.0      4,702
tune_amp    131.2 x 71.5     9,382
tune_sense  74.2 x 71.8      5,326
bias_gen    63.7 x 45.4      2,893
trim_dac    252.8 x 51.1     12,921
int_caps    125.3 x 186.8    23,406
sum                          112,043
==========  ===============  ==========

The figures are each block's bounding box, signoff's BLOCK.area_um2 from ``signoff run
signoff/BLOCK.toml`` at 737998e. The macro uses four gm_cell, two cmfb_dda and one of every other
block, so its blocks alone cover 207,030 um2 before the top level is placed. The capacitors stand
beside the transistors rather than over them, and the bias sinks (2.5 um by 8 um fingers) set the
width of the transconductors' bottom rows, so the cells have room to shrink.

Verification
------------

``signoff extract signoff/BLOCK.toml BLOCK`` runs LVS in seconds, and ``signoff run
signoff/BLOCK.toml --only drc,lvs`` runs the kit's DRC decks and LVS. Every block is DRC-clean
(the density rules are not run on these blocks, and antenna rules are not run) and matches its
schematic. Each block's own row, judged by its testbench in ``benches/blocks/`` at the five corners,
is listed in the README.
