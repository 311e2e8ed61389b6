Design failures
===============

Each entry is a failure met while building the filter, with its cause and the fix.

Gm peaking of 8 dB at 160 MHz
-----------------------------

Cause: with 74 fF at the cascode gates, the regulated-cascode loop crossed over near 290 MHz, above
M1's drain pole (about 140 MHz with M5's gate on that node). The cell bench showed Gm into held
outputs rising 8 dB at 158 MHz.

Fix: 0.6 pF at each cascode gate, sized at ff_cold. Peaking fell under 0.6 dB at the five corners
(scratch runs of gm_cell alone). The larger M1 later needed more (see below).

Vprog-to-drain peaking of 3.7 dB
--------------------------------

Cause: the flipped voltage follower has two poles, the drain of M6 and the source node x, which
carries the sources of M5a, M5b and M6 (about 1.2 pF). A plain capacitor at the drain of M6 only
moved the resonance down (2.7 dB at 6 MHz with 2 pF).

Fix: 2 pF in series with 15 kOhm at the drain of M6, so the zero sits near the pole at x. Peaking
is 0.3 to 0.7 dB over the corners.

gm5 below gds1 at ff_cold
-------------------------

Cause: M5 at 80 um / 2 um runs at an inversion coefficient near 7 at 20 uA, so gm5 was 208 uS
against gds1 of 266 uS at ff_cold (Vprog 0.17 V). M5's noise reaches the output through gds1.

Fix: M5 at 320 um / 0.5 um (same 160 um2), which gives 550 uS, and M6 scaled with it.

M1's VDS 1.1 % below Vprog
--------------------------

Cause: with L = 0.5 um, DIBL matters. M5 sits at about 0.6 V of VSD and M6 at 0.9 V, so M5 needs a
larger VSG than M6 for the same current density, and M1's drain sat 1.1 % low at tt.

Fix: M6 has 15 fingers instead of 16, which raises its current density by the same amount. The error
is now -0.3 % at tt (cell bench).

Operating point does not converge
---------------------------------

Cause: ngspice's Newton iteration, gmin stepping and source stepping all fail on the whole circuit.
The failure needs both the closed tuning loop and the DAC's rppd tap resistors. With the loop open,
or with the tap resistors replaced by ideal ones in a scratch copy, the operating point converges by
gmin stepping. The transient operating point with 50 or 100 ns steps then also failed at some codes
(timestep too small at vrefp).

Fix: every run takes its operating point from ngspice's transient operating point with 20 ns steps
over 20 us and the sources at their DC values (``optran 0 0 0 20n 20u 0`` in the sign-off
configuration). The testbench sources carry explicit DC values, because a PWL source made the
transient operating point fail. The supply and recovery testbenches power up from zero with
``uic`` and land on the same operating point.

Start-up measure against vcm
----------------------------

Cause: the supply testbench first measured settling as the last time each common mode crossed
5 mV from vcm. The DDAs leave about -5 to -6 mV of systematic common-mode error, so the measure
never crossed and failed.

Fix: settling is measured against each node's own final value, and the final error against vcm is a
separate figure with its own row (at most 20 mV).

Common mode 35 mV off vcm at the fast and slow corners
------------------------------------------------------

Cause: the DDA tails came from the fixed bias line, so M4 carried a fixed current at balance, while
the current that M4 must supply (0.6 ICM) moves with process and temperature. The DDA had to stay
unbalanced to make up the difference, which left the common modes up to 35 mV from vcm with the
input common mode 50 mV off (ac testbench, ff_hot and ss corners). The pairs also saw unequal VDS,
because their vcm-side drains went to the diode and the other side to vdd.

Fix: cmff feeds 0.4 ICM into the line ncm that every DDA tail mirrors, and M4 mirrors the DDA diode
1.5 times, so M4 carries exactly 0.6 ICM at balance. The other drains go into a matching dummy
diode. The error is now within 18 mV at every corner.

Response peaking of 0.11 dB
---------------------------

Cause: C2 was a full 4 pF unit plus the ADC's 0.5 pF and the gates, so C1/C2 was about 1.8 and Q
about 0.75. The ac testbench showed 0.11 dB of peaking at ff_cold.

