# wheeltrim-gmc

wheeltrim-gmc is a hard analog macro on IHP SG13G2 for an automotive sensor-interface chip: a
second-order gm-C anti-alias low-pass filter ahead of the chip's ADC. Its 2.0 MHz cutoff is set
once by a 5-bit production trim at 27 C and holds within 4 % from -40 to 125 C and from 3.0 to
3.6 V. It is built from four pseudo-differential triode transconductors with FVF-regulated
cascodes, a shared common-mode feedforward branch, two differential-difference common-mode
feedback amplifiers and a constant-Gm tuning loop with a 5-bit resistor-string DAC. Every device
is an sg13_hv MOS, a cap_cmim or an rppd resistor.

This is the second release. The transconductor (gm_cell) and the common-mode feedforward branch
(cmff) are drawn by `layout/core.py`, pass DRC and LVS in their own configurations, and their
extractions replace the schematics in every filter testbench. The filter testbenches take Magic's
extraction with each device's fingers joined into one multi-finger instance
(`scripts/merge_fingers.py`), which signoff matches against the schematic and Magic's wiring
capacitance before it simulates it. The other blocks are still
schematics with estimated wire loads. The design is described in `doc/design.rst` and the layout
in `doc/layout.rst`.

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
a clean clone at commit c74f6ee, with CI=true and an empty HOME. "extracted core" means that the
testbench simulated Magic's extraction of gm_cell and cmff (capacitance only, fingers joined) with
every other block as its schematic. The five corners are tt (3.3 V, 27 C), ss_cold and ss_hot (3.0 V,
-40 and 125 C, slow passives) and ff_cold and ff_hot (3.6 V, -40 and 125 C, fast passives). Mismatch
rows use fixed-seed samples at tt. The trim testbench trims at 27 C and 3.3 V and judges at 3.0 and
3.6 V and at -40, 27 and 125 C. The table was printed by `scripts/results_table.py` from that run's
report. Rows after model_cutoff are the project's own, from the design review.

