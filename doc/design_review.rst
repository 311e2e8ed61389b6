Design review
=============

The plan was reviewed before any design work, and the changed plan once more after the first
circuits. Each finding below was shown with a concrete failing case. The table keeps the finding,
its severity, the fix or the reason for none, the testbench or run that covers it and its result so
far. Results name the run that made them: ``signoff run signoff/wheeltrim.toml`` on the transistor
schematics at the commit given in the README, unless another command is named.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 14 16

   * - case
     - failing case
     - severity
     - fix
     - covered by
     - result so far
   * - R1
     - A PMOS mirror folding the FVF shunt current back into x makes the follower loop positive, so x
       latches at vdd or stays off from power-up.
     - serious
     - The NMOS shunt M7 sinks from x directly, and the fixed source M8 (1.4 times the M5 and M6
       currents) lifts x at power-up.
     - cell (VDS error, peaking), supply (start-up at every corner), row vds_tracking
     - met: M1's VDS within 0.8 % of Vprog at every corner (worst ff_hot), start-up 12.7 to 16.7 us
   * - R2
     - With M3 mirroring all of ICM, the common-mode feedback cannot remove current, and the positive
       loop through G2 and G3 collapses the outputs with the input common mode 50 mV low.
     - serious
     - M3 mirrors 0.4 ICM and M4 carries 0.6 ICM at balance (0.8/0.2 in the plan, changed by case S1).
       The DDA tails follow ICM through cmff, so the balance point holds over corners.
     - ac at vcm +- 50 mV (rows cm_shift_error, m4_share), supply (startup_cm_out, startup_cm_n1)
     - met: common modes -15.0 to +17.1 mV from vcm, M4 at 41 to 67 % of its range, start-up common modes within 7.8 mV
   * - R3
     - Noise and supply budgets cannot both be met at the first design point.
     - serious
     - Vprog about 0.3 V at tt, vcm 1.65 V, gm5 at least twice gds1 at ff_cold, loads at large
       overdrive.
     - trim (.noise with device shares), supply, cell (row m5_gain)
     - met: noise 184.6 uVrms at ff_cold (over the plan's 180 uVrms budget, under the 200 uVrms limit), supply 1.14 mA at ff, 3.3 V, 27 C, gm5/gds1 2.33 at ff_cold
   * - R4
     - The replica mirror's error follows VDD, which the trimmed cutoff sees from 3.0 to 3.6 V.
     - serious
     - Wide-swing cascoded mirror. The trim testbench trims at 27 C and 3.3 V and judges at 3.0 and
       3.6 V.
     - trim (rows cutoff, cutoff_mismatch)
     - met: trimmed cutoff 1.967 to 2.030 MHz over the corners, supplies and temperatures, 1.940 to 2.032 MHz on 8 mismatch samples
   * - R5
     - An L-C break at the amplifier output reads a false phase margin.
     - serious
     - Return ratios by double injection in the closed circuit, at the driver and load ports of the
       three feedback nets. Planted fault: tune_amp's Miller capacitor halved.
     - loops (rows tune_loop_stability, cmfb_stability), fault halved_tune_cc
     - met: tuning loop 90.2 to 99.1 deg, common-mode loops 61.9 to 79.6 deg. The planted fault is not caught (88.6 deg at tt; 82.0 deg with every block drawn, CI at ea6464c) and is a listed miss
   * - R6
     - The common-mode plant is unstable with one loop open, so a crossover margin alone does not
       show stability.
     - serious
     - The loops testbench also injects 4 uA, 1 us common-mode pulses into n1 and out at code 31 and
       prints their settling.
     - loops (rows cm_pulse_n1, cm_pulse_out)
     - met: pulses settle to 1 mV within 0.07 us at every corner
   * - R7
     - The regulated-cascode loop has about 44 deg of margin at ff_cold, which a differential bench
       never shows.
     - serious
     - 3 pF at each cascode gate, and 2 pF with 15 kOhm at the follower's high-impedance node. The
       cell testbench measures Gm into held outputs, divided by M1's own admittance, and the
       Vprog-to-drain response.
     - cell (row cell_loop_stability)
     - met: at most 0.86 dB (ff_hot)
   * - R8
     - With outp on the wrong side, G4 becomes a negative conductance and the filter oscillates near
       2 MHz.
     - minor
     - outp is the drain on the inn side, G2 and G4 take crossed inputs.
     - ac (row butterworth_peaking), function
     - met: peaking at most 0.065 dB (ff_cold), 200 kHz tone gain -0.07 to -0.04 dB
   * - R9
     - The vcm window breaks the triode or noise budget at either end.
     - minor
     - vcm 1.65 V.
     - trim (noise at every corner), thd at ss_hot
     - met: THD -56.2 dB at ss_hot, noise within limit at every corner
   * - R10
     - M1's noise was understated and flicker noise had no budget.
     - minor
     - Flicker noise at most a tenth of the output noise power. M1 is 96 um2 and M3 64 um2.
     - trim (row flicker_share, device shares in the log)
     - met: flicker 6.7 to 8.5 % of the output noise power

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 14 16

   * - case
     - failing case
     - severity
     - fix
     - covered by
     - result so far
   * - S1
     - Powered up with the inputs at 0 V, n1 climbs to vdd because the two M3s on it supply more
       than G2 sinks, out collapses and the filter latches.
     - serious
     - M3 carries 0.4 ICM and M4 0.6 ICM, so two M3s supply less than one cell sinks at vcm.
     - recovery (rows recovery_inputs_low, recovery_inputs_high)
     - fixed: both common modes settle within 1.0 to 1.23 us of the release, inputs held low or high, every corner
   * - S2
     - A one-tone trim reads a passband gain error as a cutoff error, and the trim testbench's .ac
       search hides it.
     - serious
     - The production trim solves for passband gain, pole frequency and Q together from one tone
       read at five codes (P1 below).
     - tests/test_production_trim.py (a -0.3 dB part among the counter-examples), trim and thd
     - fixed: the -0.3 dB part gets its best code. See P1 for the corners

Review of the changed plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 14 16

   * - case
     - failing case
     - severity
     - fix
     - covered by
     - result so far
   * - C1
     - The trim judges each code by its -3 dB point against 1 kHz, which a tester cannot measure
       from one tone.
     - serious
     - Same as S2. The production trim reads the gain and phase of one tone at five codes and
       computes each code's -3 dB point from the fit and the DAC's code law (P1).
     - tests/test_production_trim.py, trim and thd
     - fixed: see P1
   * - C2
     - Code 31 sat 2.2 % above the 2.7 MHz reach limit before parasitics, and 0.17 pF more per node
       would have missed it.
     - serious
     - R reduced to 99.9 kOhm with the capacitors resized, so the mid-code cutoff is 2.0 MHz at tt.
     - reach (rows reach_low, reach_high)
     - met: 1.438 and 2.798 MHz at tt
   * - C3
     - The n1 common-mode line's open loop has a pole at +231 kHz, so its crossover margin alone
       says little.
     - serious
     - As R6: the pulse settling rows at every corner, and the loops log prints the return ratio at
       1 kHz.
     - loops (rows cm_pulse_n1, cm_pulse_out)
     - met: pulses settle to 1 mV within 0.07 us at every corner
   * - C4
     - The regulated-cascode and follower loops are not broken out for a return ratio.
     - minor
     - None beyond R7: the cell testbench's peaking of Gm and of the Vprog-to-drain response shows
       both loops at every corner.
     - cell (row cell_loop_stability)
     - met: at most 0.86 dB (ff_hot)
   * - C5
     - With C1 = 8 pF and C2 = 4.5 pF, Q is 0.75, not Butterworth.
     - minor
     - C2 is now 3.5 pF of cap_cmim plus the ADC and gates, C1 two 4.45 pF units plus gates.
     - ac (row butterworth_peaking)
     - met: peaking at most 0.065 dB (ff_cold), 200 kHz tone gain -0.07 to -0.04 dB

Review of the first release
---------------------------

The released design was run again on 30 and 24 fixed-seed mismatch samples, at six crossings and at
the end codes. Results below are from ``bash .ci/run`` at c74f6ee (extracted gm_cell and cmff with
their fingers joined, the other blocks schematic) unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 14 16

   * - case
     - failing case
     - severity
     - fix
     - covered by
     - result
   * - F1
     - The cell was judged at mid-code only. At ss_hot a part trims to code 24, and there the cell
       printed 1.55 dB of peaking and a VDS error of -1.10 % (Vprog 0.62 V), 2.05 dB at code 28.
     - serious
     - The cell testbench judges every code at 27 C and 3.3 V and the trimmed codes plus and minus
       four at the corner (the design notes, section Reachable states). The printed peaking was M1's
       feedthrough, so the testbench now measures the cascode's own current transfer. M2 is twice as
       wide and M5 and M6 run at L = 0.75 um, which holds the VDS error at high Vprog. The loops
       testbench prints both code ends.
     - cell (rows cell_loop_stability, vds_tracking, m5_gain), loops (codes 31 and 0)
     - met: peaking at most 0.69 dB (ff_hot), VDS error -0.61 to -0.42 %, gm5/gds1 at least 2.38
       (ff_cold), tuning loop at least 89.9 deg, common-mode loops at least 65.0 deg. At the three
       crossings (doc/crossings.rst) the same rows hold
   * - F2
     - The trimmed cutoff reached 1.928 MHz on one of 24 mismatch samples, because the VDS error
       spread with a sigma of 0.87 % and drifted with Vprog over temperature.
     - serious
     - The length errors of M5 and M6 and the narrow bias sinks were the causes. M5 and M6 run at
       L = 0.75 um, and every sink is built from 2.5 um by 8 um fingers, so the replica carries exact
       quarters of the cell's currents.
     - vds on 16 samples (row vds_tracking_mismatch), trim on 8 samples (row cutoff_mismatch),
       ``make mismatch``
     - met: VDS error -0.95 to -0.15 % on 16 samples, trimmed cutoff at least 1.9442 MHz on 8
       samples. ``make mismatch`` on 30 samples reaches 1.9397 MHz, 0.3 kHz short of the 1.94 MHz
       aimed at (doc/mismatch.rst, signoff/pending)
   * - F3
     - cm_shift_error reached 20.1 mV on one of 30 mismatch samples.
     - serious
     - Sampling each group's mismatch alone put 50 % of the random part's variance in the DDA
       pairs, 29 % in cmff (mostly its ncm diode MND) and 15 % in the DDA tails, and 0.3 % each in
       M3, M4 and M1. The pairs are now 40 um2 a device at the same W/L, and the ncm diode and each
       tail nine units. The systematic part (about 10 mV from the DDA's finite DC gain) stays.
     - ac on 8 samples (row cm_shift_error_mismatch), ``make mismatch``
     - met: 13.9 mV at worst on 8 samples and 15.6 mV on 30 (19.6 and 20.1 mV before), -13.0 to
       16.0 mV over the corners
   * - F4
     - Margins that extraction would eat: cell peaking 0.86 dB, common-mode loop 61.9 deg, noise
       184.6 uVrms, supply 1.136 mA.
     - serious
     - Aims of 0.9 dB, 66 deg, 180 uVrms and 1.08 mA on the extracted core. The cell and noise aims
       followed from the F1 and F2 fixes. The common-mode loop got an R-C lag on each M4 line, and
       the supply current a lighter tune_sense bias and a retrimmed pbias mirror, each after three
       recorded attempts (doc/failures.rst).
     - rows cell_loop_stability, cmfb_stability, noise, supply_current
     - cell 0.69 dB and noise 168.2 uVrms meet their aims. Common-mode loop 65.0 deg (ff_hot) and
       supply 1.121 mA (ff process at 3.3 V) still miss them, and stand in signoff/pending
   * - P2
     - Once the core is extracted, devices are renumbered, so a probe of an M1 or M4 inside gm_cell
       would fail, and a layout fault could be caught by a crash.
     - serious
     - da, db, ga, gb, x and d6 are labelled on metal. The cell testbench reads gm and gds from
       schematic copies of M1B and M5B at the cell's node voltages, and the ac testbench reads M4's
       current as the DDA diode's times 1.5. The layout fault is judged by LVS.
     - every filter bench on the extracted core, fault m1_drain_crossed (gm_cell configuration)
     - met: every row judged with gm_cell and cmff extracted, the layout fault fails LVS
   * - P3
     - Requiring stability at code 31 at every corner asks for a state no part reaches.
     - minor
     - The reachable set is derived from the trimmed codes of each passive corner.
     - cell
     - as F1

Review of the common-mode feedback change
-----------------------------------------

The DDAs' larger pairs, the nine-unit ncm mirror and the R-C lag on each M4 line (F3 and F4) went to
a fresh reviewer, who read the specification and the changed design notes and netlists. The
reviewer's runs were its own decks in a scratch folder and one loops run at ff_hot. The fixes
below are in the design at c74f6ee.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 14 16

   * - case
     - failing case
     - severity
     - fix
     - covered by
     - result
   * - D1
     - With pairs of W/L 20 (n1 loop) and 80 (out loop), a full-scale 200 kHz output (+-0.2 V a side)
       steers each pair almost fully at the tone's peaks. A DC sweep of the pair at tt gave a
       common-mode transconductance of 767 uS at rest and 21 uS at 0.2 V on the out loop. A
       transient at ss_cold, code 24, moved the common modes by +28.5 and -37.6 mV at 0.8 Vpp.
     - serious
     - Pairs back to W/L 10 at 40 um2 (20 um by 2 um), so they keep the linear range of the first
       release at four times its area. The sign-off at 38f2c82 had shown the same fault as a THD of
       -51.8 dB on one mismatch sample.
     - cm_tone at every corner (rows cm_tone_n1, cm_tone_out), thd at every corner and on 4 samples
     - met: with 0.80 and 0.90 Vpp at the output (full scale and +1 dB) at code 26, the common modes
       stay within -10.7 mV of vcm on n1 and -2.7 mV on out, both at ss_cold in the +1 dB tone. At
       ss_cold the n1 figure is -10.1 mV at code 20 and -11.4 mV at code 31. Runs:
       ``signoff sim signoff/wheeltrim.toml cm_tone --corner C --samples 0`` at ca56464 for each of
       the five corners, and the same with ``--at code=20,31`` at ss_cold, extracted core. THD is in
       the README's thd and thd_mismatch rows
   * - D2
     - A 2 Vpp differential overload for two cycles loses common-mode control and clips one output.
       At ss_cold the first cycle after release still had the common modes 50 and 63 mV off, and
       they settled by the second.
     - minor
     - No change to the design. The cm_tone testbench drives 2 Vpp differential for two cycles and
       then releases into the full-scale tone at a zero crossing, which the recovery testbench
       (inputs held at a rail) does not.
     - cm_tone at every corner (rows overload_release_n1, overload_release_out)
     - met: each common mode is back within 5 mV of its settled waveform at most 0.66 us after the
       release on n1 (ss_cold) and 0.14 us on out (ss_hot), 0.76 us on n1 at code 20. The largest
       deviation from vcm in the first cycle after the release is -30.6 mV on n1 and 11.8 mV on
       out, both at ss_hot. Same runs as D1, extracted core
   * - D3
     - The ncm diode's eight extra units were said to be drawn beside MND, but MND is in the drawn
       cmff and the units are in wheeltrim_core, which stays a schematic.
     - minor
     - The netlist's comment now says where the units sit. They are drawn with the top level.
     - reading the netlists
     - done
   * - D4
     - The two lag capacitors take about 8,500 um2 of cap_cmim, half the integrators' area.
     - minor
     - Reported in the design notes. A PMOS gate capacitor would take about a quarter of that, and
       it loses capacitance as vcmfb nears vdd - abs(VTP) in overload. Not changed in this release.
     - doc/design.rst
     - reported

Review of the third release's plan
----------------------------------

The review of the plan gave five findings on the model, the production trim and the population,
P1 to P5. P2 and P3 are in the table of the first release, and the other three are below. The
results name the run that made them.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 14 16

   * - case
     - failing case
     - severity
     - fix
     - covered by
     - result
   * - P1
     - A one-tone trim that fits a Butterworth shape reads the filter's real Q (about 0.733 at tt,
       0.755 at ff_cold) as +0.3 to +0.55 dB of passband gain and trims 3.4 to 5.9 % high. A part
       with -0.3 dB of passband gain is trimmed 3.5 % high by a trim that ignores the gain (S2).
     - serious
     - The production trim fits passband gain, pole frequency and Q together from the gain and
       phase of one tone read at five codes, with each cell's lag and the replica's compression in
       its model, and picks the code on the -3 dB point. It refuses missing or clipped tones, a
       response that does not follow the code, a part that is not the model's shape and a target
       out of reach.
     - tests/test_production_trim.py (synthetic parts with gain errors of -0.5 to +0.5 dB, Q of
       0.68 to 0.78, reading noise, each refusal, and three extracted parts), and the trim and thd
       testbenches, which trim every corner and mismatch sample this way
     - met: every corner trims to the code of the .ac search (16 at tt, 25 with slow passives, 6 with
       fast passives), fitted gain -0.030 to -0.055 dB, and cutoff 1.941 to 2.038 MHz after trim
       (``bash .ci/run`` at e84b09b). 30 mismatch samples reach 1.927 MHz, three of them one code off
       (doc/mismatch.rst). Synthetic cases as in doc/trim.rst
   * - P4
     - A model population with nominal temperature coefficients cannot show the drift between parts
       that the transistors show, and a fault caught only by the stretch yield row gates nothing.
     - serious
     - Each model part carries a VDS offset per cell and per replica (Gm = beta (Vprog + Vos)),
       measured with the tap, capacitor, resistor and sense-path errors on copies of the blocks
       at -40, 27 and 125 C in the population testbench itself. The model takes its tuning law
       (width ratio 4, the DAC's tap law) from the design and only device behaviour from block
       simulations, so the replica fault replica_three_fingers is caught by model_cutoff.
     - population (row trim_yield_stretch), model (row model_cutoff), fault replica_three_fingers
     - met: 99.5 % of 200 parts after trim, 88 % untrimmed at mid-code; drift sigma from 27 to -40 C
       0.27 % on the model against 0.24 % on the transistors' 30 samples; model_cutoff 0.09 to 0.29 %,
       and 50.3 to 50.8 % with the fault, which is caught (``bash .ci/run`` at e84b09b)
   * - P5
     - A cubic fitted on a small sweep cannot show M1 leaving triode near 1.6 Vpp at ss_hot, so a
       model THD plot up to 1.6 Vpp would read too good.
     - minor
     - The model's shape is fitted to seventh order over +-0.9 V of the cell's input at each
       corner, and its THD is checked against transistor transients at 0.8 to 1.6 Vpp at ss_hot.
     - ``make records`` (doc/records.rst, section THD against output swing)
     - missed above 1.2 Vpp: at ss_hot the model follows the transistors within 0.2 dB to 1.2 Vpp, and
       reads -44.0 dB against -35.5 dB at 1.6 Vpp. The fit holds over the whole sweep, so the cause is
       the held outputs of the block sweep (doc/failures.rst). The model's THD is stated as valid to
       1.2 Vpp (``make records`` at b346893)

Review of the second and third releases
---------------------------------------

A fresh reviewer ran the landed design at e145105 on mismatch draws and crossings that the project's
own runs had not used. Its first two findings concern the production trim and the model population,
and the other four the VDS offset's systematic part, the model card per code, the tuning loop's
regulation and the stability of the replica's and cmff's own loops.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 14 16

   * - case
     - failing case
     - severity
     - fix
     - covered by
     - result
   * - H1
     - On 16 fresh mismatch draws at tt, one part's trimmed cutoff fell to 1.9186 MHz at 3.0 V and
       125 C, trimmed to code 14 where code 15 gives 2.008 MHz at 27 C. Ten of 40 fresh parts, and
       three of twelve at ss_hot and ff_cold, were a code off. The fit read their passband gain
       0.1 dB low, because their offsets bend the code law and tilt the gain over the codes, and the
       fit imposed one gain and the design's law. The target, 2.011 MHz, sat off the centre of the
       measured drift.
     - serious
     - Each part is read against the extracted filter's own shape at ss, tt and ff, with its gain,
       Q and law tilts tied to how far its gain, Q and pole frequency sit from that shape (both
       come from offsets over Vprog). The tone moved to 0.5 MHz, and later passes read the candidate
       code and its neighbours. The target is 2.008 MHz, the centre of the drift of the sign-off's
       corners and samples. A part with an extra pole is refused as unlike the design or not a
       biquad, not as a DAC fault.
     - trim testbench (rows trim_code_error and trim_code_error_mismatch), ``make mismatch`` (60
       draws), ``make trim-design`` and tests/test_production_trim.py
     - met at the sign-off's corners and samples, and on 59 of 60 draws: no code error at the five
       corners and on draws 1 to 30, one near-boundary code error (0.13 %) on the 30 draws of
       seed 7919, every part within 1.9397 to 2.0617 MHz (``make mismatch`` at 13d2b11). Margin at
       3 sigma +0.23 % low and +0.09 % high, against 0.2 % aimed at (pending). The 33 swept
       transistor parts all get their best code. At crossings of MOS and passives the -3 dB point is
       read up to 0.55 % off (pending, doc/trim.rst). With the follower cascode (``make mismatch``
       at f7b6c69) no part of the 60 is a code off, every part lies within 1.9378 to 2.0673 MHz, and
       the margins at 3 sigma are +0.18 % low and +0.21 % high. With every block drawn (``make
       mismatch`` at 1bffe33) 3 of the 60 are a code high, each within 0.07 % of a code boundary,
       with the design shape of the schematic blocks still in the trim; every part lies within
       1.9379 to 2.0621 MHz, and the margins at 3 sigma are +0.04 % low and +0.05 % high (pending,
       doc/mismatch.rst)
   * - H2
     - The model population printed 99.5 % after trim, with every part on typical process and on
       the code law that the fit assumed, so it could not show H1.
     - serious
     - Each model part carries the replica's and the sense path's errors read at five codes, so its
       law bends as the transistors' do, and its process is drawn from the kit's statistical
       sections (ten draws). The population prints its law bend, gain tilt, code errors, drift and
       untrimmed spread beside the transistors', and yields at +-4 and +-3 % before and after trim.
       Model parts are read against the model's own shape, moved from the transistors'.
     - population testbench (stretch row trim_yield_stretch), doc/population.rst
     - met: law bend sigma 0.0086 on the model against 0.0097 on 12 transistor samples; untrimmed
       spread 1.28 % (typical process) against 1.48 %; yield after trim 100 % at +-4 % and 87.5 % at
       +-3 %, against 24.5 % and 12 % untrimmed over the process draws; code errors 2 of 200 on the
       typical process and 21 of 200 over the process draws (the limit of H1's fix at crossings)
       (``signoff sim ... population`` at 13d2b11)
   * - H3
     - M1's VDS error reached -1.134 % (code 0, side db) on a fresh draw of 16 and -1.017 % on
       another, against +-1 %, with a systematic part of about -0.45 %.
     - serious
     - The follower's M6 drove d6 directly, so it ran 0.3 to 0.6 V more VSD than M5, and
       channel-length modulation took 1 to 2 mV off VSG6. A PMOS cascode M11 (gate on Vprog, body on
       its source) now puts M6's drain at Vprog + VSG11, near M5's at Vprog + VGS2, in gm_cell, the
       replica and cmff, and the drawn cells carry it in a well of its own.
     - vds testbench (row vds_tracking_mismatch, 16 samples), cell testbench (vds_tracking, every
       state), gm_cell's own row cell_vds, the vds testbench on 30 and 30 draws (doc/mismatch.rst)
     - met: every cell-testbench state within -0.222 to +0.183 % (CI at 54c9a31, against -0.607 to
       -0.419 % before); 16 sign-off draws -0.785 to +0.429 % and 16 of seed 7919 -0.796 to +0.589 %,
       mean -0.093 % over the 32; all 60 draws of both sets inside +-1 %, worst +0.804 % (``signoff
       sim ... vds --samples 30`` at c094337). The spread (sigma 0.24 to 0.27 %) is now the whole error
   * - H4
     - The datasheet's cutoff against code, drawn from the mid-code model card, was 2.03 to 2.06 %
       high at code 31 and about 1 % low at code 0, because the lag kept its mid-code value.
     - minor
     - The lag, the admittances and the shape terms are cubics in Vprog, fitted from block
       simulations at five codes' Vprog, so one card a corner covers every code. The model solves
       the tuning loop for Vprog itself.
     - model testbench (row model_cutoff at codes 0, 8, 16, 24 and 31), tests/test_model.py, the
       datasheet's cutoff-against-code plot
     - met: 0.015 to 0.224 % at the five codes and five corners from one card a corner (CI at
       54c9a31, the same at f7b6c69); replica_three_fingers still caught at 50.2 to 50.9 % (CI at
       f7b6c69, and the same with every block drawn, CI at ea6464c)
   * - H5
     - With ss MOS, fast passives, 3.6 V and 125 C the tuning loop stops regulating at code 31
       (Vprog 1.27 V, S 76 mV above vrefn), the loops testbench loses its figures there, and no
       figure showed the loop's regulation.
     - minor
     - The loops testbench prints S against vrefn and Vprog at each code it runs, read after a
       100 us transient because the loop settles slowly from power-up at ss_hot, and the row
       tune_regulation holds S to 2 mV. The loop regulates up to a Vprog of about 1.1 V (doc/design.rst,
       section Tuning loop). ``make crossings`` includes that crossing, where the loops testbench runs
       the codes that parts reach (10 and 0), because code 28 and up cannot regulate there.
     - loops testbench (row tune_regulation), ``make crossings`` (doc/crossings.rst)
     - met: S within 0.15 to 0.26 mV at every state of the sign-off corners and crossings; at the
       new crossing the loop holds 2 mV to code 27 (Vprog 1.08 V) and loses it at code 28
   * - H6
     - The regulated cascodes and followers inside gm_replica and cmff, with their own loads, had
       no stability figure.
     - minor
     - A testbench drives copies of the replica and cmff from buffered copies of the real nodes,
       with their real loads (tune_sense and tune_amp on the replica's drains, eight M3 gates on
       pcm), and reads the peaking of each loop's closed-loop transfers.
     - inner_loops testbench (row inner_loop_stability, 1 dB)
     - met: at most 0.76 dB (the replica's follower at ff_hot, code 1) over every state of every
       corner (CI at 54c9a31, doc/design.rst, section Loops of the replica and cmff)