Fix: C2 is a 3.5 pF cap_cmim and C1 two 4.45 pF units per side, with the gates counted, and the
reference resistor moved to 99.9 kOhm so the mid-code cutoff stays near 2.0 MHz. Peaking fell to
0.05 dB at tt. After the cascode capacitors grew to 3 pF, the transconductors' excess phase raised
it to 0.105 dB at ff_cold, and C2 went down to 3.3 pF (0.065 dB at ff_cold, 0.02 dB at tt).

Flicker noise over a tenth of the output noise
----------------------------------------------

Cause: M1 at 14 um2 and the loads at 16 to 20 um2 gave a flicker share of 14 to 24 % of the output
noise power from 1 kHz to 4 MHz (trim testbench, every corner).

Fix: M1 at 96 um2 with the same W/L, M3 at 64 um2, and M4 at 35 um2, where the DDA's output pole
allows it. The share is 8.7 % at ss_hot.

Cascode peaking after the larger M1
-----------------------------------

Cause: the larger M1 adds about 0.16 pF of gate-drain capacitance. Its feedthrough is a zero near
80 MHz that raised |Gm| into held outputs by 10 dB at 1 GHz, with no loop behind it, and its drain
capacitance lowered the drain pole, so the regulated-cascode loop peaked by 1.3 dB at tt and 1.5 dB
at the hot corners.

Fix: the cell testbench divides the output current by M1's own admittance (gm - jw Cgd), so the
figure is the cascode's current transfer. The cascode gate capacitor went from 0.6 to 1.2, 2 and
finally 3 pF. With 3 pF the peaking is 0.0 dB at tt and 0.86 dB at ff_hot.

Planted compensation fault not caught
-------------------------------------

Cause: the nulling resistor of tune_amp puts a zero near the Vprog-to-s pole, so the tuning loop
keeps 88.6 deg of phase margin at tt with its Miller capacitor halved (93.5 deg intact). With every
block drawn it keeps 82.0 deg at tt (92.0 deg intact) and at least 77.4 deg at every corner (the CI
run at ea6464c).

Fix: none. The row stays at 60 deg and the design is not weakened. The fault stays in the
configuration and on the pending list as a miss.

Cell peaking that was M1's feedthrough
--------------------------------------

Cause: at ss_hot and code 28 the cell testbench printed 2.1 dB of Gm peaking near 200 MHz. There,
M1's gate-drain admittance is about twice gm1, and the division by gm - jw Cgd leans on how the
model books that capacitance. A test current injected at M1's drain, with the inputs quiet, showed a
cascode current transfer that peaks only 0.016 dB in the same state, so the loop was well damped and
the 3 pF cascode gate capacitors had been sized on the feedthrough.

Fix: the cell testbench measures the cascode's current transfer from a test current at M1A's drain
to the held output, and the Vprog-to-drain response on a second cell. The cascode gate capacitors
went down to 1 pF.

M1's VDS error at high Vprog
----------------------------

Cause: at ss_hot and the highest trimmed codes (Vprog 0.69 V) M5's VSD fell to 92 mV, because VGS2
rose with ICM, and M1's VDS sat 1.56 % below Vprog. With L = 0.5 um the DIBL of M5 against M6 also
pulled the error from +0.6 % at ff_cold to -1.6 % at ss_hot.

Fix: M2 twice as wide (lower VGS2), and M5 and M6 at L = 0.75 um with W/L kept at 640. The error is
now -0.60 to -0.34 % over every state at ss_hot, ff_cold and ff_hot (schematic).

Spread of M1's VDS error over mismatch
--------------------------------------

Cause: on 16 mismatch samples the VDS error spread with a sigma of 0.87 %. The largest parts were
the length errors of M6 and M5A (the kit draws one length error per device, so width does not
help), then M10 and M9A. The replica's narrow sinks also carried 5.5 and 3.2 uA instead of 5 and
2.5 uA, which gave the replica a built-in VDS offset of +6 mV and a Gm drift of -1.8 % from 27 to
-40 C that the cells did not share.

Fix: M5 and M6 at L = 0.75 um, and every bias sink built from 2.5 um by 8 um fingers of the nbias
line, so the replica and cmff carry exact quarters of the cell's currents. The sigma is now 0.25 %
over codes 0, 16 and 31 on 16 samples at tt (vds testbench, schematic).

