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
extractions replace the schematics in every filter testbench. The other blocks are still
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
a clean clone at commit 5f95b15, with CI=true. "extracted core" means that the testbench simulated
the Magic extraction of gm_cell and cmff (capacitance only) with every other block as its schematic.
The five corners are tt (3.3 V, 27 C), ss_cold and ss_hot (3.0 V, -40 and 125 C, slow passives) and
ff_cold and ff_hot (3.6 V, -40 and 125 C, fast passives). Mismatch rows use fixed-seed samples at tt.
The trim testbench trims at 27 C and 3.3 V and judges at 3.0 and 3.6 V and at -40, 27 and 125 C. The
table was printed by `scripts/results_table.py` from that run's report. Rows after model_cutoff are
the project's own, from the design review.

| row | netlist | at tt | worst over the run | status |
|---|---|---|---|---|
| cutoff | extracted core | 1.971 to 2.048 MHz | 2.05133 MHz (at least 1.92, at most 2.08) at ss_cold; 30 values from 1.957 to 2.0513 | pass |
| cutoff_mismatch | extracted core |  | 1.93963 MHz (at least 1.92, at most 2.08) at tt sample 3; 48 values from 1.9396 to 2.0496 | pass |
| passband_gain | extracted core | -0.05578 to -0.005228 dB | -0.0630379 dB (at least -0.5, at most 0.5) at ff_cold; 60 values from -0.063038 to 0.013324 | pass |
| passband_gain_mismatch | extracted core |  | -0.0707474 dB (at least -0.5, at most 0.5) at tt sample 1; 96 values from -0.070747 to 0.027221 | pass |
| reach_low | extracted core | 1.444 MHz | 1.44351 MHz (at most 1.5) at tt | pass |
| reach_high | extracted core | 2.767 MHz | 2.767299 MHz (at least 2.7) at tt | pass |
| thd | extracted core | -64.16 dB | -56.6507 dB (at most -46) at ss_hot; 5 values from -68.774 to -56.651 | pass |
| thd_mismatch | extracted core |  | -60.9161 dB (at most -46) at tt sample 4; 4 values from -63.663 to -60.916 | pass |
| noise | extracted core | 140.3 uVrms | 167.153 uVrms (at most 200) at ff_cold; 5 values from 118.79 to 167.15 | pass |
| supply_current | extracted core | 1.037 mA | 1.144978 mA (at most 1.2) at ff_cold temp=27 vdd=3.3; 5 values from 0.94661 to 1.145 | pass |
| function_typical_gain | extracted core | -0.05114 dB | -0.0511403 dB (at least -1, at most 1) at tt | pass |
| function_typical_rejection | extracted core | 28.28 dB | 28.2829 dB (at least 20) at tt | pass |
| function_gain | extracted core | -0.05114 dB | -0.067142 dB (at least -1, at most 1) at ss_cold; 5 values from -0.067142 to -0.042061 | pass |
| function_rejection | extracted core | 28.28 dB | 24.8906 dB (at least 20) at ff_cold; 5 values from 24.891 to 31.465 | pass |
| startup | extracted core | 13.7 us | 16.15321 us (at most 50) at ss_hot; 5 values from 12.635 to 16.153 | pass |
| tune_loop_stability | extracted core | 93.46 to 96.26 deg | 90.18518 deg (at least 60) at ff_hot; 10 values from 90.185 to 106.93 | pass |
| cmfb_stability | extracted core | 65.1 to 72.26 deg | 60.9306 deg (at least 60) at ff_hot; 20 values from 60.931 to 79.199 | pass |
| cell_loop_stability | extracted core | 0.05945 to 0.5524 dB | 0.669893 dB (at most 1) at ff_hot; 392 values from 0.054815 to 0.66989 | pass |
| model_cutoff |  |  | there is no [[bench]] named model yet | fail |
| cm_shift_error | extracted core | -12.59 to 9.041 mV | -16.0951 mV (at least -20, at most 20) at ss_hot; 20 values from -16.095 to 11.84 | pass |
| cm_shift_error_mismatch | extracted core |  | 19.6165 mV (at least -20, at most 20) at tt sample 4; 32 values from -18.503 to 19.616 | pass |
| m4_share | extracted core | 53.33 to 59.74 % | 67.34942 % (at least 25, at most 75) at ff_hot; 20 values from 43.823 to 67.349 | pass |
| butterworth_peaking | extracted core | 0.02369 dB | 0.06234522 dB (at most 0.1) at ff_cold; 5 values from 0.0032858 to 0.062345 | pass |
| vds_tracking | extracted core | -0.4755 to -0.432 % | -0.6021 % (at least -1, at most 1) at ss_hot; 196 values from -0.6021 to -0.31658 | pass |
| vds_tracking_mismatch | extracted core |  | -0.8313413 % (at least -1, at most 1) at tt sample 7; 96 values from -0.83134 to 0.12947 | pass |
| m5_gain | extracted core | 3.321 to 6.138 | 2.3442 (at least 2) at ff_cold; 196 values from 2.3442 to 18.743 | pass |
| flicker_share | extracted core | 6.626 % | 8.835 % (at most 10) at ss_hot; 5 values from 4.528 to 8.835 | pass |
| startup_cm_out | extracted core | -1.43 mV | -2.017 mV (at least -20, at most 20) at ss_hot; 5 values from -2.017 to -0.795 | pass |
| startup_cm_n1 | extracted core | -1.806 mV | -2.706 mV (at least -20, at most 20) at ss_hot; 5 values from -2.706 to -0.981 | pass |
| recovery_inputs_low | extracted core | see below | at tt the run stopped with a timestep too small during the ramp; the other four corners 1.011 to 1.096 us (at most 20) | fail in that run |
| recovery_inputs_high | extracted core | see below | at tt the run stopped with a timestep too small during the ramp; the other four corners 1.006 to 1.175 us (at most 20) | fail in that run |
| cm_pulse_n1 | extracted core | 0.04481 us | 0.070643 us (at most 2) at ss_hot; 5 values from 0.034328 to 0.070643 | pass |
| cm_pulse_out | extracted core | 0.04904 us | 0.06058 us (at most 2) at ss_hot; 5 values from 0.0416 to 0.06058 | pass |