| row | netlist | at tt | worst over the run | status |
|---|---|---|---|---|
| cutoff | extracted core | 1.957 to 2.033 MHz | 1.94145 MHz (at least 1.92, at most 2.08) at ff_cold; 30 values from 1.9414 to 2.038 | pass |
| cutoff_mismatch | extracted core |  | 2.05762 MHz (at least 1.92, at most 2.08) at tt sample 3; 48 values from 1.9442 to 2.0576 | pass |
| passband_gain | extracted core | -0.05321 to -0.001845 dB | -0.0594979 dB (at least -0.5, at most 0.5) at ff_cold; 60 values from -0.059498 to 0.017933 | pass |
| passband_gain_mismatch | extracted core |  | -0.0919146 dB (at least -0.5, at most 0.5) at tt sample 3; 96 values from -0.091915 to 0.036827 | pass |
| reach_low | extracted core | 1.433 MHz | 1.433257 MHz (at most 1.5) at tt | pass |
| reach_high | extracted core | 2.748 MHz | 2.747787 MHz (at least 2.7) at tt | pass |
| thd | extracted core | -63.92 dB | -56.9437 dB (at most -46) at ss_hot; 5 values from -68.117 to -56.944 | pass |
| thd_mismatch | extracted core |  | -62.6172 dB (at most -46) at tt sample 1; 4 values from -64.102 to -62.617 | pass |
| noise | extracted core | 141.7 uVrms | 168.207 uVrms (at most 200) at ff_cold; 5 values from 120.19 to 168.21 | pass |
| supply_current | extracted core | 1.012 mA | 1.121227 mA (at most 1.2) at ff_cold temp=27 vdd=3.3; 5 values from 0.92178 to 1.1212 | pass |
| function_typical_gain | extracted core | -0.04831 dB | -0.0483067 dB (at least -1, at most 1) at tt | pass |
| function_typical_rejection | extracted core | 28.44 dB | 28.4428 dB (at least 20) at tt | pass |
| function_gain | extracted core | -0.04831 dB | -0.0656025 dB (at least -1, at most 1) at ss_cold; 5 values from -0.065602 to -0.038754 | pass |
| function_rejection | extracted core | 28.44 dB | 25.0705 dB (at least 20) at ff_cold; 5 values from 25.07 to 31.607 | pass |
| startup | extracted core | 13.84 us | 16.24642 us (at most 50) at ss_hot; 5 values from 12.786 to 16.246 | pass |
| tune_loop_stability | extracted core | 93.12 to 95.61 deg | 89.94568 deg (at least 60) at ff_hot; 10 values from 89.946 to 105.88 | pass |
| cmfb_stability | extracted core | 69.37 to 86.65 deg | 65.0219 deg (at least 60) at ff_hot; 20 values from 65.022 to 94.536 | pass |
| cell_loop_stability | extracted core | 0.05258 to 0.5684 dB | 0.69145 dB (at most 1) at ff_hot; 392 values from 0.047552 to 0.69145 | pass |
| model_cutoff |  |  | there is no [[bench]] named model yet | fail |
| cm_shift_error | extracted core | -10.78 to 11.52 mV | 16.0474 mV (at least -20, at most 20) at ff_hot; 20 values from -13.014 to 16.047 | pass |
| cm_shift_error_mismatch | extracted core |  | 13.92906 mV (at least -20, at most 20) at tt sample 1; 32 values from -13.383 to 13.929 | pass |
| m4_share | extracted core | 53.42 to 59.85 % | 67.55751 % (at least 25, at most 75) at ff_hot; 20 values from 43.836 to 67.558 | pass |
| butterworth_peaking | extracted core | 0.02693 dB | 0.06749264 dB (at most 0.1) at ff_cold; 5 values from 0.004545 to 0.067493 | pass |
| vds_tracking | extracted core | -0.5009 to -0.4779 % | -0.607387 % (at least -1, at most 1) at ss_hot; 194 values from -0.60739 to -0.41926 | pass |
| vds_tracking_mismatch | extracted core |  | -0.9500825 % (at least -1, at most 1) at tt sample 3; 96 values from -0.95008 to -0.15263 | pass |
| m5_gain | extracted core | 3.284 to 6.07 | 2.38207 (at least 2) at ff_cold; 196 values from 2.3821 to 18.079 | pass |
| flicker_share | extracted core | 6.513 % | 8.658 % (at most 10) at ss_hot; 5 values from 4.481 to 8.658 | pass |
| startup_cm_out | extracted core | 0.264 mV | 2.189 mV (at least -20, at most 20) at ff_hot; 5 values from -1.255 to 2.189 | pass |
| startup_cm_n1 | extracted core | 0.336 mV | 2.914 mV (at least -20, at most 20) at ff_hot; 5 values from -1.583 to 2.914 | pass |
| recovery_inputs_low | extracted core | 2.146 us | 2.47184 us (at most 20) at ss_hot; 5 values from 1.8899 to 2.4718 | pass |
| recovery_inputs_high | extracted core | 1.806 us | 2.06895 us (at most 20) at ss_hot; 5 values from 1.6134 to 2.069 | pass |
| cm_pulse_n1 | extracted core | 0.5165 us | 0.838268 us (at most 2) at ss_hot; 5 values from 0.33307 to 0.83827 | pass |
| cm_pulse_out | extracted core | 0.1745 us | 0.3189 us (at most 2) at ss_hot; 5 values from 0.10841 to 0.3189 | pass |

The run ended in SIGNOFF OPEN: model_cutoff waits for the third release's model, and the planted
fault halved_tune_cc is still not caught (both in `signoff/pending`). gm_cell and cmff signed off
PASS in their own configurations.

Reported figures at tt, from the same run: the untrimmed mid-code cutoff is 2.003 MHz, its mismatch
spread (sigma/mean over 8 samples) 1.53 %, and the untrimmed differential output offset 10.3 mV (3
sigma over 8 samples). It was 4.0 mV at 5f95b15, on other draws: the extraction is now simulated
with joined fingers, which gives each device the kit's full length mismatch (doc/failures.rst), and
the DDAs' new devices changed every sample's draws, so the two are not a like-for-like pair. THD
at tt is -63.9 dB, which meets the -55 dB stretch row. The supply current at tt is 1.01 mA. The
trimmed codes were 16 at tt (15 to 17 over the mismatch samples), 25 with slow passives and 6 with
fast passives. The 30-sample records of `make mismatch` are in `doc/mismatch.rst`, and the crossing
corners in `doc/crossings.rst`.

gm_cell and cmff, from `signoff run signoff/gm_cell.toml` and `signoff/cmff.toml` in the same run:

| cell | DRC | LVS | block row | area |
|---|---|---|---|---|
| gm_cell | 0 errors | match | cell_vds, M1's VDS against an ideal Vprog: -0.646 to -0.442 % | 24,972 um2 (188.8 x 132.3 um) |
| cmff | 0 errors | match | cmff_share, its DDA tail current against 0.4 ICM: 0.971 to 0.989 | 9,999 um2 (110.8 x 90.3 um) |

Wiring capacitance that extraction added in gm_cell (sum of Magic's coupling and ground capacitors
on each net): da 105 fF, db 108 fF, ga 84 fF, gb 81 fF, x 136 fF, outn 38 fF, outp 36 fF.

![gm_cell](layout/gm_cell.png)
![cmff](layout/cmff.png)

Rows that are not met or not built yet are listed, with their best figure and reason, in
`signoff/pending`, which CI prints. The clean-clone run took 18.8 minutes on 8 cores (1130 s wall,
about 131 CPU minutes), against 75 minutes at 5f95b15 (see doc/failures.rst for why).

## Commands

Run each testbench of the filter at the typical corner:

    make benches

Run the tests, as CI does (the FFT and merge tests, the layout, its extraction with joined fingers
and the DAC netlist, then `signoff run` on each configuration in `signoff/`):

    make check

Draw the core into `build/gds`, extract it into `build/extracted` and join its fingers into
`build/merged`, and redraw the pictures:

    make layout
    make extract
    $PYTHON_EXE layout/render.py build/gds layout

Records that are too long for CI: the ac, trim and thd testbenches on 30 mismatch samples at tt,
and the cell and loops testbenches at three crossings of the sign-off corners
(`crossings/crossings.toml`, kept out of `signoff/`):

    make mismatch
    make crossings

Records on the Verilog-A model that are too long for CI (THD against swing, a 64-period spectrum,
the trimmed cutoff from -40 to 125 C) and the model's THD against the extracted core at large swings
at ss_hot (`records/records.toml`, described with their results in `doc/records.rst`):

    make records

The project needs `signoff`, the tested sign-off command on this machine (read `signoff help`),
ngspice 45 with the IHP SG13G2 PDK under `PDK_ROOT`, and Python 3 with numpy and scipy (and matplotlib for the plots of the records). Only a
last line of SIGNOFF PASS from `signoff run` is signed off. While the pending list has rows, the
run ends in SIGNOFF OPEN or SIGNOFF FAIL, and the macro is not signed off.

## Layout of the repository

| path | contents |
|---|---|
| `cells/` | one leaf block a file, hand-written SPICE subcircuits; `trim_dac.spice` is generated by `scripts/trim_dac_netlist.py`, and signoff compares it with `make dac`'s output |
| `layout/` | the klayout.db script that draws gm_cell and cmff, its picture script and the pictures |
| `crossings/` | the configuration of the crossing corners, run by `make crossings` |
| `records/` | the configuration of the long model records, run by `make records` |
| `netlists/` | the levels above the leaf cells: `tune.spice` (tuning loop) and `wheeltrim.spice` (top) |
| `benches/` | ngspice testbenches and the Python command testbenches (`cell.py`, `trim.py`, `thd.py`, and `records.py` for `make records`) that signoff runs; `benches/blocks/` holds the block testbenches of gm_cell and cmff and two standalone block checks that are not part of the sign-off |
| `wheeltrim/` | product Python: the coherent-sampling FFT (`spectrum.py`), ngspice runs (`sim.py`), the production trim (`production.py`, `trim.py`), the model's block simulations (`blocks.py`, `model.py`), the mismatch of block copies (`mismatch.py`), the model population (`population.py`) and the records (`records.py`) |
| `signoff/` | the sign-off configurations (the filter, and gm_cell and cmff drawn alone), the locked limits (an exact copy) and the pending list |
| `scripts/` | the DAC netlist generator, the finger-joining script for the extracted core, the results table and the plots of the records |
| `tests/` | tests of the FFT on synthetic records and of the finger-joining script, and the planted faults |
| `doc/` | design, layout, design review, failures, crossings, mismatch and model records, and their plots in `doc/plots/` |

The macro has no synthesised logic. The trim code arrives as five static levels from the chip's
trim register, and the DAC's own inverters make the complements, so the logic checks of the flow
do not apply.