gm5 below twice gds1 at the lowest trimmed code
-----------------------------------------------

Cause: with L = 0.75 um and 20 uA, gm5/gds1 was 1.997 at ff_cold and code 4.

Fix: M9 carries 25 uA and M10 12.5 uA, and M8 still feeds 70 uA into x, so its excess over M5A, M5B
and M6 fell from 1.4 to 1.12 times and the supply current did not grow. gm5/gds1 is 2.40 at the
worst state of a schematic run at ff_cold with codes 4 to 12 at -40 C.

Recovery transient stops at tt on the extracted core
----------------------------------------------------

Cause: with gm_cell and cmff extracted, the recovery testbench stopped at tt 7.3 us into the
power-up ramp with a timestep too small at vrefp (``bash .ci/run`` at 5f95b15). The other four
corners ran.

Fix: the transient's step limit went from 20 ns to 10 ns. The testbench alone then settles in 1.07
and 1.13 us at tt (extracted core). The whole sign-off was not run again.

Sign-off run of 75 minutes on the extracted core
------------------------------------------------

Cause: Magic writes one instance per finger, 160 in gm_cell against 20 devices in the schematic, so
every filter run evaluated the transistor model about four times as often, and a trim run took 13
minutes against 4.4 on the schematic. The clean-clone run at 5f95b15 took 75 minutes. Two habits of
the testbenches doubled the rest: an explicit ``op`` before each ``ac`` or ``noise``, although ngspice
finds a new operating point (our 20 us optran transient) for every analysis, and a code search
that bisected from the end codes.

