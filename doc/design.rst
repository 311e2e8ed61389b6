Design of wheeltrim-gmc
=======================

wheeltrim-gmc is a second-order gm-C low-pass filter that sits ahead of the ADC of an automotive
sensor interface. Its -3 dB cutoff is trimmed once to 2.0 MHz at 27 C and 3.3 V with a 5-bit code,
and the constant-Gm tuning loop holds it from -40 to 125 C and from 3.0 to 3.6 V. Every device is
an IHP SG13G2 sg13_hv MOS, a cap_cmim or an rppd resistor.

Signal path
-----------

Four identical pseudo-differential transconductors form a two-integrator loop::

   inp/inn --[G1]--> n1 (C1 per side) --[G3]--> out (C2 per side) --> ADC
                      ^                           |   |
                      +------[G2, crossed]--------+ [G4, crossed, out to out]

outp of each cell is the drain on its inn side, so every cell is non-inverting. G2 and G4 take their
inputs crossed, which makes both paths negative feedback, and each G4 gate ties to its own side's
drain. With equal cells H(s) = Gm^2 / (s^2 C1 C2 + s C1 Gm + Gm^2), so C1 = 2 C2 gives a Butterworth
response (Q = 0.707) whose -3 dB point is f0. C2 counts everything on an output node: two
32.45 um cap_cmim squares (about 3.2 pF), the ADC's 0.5 pF, the gates of G2 and G4, the drains and
the drawn wiring, about 4.5 pF in all. C1 is two 54.05 um units per side (about 4.4 pF each) plus the
gates of G3 and the wiring, about 9.3 pF. The integrating capacitors are a leaf block of their own
(int_caps), and their units are sized with every block drawn and extracted, whose wiring adds about
1.7 % to each integrator node (see the failures document). C2 is kept a little under half
of C1, because the transconductors' excess phase at the fast corner adds some Q. Gm is about 80 uS
per cell at the trimmed code.

Transconductor
--------------

Each side has an input device M1 in triode whose drain is held at Vprog by a regulated cascode (M2
with the PMOS amplifier M5), so Gm = beta1 * Vprog. A flipped voltage follower (M6, the NMOS shunt M7
and the fixed PMOS source M8) holds the shared source node x of M5a, M5b and M6 at Vprog + VSG6. M8
feeds about 1.1 times the M5 and M6 currents into x (1.10 at ss_hot), and M7 sinks the excess straight
from x. The M5 and M6 wells sit at vdd, because the body effect lifts the magnitude of VTP5 above VGS2 and keeps M5
saturated.

M1's drain equals Vprog only if VSG5 equals VSG6, and at L = 0.75 um that needs equal VSD as well as
equal current density. M5's drain is M2's gate, at Vprog + VGS2. M6 reaches d6 through the cascode M11,
whose gate is on Vprog and whose body is its own source in a well of its own, so M6's drain sits at
Vprog + VSG11. M11 is sized for VSG11 = 0.79 V at 12.5 uA, between VGS2 at the lowest and highest
codes, and the two drains then move together with the code. Without M11, M6's drain sat at VGS7 and
M1's drain 0.5 % below Vprog at every code (see the failures document).

Each side's load is M3, which mirrors 0.4 ICM from the common-mode feedforward branch, in parallel
with M4, which carries 0.6 ICM at the middle of the common-mode feedback range. M1 (96 um2) and M3
(64 um2) are large to keep flicker noise under a tenth of the output noise. M4's area is limited by
the pole that its gates put on the DDA output. Two M3s on a node
supply 0.8 ICM, less than one cell sinks with its inputs at vcm. The common-mode feedback can
therefore always pull a node down by switching M4 off, and a node that was driven to a rail at
power-up returns once the inputs reach vcm.

