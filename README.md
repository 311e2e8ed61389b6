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

The figures come from one run of `bash .ci/run` (which runs `signoff run` on each configuration) in
a clean clone at commit f7b6c69, with CI=true and an empty HOME. It took 1181 s (19.7 minutes) on
8 cores and ended with rc 0. "extracted core" means that the testbench simulated Magic's extraction
of gm_cell and cmff (capacitance only, fingers joined) with every other block as its schematic. The
five corners are tt (3.3 V, 27 C), ss_cold and ss_hot (3.0 V, -40 and 125 C, slow passives) and
ff_cold and ff_hot (3.6 V, -40 and 125 C, fast passives). Mismatch rows use fixed-seed samples at tt.
The trim and thd testbenches trim each part with the production procedure at 27 C and 3.3 V, and
the trim testbench judges it at 3.0 and 3.6 V and at -40, 27 and 125 C. model_cutoff compares the
Verilog-A model, one card a corner, with the extracted core at codes 0, 8, 16, 24 and 31. The table
was printed by `scripts/results_table.py` from that run's report. Rows after model_cutoff are the
project's own, from the design review. The datasheet's electrical table (`doc/datasheet.rst`) lists
the same rows with their conditions, limits and sources.

| row | netlist | at tt | worst over the run | status |
|---|---|---|---|---|
| cutoff | extracted core | 1.958 to 2.035 MHz | 1.94261 MHz (at least 1.92, at most 2.08) at ff_cold; 30 values from 1.9426 to 2.0393 | pass |
| cutoff_mismatch | extracted core |  | 1.94392 MHz (at least 1.92, at most 2.08) at tt sample 7; 48 values from 1.9439 to 2.0524 | pass |
| passband_gain | extracted core | -0.05324 to -0.001797 dB | -0.0595642 dB (at least -0.5, at most 0.5) at ff_cold; 60 values from -0.059564 to 0.01793 | pass |
| passband_gain_mismatch | extracted core |  | -0.0801323 dB (at least -0.5, at most 0.5) at tt sample 4; 96 values from -0.080132 to 0.019439 | pass |
| reach_low | extracted core | 1.435 MHz | 1.434602 MHz (at most 1.5) at tt | pass |
| reach_high | extracted core | 2.749 MHz | 2.748858 MHz (at least 2.7) at tt | pass |
| thd | extracted core | -63.93 dB | -56.9302 dB (at most -46) at ss_hot; 5 values from -68.14 to -56.93 | pass |
| thd_mismatch | extracted core |  | -62.7653 dB (at most -46) at tt sample 2; 4 values from -63.929 to -62.765 | pass |
| noise | extracted core | 141.6 uVrms | 168.071 uVrms (at most 200) at ff_cold; 5 values from 120.14 to 168.07 | pass |
| supply_current | extracted core | 1.013 mA | 1.121514 mA (at most 1.2) at ff_cold temp=27 vdd=3.3; 5 values from 0.92201 to 1.1215 | pass |
| function_typical_gain | extracted core | -0.04831 dB | -0.0483139 dB (at least -1, at most 1) at tt | pass |
| function_typical_rejection | extracted core | 28.43 dB | 28.4338 dB (at least 20) at tt | pass |
| function_gain | extracted core | -0.04831 dB | -0.0655692 dB (at least -1, at most 1) at ss_cold; 5 values from -0.065569 to -0.03871 | pass |
| function_rejection | extracted core | 28.43 dB | 25.0604 dB (at least 20) at ff_cold; 5 values from 25.06 to 31.599 | pass |
| startup | extracted core | 13.84 us | 16.2561 us (at most 50) at ss_hot; 5 values from 12.794 to 16.256 | pass |
| tune_loop_stability | extracted core | 93.18 to 95.73 deg | 90.01662 deg (at least 60) at ff_hot; 10 values from 90.017 to 106.09 | pass |
| cmfb_stability | extracted core | 69.41 to 86.91 deg | 65.032 deg (at least 60) at ff_hot; 20 values from 65.032 to 94.566 | pass |
| cell_loop_stability | extracted core | 0.07205 to 0.603 dB | 0.749518 dB (at most 1) at ff_hot; 392 values from 0.064827 to 0.74952 | pass |
| model_cutoff | extracted core | 0.1101 to 0.1755 % | 0.2238 % (at most 2) at ss_cold; 25 values from 0.0145 to 0.2238 | pass |
| cm_shift_error | extracted core | -10.85 to 11.46 mV | 15.9973 mV (at least -20, at most 20) at ff_hot; 20 values from -13.078 to 15.997 | pass |
| cm_shift_error_mismatch | extracted core |  | 15.76711 mV (at least -20, at most 20) at tt sample 2; 32 values from -14.209 to 15.767 | pass |
| m4_share | extracted core | 53.45 to 59.88 % | 67.58483 % (at least 25, at most 75) at ff_hot; 20 values from 43.867 to 67.585 | pass |
| butterworth_peaking | extracted core | 0.02703 dB | 0.06767835 dB (at most 0.1) at ff_cold; 5 values from 0.0045825 to 0.067678 | pass |
| vds_tracking | extracted core | -0.07829 to 0.03009 % | -0.221566 % (at least -1, at most 1) at ss_hot; 196 values from -0.22157 to 0.18282 | pass |
| vds_tracking_mismatch | extracted core |  | -0.7849154 % (at least -1, at most 1) at tt sample 6; 96 values from -0.78492 to 0.42911 | pass |
| m5_gain | extracted core | 3.285 to 6.075 | 2.383 (at least 2) at ff_cold; 196 values from 2.383 to 18.115 | pass |
| inner_loop_stability | extracted core | 0 to 0.5846 dB | 0.757904 dB (at most 1) at ff_hot; 185 values from 0 to 0.7579 | pass |
| flicker_share | extracted core | 6.517 % | 8.66 % (at most 10) at ss_hot; 5 values from 4.485 to 8.66 | pass |
| startup_cm_out | extracted core | 0.21 mV | 2.145 mV (at least -20, at most 20) at ff_hot; 5 values from -1.304 to 2.145 | pass |
| startup_cm_n1 | extracted core | 0.267 mV | 2.856 mV (at least -20, at most 20) at ff_hot; 5 values from -1.646 to 2.856 | pass |
| recovery_inputs_low | extracted core | 2.146 us | 2.47231 us (at most 20) at ss_hot; 5 values from 1.8908 to 2.4723 | pass |
| recovery_inputs_high | extracted core | 1.806 us | 2.06906 us (at most 20) at ss_hot; 5 values from 1.612 to 2.0691 | pass |
| cm_pulse_n1 | extracted core | 0.5165 us | 0.838455 us (at most 2) at ss_hot; 5 values from 0.3329 to 0.83845 | pass |
| cm_pulse_out | extracted core | 0.1742 us | 0.31898 us (at most 2) at ss_hot; 5 values from 0.10913 to 0.31898 | pass |
| tune_regulation | extracted core | 0.1741 to 0.1765 mV | 0.2543663 mV (at least -2, at most 2) at ff_hot; 10 values from 0.14568 to 0.25437 | pass |
| cm_tone_n1 | extracted core | -0.2596 to 0.9119 mV | -10.95631 mV (at least -20, at most 20) at ss_cold; 20 values from -10.956 to 2.6165 | pass |
| cm_tone_out | extracted core | -0.1088 to 0.2434 mV | -2.738802 mV (at least -20, at most 20) at ss_cold; 20 values from -2.7388 to 1.8026 | pass |
| overload_release_n1 | extracted core | 0.4 us | 0.66 us (at most 5) at ss_cold; 5 values from 0.2 to 0.66 | pass |
| overload_release_out | extracted core | 0.06 us | 0.14 us (at most 5) at ss_hot; 5 values from 0 to 0.14 | pass |
| trim_code_error | extracted core | 0 | 0 (at least 0, at most 0) at tt; 5 values from 0 to 0 | pass |
| trim_code_error_mismatch | extracted core |  | 0 (at least 0, at most 0) at tt sample 1; 8 values from 0 to 0 | pass |