Fix: ``make extract`` joins each device's fingers into one multi-finger instance
(scripts/merge_fingers.py) and keeps every capacitor of Magic's extraction, and signoff takes that
netlist as the cells' ``extracted`` view after matching it against the schematic and Magic's wiring
capacitance. The ac, noise and cell runs no longer start with an ``op`` (the cell testbench reads
Vprog and M1's VDS as device quantities after the ac analysis), the code search uses false
position on the log of the cutoff, and every run but the noise analysis uses the KLU solver. At tt
the trim testbench went from 14.5 minutes (fingers apart) to 1.8 minutes, with the same trimmed code
and cutoffs within 0.03 %; the noise moved from 140.3 to 141.8 uVrms.

The kit draws its length and width mismatch once per instance, so a joined device gets the
mismatch of one ng-finger device, as in the schematic. The netlist with fingers apart averaged
independent draws of the same absolute length error over the fingers, so it gave M1, M5 and M6 a
length mismatch smaller by the square root of their finger count than the kit gives a device of
their size.

Common-mode shift near its limit over mismatch
----------------------------------------------

Cause: cm_shift_error reached 19.6 mV on one of 8 mismatch samples (limit +-20 mV) and 20.1 mV
once on 30. Each common mode sat about 10 mV from vcm with no mismatch at all, because the DDA's
common-mode transconductance at DC was only about five times Gm. The random part (about 3 mV rms at
tt) was split by sampling each group's mismatch alone over the same 8 seeds, with copies of the
kit's MOS subcircuits that always draw their random numbers and scale them by a group switch
(switching mm_ok off skips a draw and changes every later sample). The DDA pairs gave 50 % of the
variance, cmff 29 % (most of it its ncm diode MND), the DDA tails 15 %, and M3, M4 and M1 0.3 %
each.

Fix: each DDA pair device is 40 um2 instead of 10 um2 at the same W/L of 10, the ncm diode is MND
with eight more units in wheeltrim_core, and each tail has nine units, so the tail mirror's VT error
is a third of one unit's. The systematic part was not removed: a higher pair gm/ID raised the DC
loop gain, but it narrowed the pairs' linear range below the output swing (see the next entry).
The figures of the whole run are in the README.

Common-mode loop phase margin under its aim
-------------------------------------------

Cause: the n1 loop is positive at DC through G2 and G3, so its return ratio starts at -180 deg,
rises to about -110 deg near 3 MHz, and a pole near 13 MHz, which we read as the M4 gate line, takes
it back down. More pair gm alone moved the crossover into that pole (a 40 um by 1 um pair on both
loops gave 54.1 deg at ff_hot, code 31). The margin was 60.98 deg at ff_hot against an aim of 66.

Attempts, each with ``signoff sim signoff/wheeltrim.toml loops --corner ff_hot`` on the extracted
core. The first two had DDA pairs of 80 um2 at a higher gm/ID (40 um by 2 um on the n1 loop, 80 um
by 1 um on the out loop), for more DC gain:

1. 33 kOhm in series with 6.4 pF from the n1 loop's M4 line to vdd, and 3.2 pF on the out loop, so
   the line's impedance falls above the R-C corner and the crossover moves back to the phase peak:
   65.5 deg. Missed. With 16.7 kOhm and 6.4 pF the lag sat too near the crossover (55.8 deg), and
   66 kOhm with 3.2 pF gave 60.4 deg.
2. The n1 loop's capacitor at 9.6 pF, so the lag-lead doublet sits lower and lags less at the
   crossover: 66.6 deg at ff_hot, with the tuning loop at 90.2 deg and the pulse settling in 0.44
   and 0.11 us. The whole sign-off then showed 61.0 deg at ff_cold, and THD on a mismatch sample at
   tt rose from -61.8 to -51.8 dB (HD2 -58.8 dB): with pairs of W/L 20 and 80 in weak inversion, a
   full-scale output steers each pair almost fully at the tone's peaks, so the common-mode gain
   falls there. The review of the change showed the same by a DC sweep of the pair and a transient
   at ss_cold (doc/design_review.rst). Not kept.
3. Pairs back to W/L 10 (20 um by 2 um, 40 um2), with the lag network of the second attempt: 65.0
   deg at ff_hot and 68.8 deg at ff_cold, THD -62.9 dB at ff_cold and -62.6 dB at worst on 4 samples
   at tt. Kept. The aim of 66 deg is missed by 1 deg at ff_hot.

Supply current above its aim
----------------------------

Cause: the supply row is judged at 3.3 V and 27 C with code 16 for every process, and with the ff
process the macro drew 1.145 mA against an aim of 1.08 mA (limit 1.2). A breakdown with 0 V sense
sources in copies of the supply testbench's decks (extracted core, 3.3 V, 27 C, ff) gave 219 uA in
each gm_cell, of which 146 uA in M3 and M4 and 73 uA in M8, then 116 uA in the two DDAs, 61 uA in
cmff, 36 uA in tune_sense, 21 uA each in the replica's M8 and in bias_gen, 6 uA in tune_amp and
10 uA into ibias. About 65 % of the total follows ICM (73 uA at that point), because the loads of
the four cells must carry 8 ICM, and ICM is set by the trimmed Gm and the input common mode.

Attempts, each with ``signoff sim signoff/wheeltrim.toml supply --corner ff_cold`` and the cell
testbench at ff_cold and ss_hot:

1. tune_sense's cascode bias from 10 to 3.1 uA (one sink finger, its diode at L = 12 um) and the
   nbias diode built from two of the sinks' fingers at 6.25 uA, so that every nbias ratio holds
   from -40 to 125 C (the 2 um by 2 um diode let the two M9s drift from 49.5 to 53.7 uA between
   ff_cold and ff_hot): 1.134 mA, extracted core. Kept.
2. The cell's follower at half its current (M6 120 um, M10 6.25 uA, M8 60 uA, R6 30 kOhm): 1.092 mA
   with m5_gain 2.38 and follower peaking 0.67 dB at ff_hot, schematic only. Not kept, because
   gm_cell would have to be redrawn, and it spends the same M8 excess as the third attempt.
3. With the first, the pbias mirror at 4.2 um, so that each 4 um M8 finger gives 9.5 uA and M8
   runs 1.10 times its sinks at ss_hot instead of 1.15 to 1.19: 1.118 mA, extracted core, m5_gain
   2.38 at ff_cold. Kept.

The best kept figure is 1.118 mA (1.121 mA in the sign-off at c74f6ee, after the DDA changes), so
the aim stays missed. What remains to cut is in the DDAs,
whose dummy diodes and tails carry 0.4 ICM each, and cutting them lowers the DDA's output pole
while the common-mode loop has little phase to spare (entries above).

Model's cell sweep fails at the cold corners
--------------------------------------------

Cause: the model testbench's DC sweep of gm_cell starts at the lowest Vprog (0.15 V), and at
ss_cold and ff_cold ngspice's transient operating point stopped there on a timestep too small
(nbias, pbias). The first point of each sweep also came from that transient point and sat off the
DC solution by tens of microamperes.

Fix: gmin and source stepping ahead of the transient operating point in that deck, and the sweep
starts one step below zero and drops its first point. The nominal cell is odd in its input, so the
sweep runs from 0 to 1 V and is mirrored.

Model testbench stops at ff_hot
-------------------------------

Cause: the first whole sign-off with the model testbench (``bash .ci/run`` in a clean clone at
7b503d5) stopped at ff_hot, code 31. Fast MOS at 125 C need the highest Vprog, near 0.76 V at code 31, and the cell's
sweep ended at 0.75 V, so the tuning point lay outside the fit. The planted fault on the replica
then counted as not caught, because its row failed without the fault too.

Fix: the sweep runs to 0.85 V (e84b09b). ``signoff sim`` of the model testbench at each corner then
meets the row at every corner and code, 0.09 to 0.29 %.

Production trim refuses every real part
---------------------------------------

Cause: the first procedure fitted a plain biquad with one Q. Each cell's Gm lags by 2 to 4 ns (about
2 deg at 2 MHz), and with it the extracted filter departs from a plain biquad by 57 to 82 times the
reading accuracy, so the trim and thd testbenches stopped at every corner, and the model population
was refused whole.

