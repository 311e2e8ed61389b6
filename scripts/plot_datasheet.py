#!/usr/bin/env python3
"""Datasheet plots from one sign-off run's testbench folders."""

import argparse
import csv
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from wheeltrim import spectrum  # noqa: E402

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
TARGET_MHZ = 2.0
BAND = 0.04
FUNDAMENTAL = 200e3


class PlotError(RuntimeError):
    """A file that the plot needs is missing or unreadable."""


def need(path):
    if not path.is_file():
        raise PlotError(f"{path} is missing; run the sign-off first")
    return path


def columns(path, count):
    data = np.loadtxt(need(path), ndmin=2)
    if data.shape[1] < count or data.shape[0] < 2:
        raise PlotError(f"{path} holds {data.shape} values, not {count} columns")
    return data


def figure(width=5.0, height=3.2):
    fig, axis = plt.subplots(figsize=(width, height), dpi=90)
    axis.grid(True, which="both", alpha=0.3)
    return fig, axis


def save(fig, folder, name):
    fig.tight_layout()
    path = folder / name
    fig.savefig(path, dpi=90)
    plt.close(fig)
    print(f"wrote {path}")


def bench_log(spec, bench, corner):
    return need(spec / bench / corner / "command.log").read_text()


def response_plot(spec, folder):
    fig, axis = figure()
    for code in (0, 16, 31):
        data = columns(spec / "model" / "tt" / f"response_code{code}.dat", 2)
        axis.semilogx(data[:, 0], data[:, 1], label=f"code {code}")
    axis.axhline(-3, color="grey", linewidth=0.8, linestyle=":")
    axis.set_xlim(1e4, 2e7)
    axis.set_ylim(-40, 3)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("gain (dB)")
    axis.set_title("Magnitude response, tt")
    axis.legend()
    save(fig, folder, "response.png")


def code_plot(spec, folder):
    with open(need(spec / "model" / "tt" / "model_codes.csv")) as table:
        rows = list(csv.DictReader(table))
    if len(rows) != 32:
        raise PlotError(f"model_codes.csv holds {len(rows)} codes, not 32")
    codes = [int(row["code"]) for row in rows]
    cutoffs = [float(row["cutoff_mhz"]) for row in rows]
    points = re.findall(r"# code (\d+)\n(?:.*\n)*?transistor_cutoff_mhz = (\S+)", bench_log(spec, "model", "tt"))
    if not points:
        raise PlotError("the model testbench's log has no transistor cutoff")
    fig, axis = figure()
    axis.plot(codes, cutoffs, label="model, one card for every code")
    axis.plot([int(code) for code, _ in points], [float(value) for _, value in points], "o",
              label="transistors, extracted core")
    axis.axhspan(TARGET_MHZ * (1 - BAND), TARGET_MHZ * (1 + BAND), color="green", alpha=0.1)
    axis.set_xlabel("trim code")
    axis.set_ylabel("cutoff (MHz)")
    axis.set_title("Cutoff against code, tt, 27 C, 3.3 V")
    axis.legend()
    save(fig, folder, "cutoff_code.png")


def thd_plot(spec, folder):
    time, signals = spectrum.read_record(need(spec / "thd" / "tt" / "thd.dat"))
    record = spectrum.check_record(time, signals["vout"], [FUNDAMENTAL], count=9)
    levels = 2 * np.abs(record.spectrum) / record.values.size
    reference = levels[record.cycles[0]]
    frequency = np.arange(levels.size) / (record.values.size * record.step)
    fig, axis = figure()
    axis.plot(frequency[1:] / 1e6, 20 * np.log10(np.maximum(levels[1:] / reference, 1e-12)), ".-", markersize=3)
    axis.set_xlim(0, 2.0)
    axis.set_ylim(-140, 5)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("level (dBc)")
    axis.set_title("Output spectrum, 0.8 Vpp at 200 kHz, tt")
    save(fig, folder, "thd_spectrum.png")


def noise_plot(spec, folder):
    data = columns(spec / "trim" / "tt" / "noise_density.dat", 2)
    fig, axis = figure()
    axis.loglog(data[:, 0], data[:, 1] * 1e9)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("output noise (nV/rtHz)")
    axis.set_title("Differential output noise, tt, trimmed code")
    save(fig, folder, "noise.png")


def temperature_plot(spec, folder):
    fig, axes = plt.subplots(1, 2, figsize=(7.0, 3.2), dpi=90, sharey=True)
    for axis, supply in zip(axes, ("3", "3.6")):
        for corner in CORNERS:
            text = bench_log(spec, "trim", corner)
            found = re.findall(rf"# {re.escape(supply)} V, (\S+) C\ncutoff_mhz = (\S+)", text)
            if len(found) != 3:
                raise PlotError(f"trim at {corner}: {len(found)} cutoffs at {supply} V, not 3")
            axis.plot([float(temp) for temp, _ in found], [float(value) for _, value in found], "o-", label=corner)
        axis.axhspan(TARGET_MHZ * (1 - BAND), TARGET_MHZ * (1 + BAND), color="green", alpha=0.1)
        axis.set_title(f"{float(supply):.1f} V")
        axis.set_xlabel("temperature (C)")
        axis.grid(True, alpha=0.3)
    axes[0].set_ylabel("trimmed cutoff (MHz)")
    axes[1].legend(fontsize=7)
    save(fig, folder, "cutoff_corners.png")


def population_plot(spec, folder):
    with open(need(spec / "population" / "tt" / "population.csv")) as table:
        rows = list(csv.DictReader(table))
    if not rows:
        raise PlotError("population.csv holds no part")
    try:
        # a refused part has no trimmed cutoffs
        before = [float(value) for row in rows for key, value in row.items() if key.startswith("untrimmed_")]
        after = [float(value) for row in rows for key, value in row.items() if key.startswith("trimmed_") and value]
        draws = len({int(row["process"]) for row in rows})
    except (KeyError, TypeError, ValueError) as error:
        raise PlotError(f"population.csv has a missing or garbled field: {error}") from None
    if not before or not after:
        raise PlotError("population.csv has no untrimmed_ or trimmed_ columns")
    fig, axis = figure()
    bins = np.linspace(min(before + after), max(before + after), 60)
    axis.hist(before, bins=bins, alpha=0.6, label="mid-code, untrimmed")
    axis.hist(after, bins=bins, alpha=0.6, label="trimmed")
    axis.axvspan(TARGET_MHZ * (1 - BAND), TARGET_MHZ * (1 + BAND), color="green", alpha=0.1)
    axis.set_xlabel("cutoff over -40 to 125 C and 3.0 to 3.6 V (MHz)")
    axis.set_ylabel("part-conditions")
    axis.set_title(f"Model population, {len(rows)} parts on {draws} process draws")
    axis.legend(fontsize=7)
    save(fig, folder, "population.png")


PLOTS = {"response": response_plot, "cutoff_code": code_plot, "thd_spectrum": thd_plot, "noise": noise_plot,
         "cutoff_corners": temperature_plot, "population": population_plot}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="the sign-off's folder, build/signoff/wheeltrim")
    parser.add_argument("out", type=Path, help="folder for the PNGs")
    parser.add_argument("--only", choices=PLOTS, action="append",
                        help="draw this plot alone, for instance from one testbench's run of signoff sim --out")
    options = parser.parse_args()
    spec = options.run / "spec"
    options.out.mkdir(parents=True, exist_ok=True)
    try:
        for name in options.only or PLOTS:
            PLOTS[name](spec, options.out)
    except (PlotError, spectrum.RecordError) as error:
        print(f"plot_datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