The run ended in SIGNOFF OPEN for wheeltrim: every row passes, and the only open item is the planted
fault halved_tune_cc, which is still not caught (`signoff/pending`). The planted fault
replica_three_fingers (the replica's input devices at three fingers instead of two) is caught by
model_cutoff at 50.2 to 50.9 %. gm_cell and cmff signed off PASS in their own configurations.

Stretch and reported rows at tt, from the same run: THD -63.9 dB (stretch row, at most -55 dB, met);
the model population's yield after the production trim 100 % of 200 parts with process drawn from
the kit's statistics (stretch row, at least 99 %, met), against 25 % untrimmed at mid-code, and 86 %
against 11.5 % within +-3 %; the untrimmed mid-code cutoff 2.004 MHz (1.63 to 2.49 MHz over the
corners) with a mismatch spread of 0.99 % (sigma/mean, 8 samples); and the untrimmed differential
output offset 18.4 mV (3 sigma about a mean of -1.8 mV, 8 samples). The last two were 1.53 % and
10.3 mV at 249d00b. The follower cascodes add devices to the netlist, so the kit's fixed seeds now
draw different mismatch for the same sample numbers, and M11 cannot add a differential offset of its
own, because both sides share the follower. On 60 draws the offset is 11.6 to 11.9 mV at 3 sigma
(below). The trimmed
codes are 16 at tt, 25 with slow passives and 6 with fast passives, each the code whose .ac cutoff
at 27 C and 3.3 V lies nearest the 2.008 MHz target, and so are the codes of the 8 mismatch samples
(rows trim_code_error and trim_code_error_mismatch).

On 60 mismatch draws at tt (`make mismatch` at f7b6c69: 30 of the sign-off's and 30 of seed 7919)
the trimmed cutoff spans 1.9378 to 2.0673 MHz, and every part gets the code nearest the target. Each
part's lowest cutoff gives 1.9234 MHz at mean - 3 sigma and its highest 2.0757 MHz at mean + 3 sigma,
margins of +0.18 % and +0.21 % against the 0.2 % aimed at. M1's VDS error stays within -0.80 to
+0.80 % (mean -0.04 %), and the untrimmed output offset is 11.9 and 11.6 mV at 3 sigma on the two sets
of 30. The low-side margin, the lowest cutoff's aim and the trim's limit at crossings of the MOS and
passive corners are in `signoff/pending`.
Longer records are in `doc/mismatch.rst` (60 draws), `doc/trim.rst`, `doc/crossings.rst`,
`doc/records.rst` (the model's THD against swing, a long spectrum and the trimmed cutoff against
temperature) and `doc/population.rst`.

gm_cell and cmff, from `signoff run signoff/gm_cell.toml` and `signoff/cmff.toml` in the same run:

| cell | DRC | LVS | block row | area |
|---|---|---|---|---|
| gm_cell | 0 errors | match | cell_vds, M1's VDS against an ideal Vprog: -0.210 to +0.163 % | 27,452 um2 (188.8 x 145.4 um) |
| cmff | 0 errors | match | cmff_share, its DDA tail current against 0.4 ICM: 0.973 to 0.993 | 11,455 um2 (110.8 x 103.4 um) |

Wiring capacitance that extraction added in gm_cell (sum of Magic's coupling and ground capacitors
on each net): da 106 fF, db 109 fF, ga 87 fF, gb 81 fF, x 137 fF, outn 40 fF, outp 35 fF, and 41 fF on
M6's drain y.

![gm_cell](layout/gm_cell.png)
![cmff](layout/cmff.png)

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

