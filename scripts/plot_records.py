#!/usr/bin/env python3
"""Figures of the long records from the data files that `make records` writes."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from wheeltrim.records import DATA, DataError, read_table  # noqa: E402

LARGEST_PNG = 60_000  # bytes
THD_LIMIT_DB = -46
NOMINAL_MHZ = 2.0
BAND = 0.04
SPECTRUM_SPAN_MHZ = 4.0


def figure():
    plot, axes = plt.subplots(figsize=(6.0, 3.4), dpi=100)
    axes.grid(True, color="0.85", linewidth=0.6)
    return plot, axes


def save(plot, path):
    plot.tight_layout()
    plot.savefig(path, dpi=100)
    plt.close(plot)
    size = path.stat().st_size
    if size > LARGEST_PNG:
        raise DataError(f"{path}: {size} bytes, more than {LARGEST_PNG}")
    print(f"wrote {path} ({size} bytes)")


def thd_against_amplitude(data, out):
    plot, axes = figure()
    for corner, colour in (("tt", "tab:blue"), ("ss_hot", "tab:red")):
        notes, table = read_table(data / f"amplitude.{corner}.csv", ("vpp", "thd_db"))
        axes.plot(table["vpp"], table["thd_db"], "-o", color=colour, markersize=3,
                  label=f"model, {corner}, code {notes.get('code', '?')}")
        swing = float(notes.get("valid_swing_output_vpp", "nan"))
        if swing <= 2.0:
            axes.axvline(swing, color=colour, linestyle=":", linewidth=1,
                         label=f"model valid swing, {corner}")
    notes, table = read_table(data / "transistors.ss_hot.csv", ("transistor_vpp", "transistor_thd_db"))
    axes.plot(table["transistor_vpp"], table["transistor_thd_db"], "s", color="black", markersize=6,
              label=f"extracted core, ss_hot, code {notes.get('code', '?')}")
    axes.axhline(THD_LIMIT_DB, color="0.4", linestyle="--", linewidth=1, label="limit at 0.8 Vpp")
    axes.set_xlim(0, 2.05)
    axes.set_xlabel("output, Vpp differential (200 kHz)")
    axes.set_ylabel("THD (dB)")
    axes.legend(fontsize=7, loc="lower right")
    save(plot, out / "thd_amplitude.png")


def long_spectrum(data, out):
    notes, table = read_table(data / "spectrum.tt.csv", ("frequency_hz", "level_db"))
    shown = table["frequency_hz"] <= SPECTRUM_SPAN_MHZ * 1e6
    plot, axes = figure()
    axes.plot(table["frequency_hz"][shown] / 1e6, table["level_db"][shown], color="tab:blue", linewidth=0.6)
    floor = float(notes.get("noise_floor_db", "nan"))
    axes.axhline(floor, color="0.4", linestyle="--", linewidth=1, label=f"mean floor {floor:.0f} dB a bin")
    axes.set_xlim(0, SPECTRUM_SPAN_MHZ)
    axes.set_ylim(min(table["level_db"][shown].min(), floor) - 10, 10)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("level relative to the tone (dB)")
    axes.set_title(f"model at tt, 0.8 Vpp, {notes.get('periods', '?')} periods: THD {notes.get('thd_db', '?')} dB",
                   fontsize=9)
    axes.legend(fontsize=7, loc="upper right")
    save(plot, out / "spectrum.png")


def cutoff_against_temperature(data, out):
    notes, table = read_table(data / "temperature.tt.csv", ("vdd", "temp", "cutoff_mhz"))
    plot, axes = figure()
    for vdd, colour in ((3.0, "tab:red"), (3.6, "tab:blue")):
        rows = abs(table["vdd"] - vdd) < 1e-6
        if not rows.any():
            raise DataError(f"{data / 'temperature.tt.csv'}: no rows at {vdd:g} V")
        axes.plot(table["temp"][rows], table["cutoff_mhz"][rows], "-o", color=colour, markersize=3,
                  label=f"{vdd:g} V")
    axes.axhspan(NOMINAL_MHZ * (1 - BAND), NOMINAL_MHZ * (1 + BAND), color="tab:green", alpha=0.12,
                 label="2.0 MHz +-4 %")
    axes.set_ylim(NOMINAL_MHZ * (1 - 1.5 * BAND), NOMINAL_MHZ * (1 + 1.5 * BAND))
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("-3 dB point (MHz)")
    axes.set_title(f"model at tt, trimmed at 27 C and 3.3 V to code {notes.get('code', '?')}", fontsize=9)
    axes.legend(fontsize=7, loc="upper right")
    save(plot, out / "cutoff_temperature.png")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--data", type=Path, default=DATA)
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "plots")
    args = parser.parse_args(argv)
    args.out.mkdir(parents=True, exist_ok=True)
    failed = False
    for draw in (thd_against_amplitude, long_spectrum, cutoff_against_temperature):
        try:
            draw(args.data, args.out)
        except DataError as error:
            print(f"plot_records: {error}", file=sys.stderr)
            failed = True
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