Fix: the procedure's model lags every cell by omega0 tau = 0.035 (tau falls as Vprog rises with the
code, so the lag at the pole is the same at every code), and the residual is judged against the
reading accuracy plus a model tolerance of 0.035 dB and 0.2 deg (doc/trim.rst).

Production trim one code high
-----------------------------

Cause: with the lag in place, tt and ss were still trimmed one code high (17 and 26). All five
readings sit near the pole, so the fitted passband gain trades against the slope of the code law.
The law was the DAC's geometric one, while the replica's third-order term at k Vref makes f0 rise a
little less at the low codes. The fit put G 0.08 to 0.14 dB too high and read the -3 dB points 0.7
to 1.5 % low.

Fix: the code law carries the replica's compression (coefficient 0.017 per square volt, chosen on
the three extracted parts, so those parts are not an independent check of it). The three parts
then get their codes with errors of -0.24 to +0.26 %.

Model population at 98.5 %
--------------------------

Cause: with the tone at 2.0 MHz, 3 of the 200 model parts left 1.92 to 2.08 MHz (trimmed spread
0.91 % at 27 C against 0.59 % for each part's best code). Each part's VDS offsets add a Gm error
that is the same at every code, so its law departs a little from the design's, and with every
reading near the pole the fitted gain takes that up.

Fix: the tone moves to 1.5 MHz, where the high codes read nearer the passband and pin the gain.
The population reaches 99.5 % (spread 0.70 %), and the three extracted parts read at 1.5 MHz get
their codes with errors of -0.00 to +0.29 %.

Model THD 8.5 dB too good at 1.6 Vpp
------------------------------------

Cause: at ss_hot, the model's THD follows a transistor transient of the whole filter within 0.2 dB
up to 1.2 Vpp, but at 1.6 Vpp it reads -44.0 dB against the transistors' -35.5 dB, whose fifth
harmonic jumps from -72 to -40 dB between 1.2 and 1.6 Vpp. The model's shape is fitted on a DC sweep
of one cell with its outputs held at vcm, so it cannot show what the outputs' own swing does to the
cells' loads and cascodes and to the common-mode loops.

Fix: none yet. The model's THD is stated as valid to 1.2 Vpp at ss_hot (doc/records.rst). A sweep
with the outputs swinging would be the next step.

Trimmed cutoff of 30 samples short of its aim
---------------------------------------------

Cause: with the production trim, the 30 mismatch samples reach 1.9268 MHz (sample 29, one code
below an .ac search's code), against the 1.94 MHz aimed at and the locked 1.92 MHz (doc/mismatch.rst).
A part's own VDS offsets bend its code law, which the fit's passband gain takes up.

Attempts, each a change to the procedure in a scratch copy of 6fc914e, with ``signoff sim
signoff/wheeltrim.toml trim --corner tt --samples 30 -j 3`` and the noise analysis left out of the
testbench (so only the cutoff and passband rows were judged):

1. Nine codes read (0, 4, 8 to 28, 31) in place of five: 1.9268 MHz, sample 29 unchanged.
2. The tone at 1.2 MHz in place of 1.5 MHz: 1.9268 MHz, sample 29 unchanged.
3. The compression coefficient at 0.025 in place of 0.017: 1.9152 MHz (sample 9), which misses the
   locked limit.

None was kept. The aim stays missed at 1.9268 MHz, and the locked limit is met.

Production trim a code off on mismatched parts
----------------------------------------------

Cause: the procedure fitted one passband gain, one Q and the design's code law to a 1.5 MHz tone read at
five codes. A mismatched part's offsets change its Gm by a voltage over Vprog, which moves with the
code, so its law bends and its gain and Q tilt over the codes. The fit took the bend up with a wrong
gain. On 24 .ac-swept mismatch samples at tt (seed 500), 12 of 64 trims (with and without reading
noise) were a code off and the predicted -3 dB point scattered by 0.41 % rms. Reading more codes
does not help: on parts of the model's own shape with gain, Q and law tilts left free, even 32 exact
readings scatter by 0.17 %, because one tone cannot tell the tilts apart.

Fix: the part is read against the design's own shape (the extracted filter's nominal at ss, tt and
ff), and its tilts are tied to how far its gain, Q and law sit from that shape, because both come from
offsets over Vprog. The tone moved to 0.5 MHz, and a second pass reads the candidate code and its
neighbours. The same 24 samples, read at 1.0 MHz because their sweeps have no 0.5 MHz tone, scatter
by 0.08 % and get their best codes (doc/trim.rst).

The cells' lag at the crossings of MOS and passives
---------------------------------------------------

Cause: the design shape follows the sign-off corners, where MOS and passives move together. At a
crossing (ss MOS with fast passives, ff MOS with slow passives) the cells' lag at that pole frequency
sits 0.003 to 0.004 from the design's, and the -3 dB point is read up to 0.55 % off.

Attempts, each on the .ac-swept transistor parts in a scratch copy of the procedure:

1. The lag free with a prior of 0.004 and Q tied to it (0.9 of the lag's offset, as the crossings
   show), at 0.5 and 1.0 MHz: the crossings scattered by 0.15 and 0.28 %, but the tt mismatch samples
   read at 1.0 MHz by 0.23 % in place of 0.08 %, with two code errors in 48 trims.
2. The same at 1.5 and 2.0 MHz, where the lag shows more: the tt samples scattered by 0.22 and 0.18 %
   and the crossings by 0.54 and 0.33 %.
3. The prior of the nominal Q widened from 0.0006 to 0.0015: no change at the crossings (0.40 %).

None was kept. The limit stands (doc/trim.rst, section Limits) and is listed in the pending list.

M1's VDS half a percent below Vprog
-----------------------------------

Cause: the follower's M6 drove the shunt's gate d6 directly, so its drain sat at VGS7 (0.72 V at tt)
while M5's drain sits at Vprog + VGS2. M6 therefore ran 0.27 V (code 0) to 0.57 V (code 31) more VSD
than M5 at tt, and channel-length modulation and DIBL at L = 0.75 um took 1.2 to 2.3 mV off VSG6
against VSG5. M1's drain sat 0.48 to 0.50 % below Vprog at every code, because that VSD difference is
Vprog plus a nearly constant part. The sinks M9 and M10 add a smaller share (0.3 to 0.6 % more current
in M9, which sits at the higher VDS, worth about 0.06 %). Over the sign-off's 16 draws the error
reached -0.95 %, and -1.166 % on the 60 draws of ``make mismatch``.

Fix: a PMOS cascode M11 between M6's drain (node y) and d6, with its gate on Vprog and its body on its
own source in a well of its own, so that y = Vprog + VSG11 follows M5's drain Vprog + VGS2. W/L = 24
(4 fingers of 6 um by 1 um) puts VSG11 at 0.79 V at 12.5 uA, between VGS2 at the lowest and the
highest codes. The replica and cmff take a quarter of it (one finger), so their followers keep the
cell's current densities.

Filter runs twelve times slower with the KLU solver
---------------------------------------------------

Cause: with M11 drawn, every filter run on the extracted core took 50 to 90 s in place of 6 s, and
the trim testbench at tt 14.5 minutes in place of 1.8. The optran transient needed about 36 Newton
iterations a time point (70 000 in all, against 3 900). The schematic cells, or the extracted ones
with any quarter of Magic's wiring capacitors taken out, converged at the usual rate, and so did
the same netlist on ngspice's sparse solver (3 894 iterations, 7.0 s). The KLU factorisation of this
matrix is not accurate enough for Newton's iteration to settle at reltol = 1e-4. KLU had already
reported two of the block decks' matrices singular.

Fix: every configuration runs ngspice's sparse solver (``method=gear sparse``), and the decks that
set it on their own no longer need to. On the old netlist sparse takes about 12 % longer than KLU
(6.7 s against 6.0 s for one ac point).

Population's held transconductors meet a singular matrix
--------------------------------------------------------

Cause: with M11, d6 of each held follower sees only transistor drains and gates at DC. The
population's transconductor deck (held gm_cell and replica copies) stepped gmin into a singular
matrix at the replica's R6 (the CI run at 54c9a31), and the population testbench stopped.

Fix: that deck carries ``.option rshunt=1e12``, as the sense deck already did. 1 TOhm leaks a few
picoamperes, against microamperes in every branch.

Tuning loop's regulation read before it settles
-----------------------------------------------

Cause: every operating point is the state at the end of optran's 20 us transient from power-up.
At ss_hot and code 31 the tuning loop crosses over at 37 kHz and Vprog slews from zero, so at 20 us
node S still sat 2.12 mV above vrefn and Vprog 2.5 mV below its final value. The first loops
testbench read the regulation error at that point, and the CI run at 54c9a31 failed the row
tune_regulation (2 mV) at that state. A 300 us transient from zero settles to 0.236 mV by 50 us.
The same reading put the edge of regulation at the slow MOS, fast passives crossing near code 23,
where the settled loop still regulates at code 24.

Fix: the loops testbench reads S and Vprog after a further 100 us transient at each code. The
other figures keep the 20 us operating point. At ss_hot, code 25 and 125 C, the trim testbench's
cutoff moves by 0.013 % between a 20 us and a 50 or 100 us optran (1.97166 against 1.97191 MHz).

Reference resistor drawn folded reads high
------------------------------------------

Cause: tune_sense's reference resistor was one 384 um rppd bar in the schematic, and the first
drawing folded it into a serpentine of eight segments. Magic extracts each segment as a bar with its
own heads, so the drawn resistor carried seven more pairs of head resistance than the schematic's
one bar and read about 0.5 % high. That moves every cell's Gm, and the cutoff, by the same share.

Fix: the schematic writes the resistor as the eight bars that are drawn (R1 to R8, 47.77 um each),
and the script draws a chain of equal bars as one serpentine of as many segments, so schematic and
extraction agree bar for bar. The testbenches' copies of the reference (the population's held cell,
the mismatch copies) take the same chain.