M5 and M6 run at L = 0.75 um with W/L = 640. The kit draws one length error per device, so a longer
L shrinks their offset, and it also keeps DIBL from moving M1's VDS between corners (M5 sits at a much
lower VSD than M6). M2 is 40 um wide, so that VGS2 stays well below M5's body-lifted threshold at
ss_hot and the highest trimmed code. The bias sinks M9 and M10 are built from 2.5 um by 8 um fingers
of the nbias line (25 uA and 12.5 uA), and the replica and cmff use two and one of the same fingers,
so their currents are exact quarters of the cell's. The nbias diode in bias_gen is two of these fingers
at 6.25 uA, so the sinks keep their ratio to it from -40 to 125 C. With a 2 um by 2 um diode the
two M9s drew 49.5 uA at ff_cold and 53.7 uA at ff_hot.

Compensation is 1 pF at each cascode gate (M2's gate) to ground, and 2 pF in series with 15 kOhm at
the drain of M6 for the follower. The first release carried 3 pF at each cascode gate, because its
cell testbench read M1's gate-drain feedthrough near 200 MHz as loop peaking (see the failures
document). With the cascode's own current transfer measured instead, 1 pF gives at most 0.14 dB of
cascode peaking, and the follower peaks less than with 3 pF, since the cascode gates no longer load x
through M5. A Miller capacitor of 0.3 pF from ga to da was tried and peaked 1.55 dB on the follower,
and 0.5 pF to ground left 0.33 dB on the cascode, so 1 pF to ground was kept. This saves 4 pF per
cell (about 2700 um2 of cap_cmim) and 1 pF each in the replica and cmff. The replica's follower
carries 1.2 pF with 45 kOhm in place of a quarter of the cell's 2 pF with four times 15 kOhm, because
its drawn wiring on x and y does not shrink with its devices (see the failures document).

Reachable states
----------------

The tuning loop moves Vprog with the code, and the regulated-cascode and follower loops change with
Vprog, so the cell testbench judges the cell in every state a part can reach:

* every code from 0 to 31 at 27 C and 3.3 V, because the tester's search can set any of them, and
* at the corner's own supply and temperature, the code that parts of that corner trim to, plus and
  minus four codes for mismatch.

The trimmed code follows R and C alone, because the constant-Gm loop cancels the MOS corner. The
trim testbench (``signoff sim signoff/wheeltrim.toml trim --corner X --schematic`` at afced3f, on the
schematic) trimmed to code 15 at tt, 24 at ss_hot and 5 at ff_cold, and its eight mismatch samples
spread by one code either way (sigma 0.7 code). The testbench therefore uses codes 11 to 19 with
typical passives, 20 to 28 with slow passives and 1 to 9 with fast passives. With the core
extracted, the wiring capacitance moves each trimmed code up by one (16, 25 and 6 in the sign-off
run at 5f95b15), which the set still covers with three codes to spare on either side.

==============  ===========================  ===================================
corner          states                       Vprog range (schematic)
==============  ===========================  ===================================
tt              codes 0 to 31                0.23 to 0.45 V
ss_hot          codes 0 to 31 at 27 C, 20    0.23 to 0.68 V
                to 28 at 125 C, 3.0 V
ff_cold         codes 0 to 31 at 27 C, 1 to  0.18 to 0.47 V
                9 at -40 C, 3.6 V
ff_hot          codes 0 to 31 at 27 C, 1 to  0.25 to 0.51 V
                9 at 125 C, 3.6 V
==============  ===========================  ===================================

Peaking, VDS error and gm5/gds1 move monotonically with Vprog across the codes (a full sweep at tt,
first-release cell), so the worst state of each set is one of its ends. The loops testbench runs at
codes 31 and 0, or where a corner's parts cannot reach code 31 and the loop cannot regulate there, at
the highest code they reach (doc/crossings.rst).

Loops of the replica and cmff
-----------------------------

gm_replica has two regulated cascodes and one shared follower, and cmff has one cascode and its own
follower. They are quarter-width copies of the cell's loops, but their cascodes drive other loads.
The replica's outn goes into node s of tune_sense, which also holds the 99.9 kOhm reference
resistor, the mirror's output and tune_amp's input gate. Its outp goes into the mirror's cascoded
diode at ib. cmff's cascode drain is pcm, which holds cmff's own diode and the gates of the eight
M3s in the core. The replica's two sides also run at different currents, because their gates sit at
vcm + k Vref/2 and vcm - k Vref/2.

