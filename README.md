# wheeltrim-gmc

wheeltrim-gmc is a hard analog macro on IHP SG13G2 for an automotive sensor-interface chip: a
second-order gm-C anti-alias low-pass filter ahead of the chip's ADC. Its 2.0 MHz cutoff is set
once by a 5-bit production trim at 27 C and holds within 4 % from -40 to 125 C and from 3.0 to
3.6 V. It is built from four pseudo-differential triode transconductors with FVF-regulated
cascodes, a shared common-mode feedforward branch, two differential-difference common-mode
feedback amplifiers and a constant-Gm tuning loop with a 5-bit resistor-string DAC. Every device
is an sg13_hv MOS, a cap_cmim or an rppd resistor.

This is the third release. The whole filter is transistors, and every leaf block (the
transconductor gm_cell, the common-mode feedforward branch cmff, the replica, the common-mode
amplifier, the tuning amplifier and sense, the bias, the trim DAC and the integrating capacitors) is
drawn by `layout/core.py` and simulated from Magic's extraction in every filter testbench. The top
level is not drawn yet and keeps estimated wire loads. A Verilog-A model of the filter (`model/wheeltrim.va`) takes
its parameters from block simulations of the extracted gm_cell at each corner and is held to the
transistors' cutoff. The tester's production trim (`wheeltrim/production.py`) picks the code from
one 0.5 MHz tone read at five codes and then at the candidate code and its neighbours, reading each
part against the extracted filter's own shape, and the testbenches trim every corner and mismatch
sample with it. The
datasheet is [doc/datasheet.rst](doc/datasheet.rst). The design is described in `doc/design.rst`, the layout in
`doc/layout.rst`, the model in `doc/model.rst`, the trim in `doc/trim.rst` and the model population
in `doc/population.rst`.

The macro has no logic. Its trim pins are static levels from the chip's trim register, set once by
the tester, and the DAC's own inverters make their complements. The sign-off's logic checks (a
reset test in Icarus that fails on any unknown output, and the OpenROAD flow with its slack at slow
and fast corners) judge synthesised logic, so they have nothing to judge here.

## Block diagram

```
                 vrefp vrefn  trim0..4                    ibias
                   |     |      |                           |
              +----+-----+------+----+                 +----+-----+
              | trim_dac (rppd string,|                | bias_gen |--- nbias, pbias
              | two 5-bit trees)      |--- vcm         +----------+
              +--+---------------+----+
            vtp,vtn              vcm
              +--+--+     +------+------+
              |replica|-->| tune_sense  |<-- Vref/R (rppd)
              +------+    +------+------+
                                 s
                           +-----+-----+
                           | tune_amp  |--- Vprog ----------------+----------+
                           +-----------+                          |          |
                                                              +---+---+      |
                                                              | cmff  |--- pcm, ncm
                                                              +-------+      |
 inp/inn --[G1]--> n1 (C1) --[G3]--> out (C2) --> outp/outn (ADC)           |
              ^                 |   |                                        |
              +---[G2, crossed]-+ [G4, crossed]     every gm_cell takes Vprog, pcm
       cmfb_dda on n1 and on out drive the M4 loads of their cells
```

## Results

The figures come from one run of `bash .ci/run` (which runs the tests and `signoff run` on each
configuration) in a clean clone at commit ea6464c, with CI=true and an empty HOME. It took 1580 s
(26.3 minutes) on 8 cores and ended with rc 0. "extracted core" means that the testbench simulated
Magic's extraction of every leaf block (capacitance only, fingers joined) under the top level's
estimated wire loads. The five corners are tt (3.3 V, 27 C), ss_cold and ss_hot (3.0 V, -40 and
125 C, slow passives) and ff_cold and ff_hot (3.6 V, -40 and 125 C, fast passives). Mismatch rows
use fixed-seed samples at tt. The trim and thd testbenches trim each part with the production
procedure at 27 C and 3.3 V, and the trim testbench judges it at 3.0 and 3.6 V and at -40, 27 and
125 C. model_cutoff compares the Verilog-A model, one card a corner, with the extracted core at codes
0, 8, 16, 24 and 31. The table was printed by `scripts/results_table.py` from that run's report. Rows
after model_cutoff are the project's own, from the design review. The datasheet's electrical table
(`doc/datasheet.rst`) lists the same rows with their conditions, limits and sources.