That run ended in SIGNOFF FAIL, because the recovery testbench stopped at tt with a timestep too
small at vrefp during the power-up ramp. The next commit limits its step to 10 ns. Runs of that
testbench alone (`signoff sim signoff/wheeltrim.toml recovery --corner tt`, extracted core) then
settled in 1.067 us (inputs low) and 1.126 us (inputs high) at tt, and within 1.006 to 1.177 us at
the other four corners. The whole sign-off was not run again on that commit.

Reported figures at tt, from the same run: the untrimmed mid-code cutoff is 2.017 MHz, its mismatch
spread (sigma/mean over 8 samples) 1.47 %, and the untrimmed differential output offset 4.0 mV (3
sigma over 8 samples). THD at tt is -64.2 dB, which meets the -55 dB stretch row. The supply current
at tt is 1.04 mA. The trimmed codes on the extracted core were 16 at tt, 25 with slow passives and 6
with fast passives.

gm_cell and cmff, from `signoff run signoff/gm_cell.toml` and `signoff/cmff.toml` in the same run:

| cell | DRC | LVS | block row | area |
|---|---|---|---|---|
| gm_cell | 0 errors | match | cell_vds, M1's VDS against an ideal Vprog | 24,972 um2 (188.8 x 132.3 um) |
| cmff | 0 errors | match | cmff_share, its DDA tail current against 0.4 ICM | 9,999 um2 (110.8 x 90.3 um) |

Wiring capacitance that extraction added in gm_cell (sum of Magic's coupling and ground capacitors
on each net): da 105 fF, db 108 fF, ga 84 fF, gb 81 fF, x 136 fF, outn 38 fF, outp 36 fF.

![gm_cell](layout/gm_cell.png)
![cmff](layout/cmff.png)

Rows that are not met or not built yet are listed, with their best figure and reason, in
`signoff/pending`, which CI prints. The clean-clone run took 75 minutes on 8 cores, well over the
30 minutes aimed at, because the extracted core is simulated finger by finger.

## Commands

Run each testbench of the filter at the typical corner:

    make benches

Run the tests, as CI does (the FFT tests, the layout and the DAC netlist, then `signoff run` on each
configuration in `signoff/`):

    make check

Draw the core into `build/gds`, and redraw the pictures:

    make layout
    $PYTHON_EXE layout/render.py build/gds layout

Records that are too long for CI: the ac, trim and thd testbenches on 30 mismatch samples at tt,
and the cell and loops testbenches at three crossings of the sign-off corners
(`crossings/crossings.toml`, kept out of `signoff/`):

    make mismatch
    make crossings

The project needs `signoff`, the tested sign-off command on this machine (read `signoff help`),
ngspice 45 with the IHP SG13G2 PDK under `PDK_ROOT`, and Python 3 with numpy and scipy. Only a
last line of SIGNOFF PASS from `signoff run` is signed off. While the pending list has rows, the
run ends in SIGNOFF OPEN or SIGNOFF FAIL, and the macro is not signed off.

## Layout of the repository

| path | contents |
|---|---|
| `cells/` | one leaf block a file, hand-written SPICE subcircuits; `trim_dac.spice` is generated by `scripts/trim_dac_netlist.py`, and signoff compares it with `make dac`'s output |
| `layout/` | the klayout.db script that draws gm_cell and cmff, its picture script and the pictures |
| `crossings/` | the configuration of the crossing corners, run by `make crossings` |
| `netlists/` | the levels above the leaf cells: `tune.spice` (tuning loop) and `wheeltrim.spice` (top) |
| `benches/` | ngspice testbenches and the Python command testbenches (`cell.py`, `trim.py`, `thd.py`) that signoff runs; `benches/blocks/` holds the block testbenches of gm_cell and cmff and two standalone block checks that are not part of the sign-off |
| `wheeltrim/` | product Python: the coherent-sampling FFT (`spectrum.py`), ngspice runs (`sim.py`) and the trim search (`trim.py`) |
| `signoff/` | the sign-off configurations (the filter, and gm_cell and cmff drawn alone), the locked limits (an exact copy) and the pending list |
| `tests/` | tests of the FFT on synthetic records, and the planted faults |
| `doc/` | design, design review and failures |

The macro has no synthesised logic. The trim code arrives as five static levels from the chip's
trim register, and the DAC's own inverters make the complements, so the logic checks of the flow
do not apply.