The tuning loop is closed around the replica, so a transfer taken in place would mix it with the
inner loops. The inner-loop testbench (bench inner_loops) therefore builds copies that run from
buffered copies of the real nodes (vtp, vtn, Vprog, vcm, pcm and ncm) and share the real bias lines.
A copy sees the tuning loop's DC point but none of its feedback. Each replica copy is wired to its
own tune_sense and tune_amp as in tune, with a 0 V probe in each drain, and its amplifier still
drives the sense's 1 pF filter capacitor. The loaded cmff copy carries four gm_cells on its pcm,
with their outputs held at vcm and their M4 gates at a copy of pcm, so only the M3 gates load the
line. The testbench stops if any copy's M1 drain, or a replica copy's s, lies more than 1 mV from
the real node, or a replica copy's amplifier output more than 10 mV from Vprog. In practice the
amplifier outputs lie within 0.011 mV and the other nodes closer still. The states are those of the
cell testbench. The larger deck stalls the 20 ns transient operating point at ff_cold, code 9, so a
state whose operating point fails is run again with a 10 ns one.

Each figure is the peak of a closed-loop transfer over its value at 1 kHz, and the row
inner_loop_stability holds every one to the cell's 1 dB.

======================  ===========================================  ===============================
transfer                input to output                              load
======================  ===========================================  ===============================
replica_cascode_s       test current into M1A's drain to the         tune_sense and tune_amp input
                        current into s
replica_cascode_ib      test current into M1B's drain to the         mirror diode at ib
                        current into ib
replica_cascode_held_a  the same two transfers with the drains       held, as in the cell testbench
replica_cascode_held_b  held at the real s and ib
replica_track_a, _b     x to da and db, during the Vprog transfer    tune_sense and tune_amp input
replica_follower        Vprog to x                                   tune_sense and tune_amp input
replica_vprog_a, _b     Vprog to da and db                           tune_sense and tune_amp input
cmff_cascode_held       test current into M1C's drain to the         held
                        current into pcm
cmff_track              xc to dc, during the Vprog transfer          eight M3 gates
cmff_follower           Vprog to xc                                  eight M3 gates
cmff_vprog              Vprog to dc                                  eight M3 gates
======================  ===========================================  ===============================

x is the source of M5, so the drain follows x through the cascode loop alone, and the ratio of the
two node voltages is that loop's closed-loop transfer with its real load. The current into s rolls
off above a few MHz, because s is a 100 kOhm node with the amplifier's gate on it. That figure
therefore hides the loop, and the held transfer of the same side shows it. cmff's diode shares the
pcm net inside the drawn block, so no probe can reach the cascode's current with the load in place.
Its held transfer is the cell testbench's, and the tracking and Vprog transfers carry the load.

The figures do see the loops. With the compensation capacitors of both blocks cut to 3 um by 3 um
at the cascode gates and 5 um by 5 um at the follower (on a scratch copy of the tt netlist, code
31), every transfer peaked 1.4 to 5.6 dB, the tracking transfers included. With the cascode gates
alone cut, the followers peaked too (1.3 to 4.8 dB), because a ringing cascode moves the current
that M5 draws from x.

The table gives the worst peaking in dB over the states that the testbench runs at each corner, from
the sign-off run of ``bash .ci/run`` in a clean clone at fbde3d9 (every leaf block extracted). In the
run at 54c9a31, which ran every state, every transfer peaked most at one end of a set of codes (code 0
or 31 at 27 C and 3.3 V, or the lowest or highest trimmed code at the corner's own supply and
temperature), so the testbench runs those four states a corner only, which takes a tenth of the time.