Cutoff 1.65 % low with every block extracted
--------------------------------------------

Cause: the integrating capacitors were sized on the schematic filter with estimated wire loads. With
every leaf block drawn and extracted, the transconductors' drain and input wiring and the array's own
tabs and spines add about 1.7 % to each integrator node, and the mid-code cutoff at tt fell 1.65 %
(the ac testbench at tt). reach_high, the cutoff at code 31, fell to 2.7042 MHz against its limit of
2.7 MHz.

Fix: the units shrink from 54.5 to 54.05 um (first integrator) and from 33.22 to 32.45 um (second),
two a side, so the extracted filter at tt has the schematic filter's mid-code cutoff and peaking
(2.0046 MHz and 0.0271 dB against 2.0038 MHz and 0.0270 dB). int_caps' own row compares each side
with its own units without wiring.

Replica follower peaking with its drawn wiring
----------------------------------------------

Cause: gm_replica's follower (M6, the shunt M7 and R6 with C6 at d6) was a quarter of gm_cell's, with
a quarter of C6 and four times R6, which keeps the cell's pole and zero only while every node's
capacitance scales with the devices. The drawn replica carries 75 fF of wiring on x and 60 fF on y,
largely because its single nets run a spine on each side of the axis, against 59 fF on x for a quarter of
gm_cell's. The extra pole at x peaked the follower's transfer from Vprog 1.14 dB at tt, code 31, and
the row inner_loop_stability (1 dB) failed (``signoff sim signoff/wheeltrim.toml inner_loops --corner tt``
at 66fee62). Stepping C6 in the extracted netlist: 22 um gave 0.83 dB, 25 um 0.70 dB and 28 um 0.61
dB. A smaller R6 lowers the loop gain at the x pole: 28 um with 45 kOhm gave 0.48 dB on the follower,
with the replica's cascode transfer (0.73 dB) then the largest.