| row | netlist | at tt | worst over the run | status |
|---|---|---|---|---|
| cutoff | extracted core | 1.96 to 2.035 MHz | 1.94016 MHz (at least 1.92, at most 2.08) at ff_cold; 30 values from 1.9402 to 2.0433 | pass |
| cutoff_mismatch | extracted core |  | 1.93792 MHz (at least 1.92, at most 2.08) at tt sample 5; 48 values from 1.9379 to 2.0515 | pass |
| passband_gain | extracted core | -0.05323 to -0.001795 dB | -0.0595653 dB (at least -0.5, at most 0.5) at ff_cold; 60 values from -0.059565 to 0.018892 | pass |
| passband_gain_mismatch | extracted core |  | -0.0898323 dB (at least -0.5, at most 0.5) at tt sample 2; 96 values from -0.089832 to 0.057198 | pass |
| reach_low | extracted core | 1.435 MHz | 1.435198 MHz (at most 1.5) at tt | pass |
| reach_high | extracted core | 2.75 MHz | 2.750031 MHz (at least 2.7) at tt | pass |
| thd | extracted core | -63.95 dB | -56.922 dB (at most -46) at ss_hot; 5 values from -68.141 to -56.922 | pass |
| thd_mismatch | extracted core |  | -63.6969 dB (at most -46) at tt sample 4; 4 values from -65.093 to -63.697 | pass |
| noise | extracted core | 141.7 uVrms | 168.144 uVrms (at most 200) at ff_cold; 5 values from 120.15 to 168.14 | pass |
| supply_current | extracted core | 1.012 mA | 1.121126 mA (at most 1.2) at ff_cold temp=27 vdd=3.3; 5 values from 0.92212 to 1.1211 | pass |
| function_typical_gain | extracted core | -0.04817 dB | -0.0481744 dB (at least -1, at most 1) at tt | pass |
| function_typical_rejection | extracted core | 28.42 dB | 28.4211 dB (at least 20) at tt | pass |
| function_gain | extracted core | -0.04817 dB | -0.0656076 dB (at least -1, at most 1) at ss_cold; 5 values from -0.065608 to -0.038519 | pass |
| function_rejection | extracted core | 28.42 dB | 25.1047 dB (at least 20) at ff_cold; 5 values from 25.105 to 31.532 | pass |
| startup | extracted core | 13.77 us | 16.10412 us (at most 50) at ss_hot; 5 values from 12.735 to 16.104 | pass |
| tune_loop_stability | extracted core | 92.03 to 93.47 deg | 88.44616 deg (at least 60) at ff_hot; 10 values from 88.446 to 102.62 | pass |
| cmfb_stability | extracted core | 65.96 to 82.42 deg | 61.6359 deg (at least 60) at ff_hot; 20 values from 61.636 to 90.349 | pass |
| cell_loop_stability | extracted core | 0.07768 to 0.6132 dB | 0.762718 dB (at most 1) at ff_hot; 392 values from 0.071976 to 0.76272 | pass |
| model_cutoff | extracted core | 0.09338 to 0.1628 % | 0.2082 % (at most 2) at ss_cold; 25 values from 0.0144 to 0.2082 | pass |
| cm_shift_error | extracted core | -10.85 to 11.46 mV | 15.99654 mV (at least -20, at most 20) at ff_hot; 20 values from -13.087 to 15.997 | pass |
| cm_shift_error_mismatch | extracted core |  | -14.03783 mV (at least -20, at most 20) at tt sample 3; 32 values from -14.038 to 12.718 | pass |
| m4_share | extracted core | 53.45 to 59.87 % | 67.58139 % (at least 25, at most 75) at ff_hot; 20 values from 43.865 to 67.581 | pass |
| butterworth_peaking | extracted core | 0.02706 dB | 0.06917985 dB (at most 0.1) at ff_cold; 5 values from 0.0042218 to 0.06918 | pass |
| vds_tracking | extracted core | -0.07827 to 0.03014 % | -0.222134 % (at least -1, at most 1) at ss_hot; 196 values from -0.22213 to 0.18334 | pass |
| vds_tracking_mismatch | extracted core |  | 0.7780755 % (at least -1, at most 1) at tt sample 6; 96 values from -0.4771 to 0.77808 | pass |
| m5_gain | extracted core | 3.285 to 6.073 | 2.38207 (at least 2) at ff_cold; 196 values from 2.3821 to 18.204 | pass |
| inner_loop_stability | extracted core | 0 to 0.733 dB | 0.837006 dB (at most 1) at ss_hot; 189 values from 0 to 0.83701 | pass |
| flicker_share | extracted core | 6.513 % | 8.653 % (at most 10) at ss_hot; 5 values from 4.485 to 8.653 | pass |
| startup_cm_out | extracted core | 0.21 mV | 2.145 mV (at least -20, at most 20) at ff_hot; 5 values from -1.304 to 2.145 | pass |
| startup_cm_n1 | extracted core | 0.268 mV | 2.856 mV (at least -20, at most 20) at ff_hot; 5 values from -1.646 to 2.856 | pass |
| recovery_inputs_low | extracted core | 2.149 us | 2.47273 us (at most 20) at ss_hot; 5 values from 1.8945 to 2.4727 | pass |
| recovery_inputs_high | extracted core | 1.808 us | 2.06953 us (at most 20) at ss_hot; 5 values from 1.6145 to 2.0695 | pass |
| cm_pulse_n1 | extracted core | 0.5156 us | 0.836613 us (at most 2) at ss_hot; 5 values from 0.33224 to 0.83661 | pass |
| cm_pulse_out | extracted core | 0.1739 us | 0.31671 us (at most 2) at ss_hot; 5 values from 0.10925 to 0.31671 | pass |
| tune_regulation | extracted core | 0.1725 to 0.1749 mV | 0.2454992 mV (at least -2, at most 2) at ff_hot; 10 values from 0.14413 to 0.2455 | pass |
| cm_tone_n1 | extracted core | -0.2672 to 0.9344 mV | -10.93912 mV (at least -20, at most 20) at ss_cold; 20 values from -10.939 to 2.5942 | pass |
| cm_tone_out | extracted core | -0.1135 to 0.2567 mV | -2.769368 mV (at least -20, at most 20) at ss_cold; 20 values from -2.7694 to 1.7992 | pass |
| overload_release_n1 | extracted core | 0.4 us | 0.66 us (at most 5) at ss_cold; 5 values from 0.2 to 0.66 | pass |
| overload_release_out | extracted core | 0.06 us | 0.14 us (at most 5) at ss_hot; 5 values from 0 to 0.14 | pass |
| trim_code_error | extracted core | 0 | 0 (at least 0, at most 0) at tt; 5 values from 0 to 0 | pass |
| trim_code_error_mismatch | extracted core |  | 0 (at least 0, at most 0) at tt sample 1; 8 values from 0 to 0 | pass |