======================  =====  =======  ======  =======  ======
transfer                tt     ss_cold  ss_hot  ff_cold  ff_hot
======================  =====  =======  ======  =======  ======
replica_cascode_s       0.024  0.022    0.022   0.027    0.028
replica_cascode_ib      0.733  0.785    0.832   0.676    0.676
replica_cascode_held_a  0.136  0.153    0.362   0.120    0.120
replica_cascode_held_b  0.615  0.689    0.837   0.582    0.712
replica_track_a         0      0        0       0        0
replica_track_b         0.000  0.004    0.004   0.007    0
replica_follower        0.476  0.426    0.498   0.540    0.621
replica_vprog_a         0.423  0.380    0.468   0.483    0.581
replica_vprog_b         0.472  0.423    0.492   0.535    0.618
cmff_cascode_held       0.251  0.268    0.411   0.240    0.240
cmff_track              0      0        0       0        0
cmff_follower           0.580  0.668    0.519   0.679    0.667
cmff_vprog              0.408  0.351    0.442   0.485    0.548
======================  =====  =======  ======  =======  ======

The largest figure is the replica's low-side cascode with its drains held, 0.84 dB at ss_hot (code
28, 125 C, 3.0 V), and its low-side cascode in place peaks 0.83 dB there. With the schematic replica
these were 0.68 and 0.63 dB (the run at 54c9a31, gm_cell and cmff extracted): the drawn replica carries
72 fF of wiring on each of da and db, where a quarter of gm_cell's is 35 fF, while its devices and
currents are a quarter of the cell's. The replica's follower peaked 1.14 dB at tt with its quarter-size
compensation and the drawn wiring, and now has 1.2 pF with 45 kOhm, which brings it to 0.62 dB at
ff_hot (see the failures document). The tracking transfers fall off monotonically in every state.
Every figure meets the 1 dB limit with at least 0.16 dB to spare.

Common mode
-----------

The common-mode loop through G2 and G3 is positive: each cell draws more current from both outputs
when its input common mode rises. One differential-difference amplifier (cmfb_dda) per output pair
overpowers it. Each of its two NMOS pairs compares one output with vcm, and their vcm-side drains
meet in a PMOS diode whose gate is the M4 line. A differential swing moves the two pairs in
opposite directions, so only the common mode moves the diode current, even where a pair is fully
steered. The sum-side drains go into a matching dummy diode, so both halves of each pair see the
same VDS. The common-mode transconductance per node is about I4 times the pair's gm/ID, well above
five times Gm.

cmff is a quarter-width copy of one side with its gate at vcm. It makes ICM/4 into a PMOS diode
that every M3 mirrors 1.6 times, and a copy of M3 feeds 0.4 ICM into the NMOS line ncm. Every DDA
tail mirrors ncm, and each M4 mirrors its DDA diode 1.5 times, so M4 carries exactly 0.6 ICM when
the pairs are balanced. The balance point therefore follows ICM over process and temperature, and
the common modes sit within about 15 mV of vcm.

The random part of that error came from the DDA pairs and from the ncm mirror, whose diode (cmff's
MND) and tails were single 8 um2 units at a high overdrive. Each pair device is now 20 um by 2 um,
the same W/L as before at four times the area, so the pair keeps its linear range at a full-scale
output. ncm's diode is cmff's MND, nine units drawn as a row of cmff, and each tail has nine units,
so a tail still carries 0.4 ICM and its VT error is a third of one unit's. The n1 loop is positive
at DC through G2 and G3, so its return ratio starts at -180 deg and it has the least phase to spare.
Each M4 line has a 33 kOhm shunt to vdd through a capacitor (9.6 pF on n1, 3.2 pF on out). The
resistor is drawn in cmfb_dda, whose port vlag is its far end, and the capacitor stands at the top
level. Above
the R-C corner near 0.5 MHz the line's impedance falls, which moves the crossover back to where the
loop lags least and lifts the pole of the M4 gates, while the DC gain stays that of the diode. The
two capacitors take about 8,500 um2 of cap_cmim.

Tuning loop
-----------

trim_dac is an rppd string between vrefp and vrefn whose midpoint is vcm. Two 5-bit trees pick taps
vcm +- k Vref/2 with k = 0.5 * 1.0215^(15.5 - code), so every code step moves the cutoff by the same
2.15 %. The code arrives on five static pins from the chip's trim register, and the DAC's own
inverters make the complements. There is no synthesised logic in the macro, so the logic checks of
the sign-off flow do not apply.