Fix: C6 is 28 um square (1.2 pF) and R6 three 57.5 um bars (45 kOhm). inner_loop_stability reads
0.733 dB at tt. The replica grew from 9,968 to 11,014 um2.

Held cell's transfer meets a singular matrix
--------------------------------------------

Cause: the same floating d6 and d6z at DC as in the population's deck, now in the held gm_cell's
transfer sweep (``wheeltrim/blocks.py``), which the population testbench runs at each condition. With
every block extracted, the first Newton step at 27 C and 3.6 V at tt, and a sweep point at -40 C and
3.6 V, reported a singular matrix at xcell.d6z. Gmin stepping recovered each time, but the testbench
counts any singular matrix as a failed run, and it stopped.

Fix: that deck carries ``.option rshunt=1e12`` as well. The current read at the sweep's centre moves
by 2 parts in 100 000 (10.1272065 against 10.1271882 uA in the reference resistor).

Common-mode loop margin down 3.4 deg with the drawn M4 lines
------------------------------------------------------------

Cause: with every block drawn, the first integrator's common-mode loop at ff_hot and code 31 has
61.6 deg of phase margin, against 65.0 deg with the schematic blocks (the CI runs at 737998e and
f7b6c69). The M4 gate line carries the drawn wiring of both cells' vcmfb gate buses (73 fF a cell)
and of cmfb_dda's diode node (49 fF) beside the top level's 30 fF estimate, and that lowers the pole
of the M4 gates. In the loops deck at ff_hot and code 31, taking the cells' vcmfb wiring out of the
extraction gave back 2.2 deg (63.9 deg), and cmfb_dda's vcmfb wiring 1.2 deg (62.9 deg). The lag
resistor does not help: its three bars at 30, 42 (drawn), 52 and 62 um gave 60.0, 61.7, 61.8 and
61.6 deg.

