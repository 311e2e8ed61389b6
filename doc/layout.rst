Layout of gm_cell and cmff
==========================

Both cells are drawn by ``layout/core.py``, a klayout.db script over the SG13_dev PCells (nmosHV,
pmosHV, cmim, rppd, ptap1, ntap1 and via_stack). ``make layout`` writes ``build/gds/gm_cell.gds``
and ``build/gds/cmff.gds`` in about a second, and ``layout/render.py build/gds layout`` redraws the
pictures ``layout/gm_cell.png`` and ``layout/cmff.png``. The schematics in ``cells/`` stay the LVS
reference. The script reads every device's nets and sizes from them, so a resize is made in the schematic
alone, and only the folding of a long resistor is chosen in the script.

Floorplan
---------

The transistors sit in horizontal rows stacked from the bottom up, and the passives stand in two
columns to the east. Every row is centred on one vertical axis, which is also the axis of symmetry
of the matched devices. gm_cell looks like this (north is up)::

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
           spines of all nets run north-south here

In the M5 row A is M5A, B is M5B and C (or 6) is a unit of M6. Letters stand for units of two
fingers that share a drain, lower-case letters for single fingers, and d for a dummy. cmff follows
the same plan at a quarter of the width. In its top row C is a unit of M3C, c its odd finger and D
a unit of M3D, and in the M5C row A is a unit of M5C and C one of M6C::

    +--------------------------------------------+---+---------+-------+
    | ntap                                       |   |         |       |
    | M3C/M3D  d c DCDDCD d              M8C     | v |  R6C    |  C6C  |
    | ntap                                       | s |  four   | (d6zc)|
    | M5C/M6C  d ACAACA d                        | s |  rppd   +-------+
    | ptap                                       |   |  bars   |       |
    | M2C                                        | d |  in     |  CC   |
    | ptap                                       | 6 |  series | (gc)  |
    | M1C  d C d                                 | z |         |       |
    | ntap (yc)                                  | c |         |       |
    | M11C                                       |   |         |       |
    | ptap                                       |   |         |       |
    | M9C  M10C  M7C  MND                        |   |         |       |
    +--------------------------------------------+---+---------+-------+

Every MOS is drawn with its gate poly running north-south, so every channel runs east-west. A group
of devices that share a row and a diffusion is one PCell whose fingers the script wires one by one.
Below the diffusion, each source and drain strip drops on Metal1 to its own Metal2 bus, one bus per
net. Above it, each gate is extended on poly, contacted and taken up on Metal1 to a Metal2 gate bus.
Every net then has a Metal3 spine running north-south, and a Via2 joins the spine to each bus of its
net. vss has a second spine east of the rows for the capacitor plates, and d6z (d6zc in cmff) has
its spine there too. The capacitor plates reach their spines on Metal5 (the top plate through a
TopMetal1 tab and a TopVia1 outside the MIM), and the resistor heads reach theirs on Metal4, so no
Metal3 runs east-west and no two nets share a layer where they cross.

Buses and spines are 0.5 um wide. Buses are spaced 0.5 um and spines 0.7 um, which keeps every
Metal2 to Metal5 line clear of the wide-metal spacing rule (0.24 um beside lines wider than
0.39 um). No line reaches the 10 um width of the 0.6 um rule. Metal1 stubs are 0.26 um wide and
stay below the 0.3 um width of the Metal1 wide-line rule.

Matching
--------

M1A and M1B are split over two rows of eight fingers each (1.6 um wide and 7.5 um long). The lower
row is ABBA and the upper row BAAB, in units of two fingers around a shared drain, so the pair is a
common centroid in both directions. Each unit has a source on both sides, so every device sees the
same number of drain and source contacts on each side. A dummy finger closes each row end. Its
gate and both sides are tied to vss, so LVS drops it as shorted. cmff's M1C is one such unit of two
fingers between two dummies, with the same finger size and the same poly direction as M1.

M5A, M6 and M5B share one diffusion and one n-well at vdd, in 20 um fingers. The units form a
palindrome about the cell axis, with the six M6 units spread among the twelve of each M5, so M5A,
M5B and M6 share one centroid. cmff's M5C and M6C are interleaved the same way. The PMOS dummies tie
their gates to their own diffusion, as the NMOS ones do.

M3A/M3B is an ABBAABBA row with dummies. M4A and M4B have nine fingers each, so their odd fingers
take the two row ends and the eight inner units run ABBAABBA. This is interdigitated rather than an
exact common centroid, because the end fingers are one of each.

da and db are mirror images about the axis. In the M1 rows the outer units of one row and the inner
units of the other belong to each side, so both nets have the same bus length in sum. Their spines
sit 1.2 um either side of the axis and run from the M1 rows through the M2 row to the M5 gates. 

Substrate and well ties
-----------------------

Every row carries a tie strip 1 um high along its full length, just north of its gate buses
(ptap1 in NMOS rows, ntap1 in PMOS rows). The NMOS rows thus have a substrate tie within 14 um of
every N+ diffusion, well inside the 20 um of rule LU.b, and a resize of the bias sinks to 8 um
fingers keeps that margin. Each PMOS row has its own n-well, drawn as one box over the row and its
ntap strip. Every well is at vdd except that of the follower cascode M11 (M11C in cmff), whose body
is its own source y (yc). Its tie strip runs east to y's own spine, and NMOS rows stand on either
side, so no other well comes near it. The 20 um fingers of the M5 row are too tall for one strip to
reach every P+ diffusion within the 20 um of rule LU.a, so that row has a second ntap strip under
its buses.

Ports and probed nets
---------------------

Every label is a text on Metal3 (layer 30/25) at the middle of its net's spine, in the top cell.

========  ======================================================  ======================
Cell      Ports                                                   Inner nets labelled
========  ======================================================  ======================
gm_cell   vdd vss inp inn outp outn vprog pcm vcmfb nbias pbias    da db ga gb x d6 y
cmff      vdd vss vcm vprog pcm ncm nbias pbias                    dc gc xc d6c yc
========  ======================================================  ======================

Area
----

=======  ===============  =========
Cell     Size (um)        Area (um2)
=======  ===============  =========
gm_cell  188.8 x 145.4    27,452
cmff     110.8 x 103.4    11,455
=======  ===============  =========

The figures are signoff's CELL.area_um2 from ``signoff run signoff/gm_cell.toml`` and
``signoff/cmff.toml`` at 840c865. The M11 row added 13.1 um to each cell's height (2,480 and
1,456 um2), most of it the row's buses and ties rather than the device.
The bias sinks (2.5 um by 8 um fingers) set the width of gm_cell's bottom row, and the capacitors
stand beside the transistors rather than over them, so both cells have room to shrink.

Verification
------------

``signoff extract signoff/gm_cell.toml gm_cell`` runs LVS in seconds, and ``signoff run
signoff/gm_cell.toml --only drc,lvs`` runs the kit's DRC decks and LVS. Both cells are DRC-clean
(the density rules are not run on these cells) and match their schematics.