The run ended in SIGNOFF OPEN for wheeltrim: every row passes, and the only open item is the planted
fault halved_tune_cc, which is still not caught (`signoff/pending`). The planted fault
replica_three_fingers (the replica's input devices at three fingers instead of two) is caught by
model_cutoff at 50.2 to 50.9 %. Every leaf block signed off PASS in its own configuration (below).

Against the same run at f7b6c69, with only gm_cell and cmff drawn, the common-mode loop lost 3.4 deg
at ff_hot (65.0 to 61.6 deg, the drawn M4 gate lines; doc/failures.rst), the replica's inner loops
peak 0.84 dB at ss_hot against 0.76 dB at ff_hot (the drawn replica's drain wiring), the tuning loop
lost 1.6 deg, and every other row's margin changed by less than 4 % of its window (for a one-sided
row, of the size of its limit).

Stretch and reported rows at tt, from the same run: THD -63.9 dB (stretch row, at most -55 dB, met);
the model population's yield after the production trim 100 % of 200 parts with process drawn from
the kit's statistics (stretch row, at least 99 %, met), against 30 % untrimmed at mid-code, and 88 %
against 17 % within +-3 %; the untrimmed mid-code cutoff 2.005 MHz (1.63 to 2.49 MHz over the corners)
with a mismatch spread of 1.07 % (sigma/mean, 8 samples); the untrimmed differential output offset,
-5.4 to +9.8 mV at mean -+ 3 sigma (8 samples); and the differential output per volt of vdd ripple
at mid-code, worst from 10 kHz to 10 MHz, -75.2 dB at tt, -81.0 to -69.1 dB over the corners and
-62.1 to -46.0 dB on the 8 mismatch samples (reported rows supply_ripple_diff and
supply_ripple_diff_mismatch, no limit). The trimmed codes are 16 at tt, 25 with slow passives and 6
with fast passives, each the code whose .ac cutoff at 27 C and 3.3 V lies nearest the 2.008 MHz
target, and so are the codes (15 and 16) of the 8 mismatch samples (rows trim_code_error and
trim_code_error_mismatch).

On 60 mismatch draws at tt (`make mismatch` at 1bffe33: 30 of the sign-off's and 30 of seed 7919)
the trimmed cutoff spans 1.9379 to 2.0621 MHz. 57 parts get the code nearest the target, and 3, each
within 0.07 % of the boundary between codes 16 and 17, get code 17; the trim's prediction was low by
0.05 to 0.11 % on all three, and its design shape was made before the blocks were drawn. Each part's
lowest cutoff gives 1.9209 MHz at mean - 3 sigma and its highest 2.0790 MHz at mean + 3 sigma, margins
of +0.04 % and +0.05 % against the 0.2 % aimed at. M1's VDS error stays within -0.59 to +0.78 % on the
sign-off draws and reaches -1.125 % on one part of seed 7919 (sigma 0.24 and 0.30 %). The code
errors, the VDS part, the margins, the lowest cutoff's aim and the trim's limit at crossings of the
MOS and passive corners are in `signoff/pending`. Longer records are in `doc/mismatch.rst` (60
draws), `doc/trim.rst`, `doc/crossings.rst` (every row holds at four crossings of the MOS and passive
corners, at 8cc1335), `doc/records.rst` (the model's THD against swing, a long spectrum and the
trimmed cutoff against temperature) and `doc/population.rst`.

The leaf blocks, from `signoff run signoff/BLOCK.toml` in the same run. Each block's row is its own
(not locked), judged by its testbench in `benches/blocks/` at the five corners; the area is the
bounding box (signoff's BLOCK.area_um2). The macro uses four gm_cell and two cmfb_dda, so its blocks
cover 207,030 um2 before the top level is drawn. `doc/layout.rst` describes each floorplan and its
matching.

| block | DRC | LVS | own row: worst over five corners (limit) | area | picture |
|---|---|---|---|---|---|
| gm_cell | 0 errors | match | cell_vds, M1's VDS against an ideal Vprog: -0.21029 to 0.16347 % (at least -1, at most 1), SIGNOFF PASS | 30,095 um2 (188.8 x 159.4 um) | [png](layout/gm_cell.png) |
| cmff | 0 errors | match | cmff_share, its DDA tail current over 0.4 ICM: 0.98169 to 1.0103 (at least 0.9, at most 1.1), SIGNOFF PASS | 12,304 um2 (110.8 x 111.1 um) | [png](layout/cmff.png) |
| gm_replica | 0 errors | match | replica_vds, M1's VDS against an ideal Vprog: -0.21782 to 0.22618 % (at least -1, at most 1), SIGNOFF PASS | 11,014 um2 (84.2 x 130.8 um) | [png](layout/gm_replica.png) |
| cmfb_dda | 0 errors | match | dda_cm_gm, common-mode Gm into the four M4: 580.02 to 819.22 uS (at least 500), SIGNOFF PASS | 4,702 um2 (58.8 x 80.0 um) | [png](layout/cmfb_dda.png) |
| tune_amp | 0 errors | match | tune_amp_gain, open-loop gain: 86.264 to 102.16 dB (at least 60), SIGNOFF PASS | 9,382 um2 (131.2 x 71.5 um) | [png](layout/tune_amp.png) |
| tune_sense | 0 errors | match | sense_mirror_supply, mirror ratio change at 3.0 and 3.6 V: -0.0043394 to 0.0013607 % (at least -0.15, at most 0.15), SIGNOFF PASS | 5,326 um2 (74.2 x 71.8 um) | [png](layout/tune_sense.png) |
| bias_gen | 0 errors | match | bias_lines, each line's current over the ideal line's: 0.98169 to 1.0388 (at least 0.96, at most 1.05), SIGNOFF PASS | 2,893 um2 (63.7 x 45.4 um) | [png](layout/bias_gen.png) |
| trim_dac | 0 errors | match | dac_taps, each selected tap against the law: -0.020535 to 0.020358 % (at least -0.1, at most 0.1), SIGNOFF PASS | 12,921 um2 (252.8 x 51.1 um) | [png](layout/trim_dac.png) |
| int_caps | 0 errors | match | int_caps_sides, each side against its own units: 0.33381 to 0.74875 % (at least -1, at most 1), SIGNOFF PASS | 23,406 um2 (125.3 x 186.8 um) | [png](layout/int_caps.png) |
| sum of the nine | | | | 112,043 um2 | |

<img src="layout/gm_cell.png" alt="gm_cell" height="120"> <img src="layout/cmff.png" alt="cmff" height="120"> <img src="layout/gm_replica.png" alt="gm_replica" height="120"> <img src="layout/cmfb_dda.png" alt="cmfb_dda" height="120"> <img src="layout/tune_amp.png" alt="tune_amp" height="120"> <img src="layout/tune_sense.png" alt="tune_sense" height="120"> <img src="layout/bias_gen.png" alt="bias_gen" height="120"> <img src="layout/trim_dac.png" alt="trim_dac" height="120"> <img src="layout/int_caps.png" alt="int_caps" height="120">

Rows that are not met are listed, with their best figure and reason, in `signoff/pending`, which
CI prints.

## Commands

Run each testbench of the filter at the typical corner, or one of them by its name:

    make benches
    make trim

Each target builds what it reads. In a fresh clone the first run draws the core, extracts it, joins
its fingers and compiles the model, and later runs rebuild only what has changed since. The trim
testbench also prints `code_error`, the chosen code less the code among it and its two neighbours
whose .ac cutoff at 27 C and 3.3 V lies nearest the trim target.

Run the tests, as CI does (after the layout, its extraction with joined fingers, the DAC netlist and
the model are built: the FFT, merge, trim and summary tests and `signoff run` on each configuration in
`signoff/`, side by side, each block's on one core and the filter's on the rest):

    make check

Draw every leaf block into `build/gds`, extract each into `build/extracted` and join its fingers into
`build/merged`, and redraw the pictures:

    make layout
    make extract
    $PYTHON_EXE layout/render.py build/gds layout

Records that are too long for CI: the trim, ac, vds and thd testbenches at tt on 30 of the
sign-off's mismatch samples and on 30 samples of a second seed (`MISMATCH_SEED` in the Makefile),
and the cell and loops testbenches at four crossings of the sign-off corners
(`crossings/crossings.toml`, kept out of `signoff/`):

    make mismatch JOBS=3
    make crossings

`make mismatch` writes each run into `build/mismatch/DRAWS/BENCH` with its log in
`build/mismatch/DRAWS.BENCH.txt`, where DRAWS is `signoff` or `seed7919`. It then reads every
sample's trim log and prints, for each set of draws, the lowest and highest trimmed cutoff, each
part's own extremes over supply and temperature with their mean, sigma and 3-sigma margin against
1.92 and 2.08 MHz, the parts with a code error, and the drift from 27 C (`build/mismatch/summary.txt`).
JOBS is optional and left to signoff when it is not given. The summary runs on any trim run with
samples, and fails on a missing sample, a line it cannot read or a missing figure:

    signoff sim signoff/wheeltrim.toml trim --corner tt --samples 3 --seed 77 -j 3 --out build/try/mm
    python3 scripts/mismatch_summary.py --samples 3 seed77=build/try/mm

Records on the Verilog-A model that are too long for CI (THD against swing, a 64-period spectrum,
the trimmed cutoff from -40 to 125 C) and the model's THD against the extracted core at large swings
at ss_hot (`records/records.toml`, described with their results in `doc/records.rst`):

    make records

Tone sweeps at every code at 27 C and 3.3 V for the production trim's design shape (nine nominal
corners of process and passives) and its transistor test parts (mismatch samples at tt, ss and ff),
from `records/trim_design.toml`. The script prints the design shape, `production.DESIGN`, and rewrites
`tests/cases/trim/transistor.json` (doc/trim.rst, section The design shape). Rerun it after any
change to the circuit or the layout:

    make trim-design

Compile the Verilog-A model, and draw the datasheet's plots from a finished sign-off:

    make osdi
    python3 scripts/plot_datasheet.py build/signoff/wheeltrim doc/plots
    python3 scripts/results_table.py build/signoff/wheeltrim --rst COMMIT > doc/datasheet_table.rst

## Tools

The project needs these tools. `.ci/run` checks that signoff, ngspice, OpenVAF and the PDK are there, and installs the Python packages.

| tool | used for |
|---|---|
| `signoff` | the project's sign-off, the tested command on this machine (read `signoff help`). Only a last line of SIGNOFF PASS from `signoff run` is signed off; SIGNOFF OPEN or SIGNOFF FAIL is not |
| ngspice 45 | every simulation, with the PDK's OSDI models and the compiled Verilog-A model |
| OpenVAF | compiles `model/wheeltrim.va` for ngspice (`make osdi`) |
| IHP SG13G2 PDK | under `PDK_ROOT`: device models, PCells and the DRC and LVS decks |
| KLayout (its Python module, `$PYTHON_EXE`) | draws every leaf block (`layout/core.py`) and its picture (`layout/render.py`) |
| Magic and Netgen | extraction and LVS, run by `signoff extract` and `signoff run` |
| Python 3 with numpy, scipy, matplotlib and pytest | testbench scripts, the production trim, the plots and the tests |
| make | the targets above |

## Layout of the repository

| path | contents |
|---|---|
| `cells/` | one leaf block a file, hand-written SPICE subcircuits; `trim_dac.spice` is generated by `scripts/trim_dac_netlist.py`, and signoff compares it with `make dac`'s output |
| `layout/` | the klayout.db script that draws every leaf block, its picture script and the pictures |
| `crossings/` | the configuration of the crossing corners, run by `make crossings` |
| `records/` | the configuration of the long model records, run by `make records` |
| `netlists/` | the levels above the leaf cells: `tune.spice` (tuning loop) and `wheeltrim.spice` (top) |
| `model/` | the Verilog-A model of the filter and its tuning loop |
| `benches/` | ngspice testbenches and the Python command testbenches (`cell.py`, `trim.py`, `thd.py`, `model.py`, `population.py`, and `records.py` for `make records`) that signoff runs; `benches/blocks/` holds each drawn block's own testbench |
| `wheeltrim/` | product Python: the coherent-sampling FFT (`spectrum.py`), ngspice runs (`sim.py`), the production trim (`production.py`, `trim.py`), the model's block simulations (`blocks.py`, `model.py`), the mismatch of block copies (`mismatch.py`), the model population (`population.py`) and the records (`records.py`) |
| `signoff/` | the sign-off configurations (the filter, and each leaf block drawn alone), the locked limits (an exact copy) and the pending list |
| `scripts/` | the DAC netlist generator, the finger-joining script for the extracted core, the pairs' coupling from an extraction (`pair_coupling.py`), the generator of the trim's synthetic cases, the results and datasheet tables, and the plots of the datasheet and the records |
| `tests/` | tests of the FFT, the finger-joining script, the production trim, the population's statistics and the records, their cases in `tests/cases/`, and the planted faults |
| `doc/` | datasheet, design, model, trim, population, layout, design review, failures, crossings, mismatch and model records, and their plots in `doc/plots/` |