Fix: none yet. The row's locked limit of 60 deg is met at every corner, and the aim of 66 deg stays
in the pending list with the new figure. Less vcmfb wiring in gm_cell, whose M4 gate bus runs the
width of its top row, is the next attempt.

Two drawings at once remove each other's PCell modules
-----------------------------------------------------

Cause: the kit's PCell library writes each preprocessed PCell module into the temporary folder
(/tmp/ptap1_code_pre.py, for one) and deletes it once loaded. The sign-off builds its two filter
faults side by side, each drawing every block, and in the CI run at fbde3d9 one drawing found the
other's module gone, so the fault replica_three_fingers failed to build, which is no catch.

Fix: ``layout/core.py`` gives the library a temporary folder of its own for each run, and removes it
at the end. Four drawings at once all finish and draw the same cells.

Margins still short of their aims
---------------------------------

The aims for the extracted core were a tenth of each limit as margin. Three stay missed after three
recorded attempts each (above), and their rows still pass their locked limits:

* cmfb_stability, aim 66 deg, limit 60: 65.0 deg at ff_hot after the third attempt, and 61.6 deg with
  every block drawn (above).
* supply_current, aim 1.08 mA, limit 1.2: 1.121 mA with the ff process at 3.3 V and 27 C.
* cutoff_mismatch on 30 samples, aim 1.94 MHz, limit 1.92: 1.9268 MHz with the production trim.

The whole run's worst figures are in the README.