The replica (gm_replica) is a quarter-width transconductor at the same current densities, driven by
k Vref. Its low-side current is copied by a wide-swing cascoded PMOS mirror into node s, which also
receives Vref/R through the reference resistor from vrefp (about 100 kOhm, eight 47.77 um rppd bars
in series, written in the schematic as they are drawn), and the high-side drain sinks from s directly.
tune_amp, a two-stage Miller amplifier with a PMOS input pair, compares s with vrefn and drives Vprog
until the replica's differential current equals Vref/R. Its nulling resistor puts a zero near the
pole at s, so the loop keeps about 90 deg of phase margin. Vprog carries a 1 pF filter capacitor
beside the M6 gates. The replica's Gm is then 1/(k R), each
cell's is four times that, and the cutoff follows 1/(R C). Vprog and ICM feed only gates, so a later
sixth-order filter can share cmff and the tuning loop.

The loop regulates while the replica's cascodes keep their headroom. The replica's drains sit near
vrefn (1.15 V), so M2's VDS is about 1.15 V - Vprog. At ss MOS, 3.6 V and 125 C, node S stays within
2 mV of vrefn (0.2 % of the replica's current, the tune_regulation row) up to a Vprog of about
1.1 V, and above it Vprog runs to the supply (doc/crossings.rst). The sign-off corners need at most
0.79 V (ff_hot, code 31), where S sits 0.25 mV off. The loops testbench prints the error at each
code it runs, read after a 100 us transient, because from power-up the loop needs up to 50 us to
settle at ss_hot and code 31.

The top netlist keeps the three feedback nets (Vprog and the two M4 lines) as two ports each on
wheeltrim_core, driver side and load side. The wheeltrim wrapper joins them, and the loops testbench
inserts its double-injection sources there.

Ports
-----

============  =========  ===========================  =======================================
port          direction  range                        notes
============  =========  ===========================  =======================================
vdd, vss      supply     3.0 to 3.6 V
inp, inn      input      vcm +- 50 mV common mode     0.8 Vpp differential full scale
outp, outn    output     vcm common mode              ADC input, 0.5 pF per side, no DC load
vrefp, vrefn  input      2.15 V, 1.15 V               reference buffer, 22 uA and 12 uA at tt
vcm           output     (vrefp + vrefn)/2            gate loads only
ibias         input      10 uA into the pin
trim0..trim4  input      0 or vdd                     static code, trim0 is the LSB
============  =========  ===========================  =======================================

Simulation notes
----------------

ngspice's Newton iteration does not find the operating point of the whole circuit, so every run
takes it from ngspice's transient operating point (20 ns steps over 20 us, sources at their DC
values). The supply and recovery testbenches power the macro up from zero and reach the same point.
The trim testbench trims the part at 27 C and 3.3 V with the production procedure, from one tone
read at the codes that the procedure asks for (doc/trim.rst), prints the code error against the
.ac cutoffs of the chosen code and its neighbours, and then judges the cutoff at 3.0 and 3.6 V and at -40, 27 and
125 C. It measures the -3 dB point relative to the gain at 1 kHz.

Every leaf block is simulated from its extraction in every filter testbench, and an extracted
netlist names its devices anew. A testbench therefore reads a block's inner node only where the
layout labels it (the list is in doc/layout.rst, section Ports and probed nets), and never a device
inside a drawn block. m4_share reads the DDA diode's current from a copy of the diode in the ac
testbench, on a buffered copy of the same gate line with its drain held at the line, times the 1.5
of the M4 mirror; the copy draws its own mismatch on the samples. The inner_loops testbench reads
the replica's da and db and cmff's dc through their labels. The top level keeps its estimated wire
loads (the integrator nodes, the M4 lines, Vprog, vcm, nbias and pbias, the DAC's outputs, its trim
pins and node s) until it is drawn.
