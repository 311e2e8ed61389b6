#!/usr/bin/env python3
"""Trimmed cutoff, code error and drift over the mismatch samples of trim testbench runs."""

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

SUPPLIES = (3.0, 3.6)
TEMPERATURES = (-40.0, 27.0, 125.0)
TEST_TEMP = 27.0
CODES = 32
LOW_MHZ = 1.92
HIGH_MHZ = 2.08

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(r"^([A-Za-z_]\w*)\s*=\s*(\S+)$")
CONDITION = re.compile(rf"^#\s*({NUMBER}) V, ({NUMBER}) C$")
TEST_CUTOFF = re.compile(rf"^#\s*cutoff at {NUMBER} C and {NUMBER} V, code (\d+): ({NUMBER}) MHz$")
CONDITION_LIKE = re.compile(r"^#\s*\S+ V\b")
TEST_CUTOFF_START = "# cutoff at"
# The trim search reports its tone readings and its fit in these lines, which the summary does not need.
REPORTS = ("tone:", "fit:")
SAMPLE_FOLDER = re.compile(r"^(\w+?)_sample_(\d+)$")


class SummaryError(RuntimeError):
    """A run that lacks a sample, a line that cannot be read, or a figure that is missing."""


def read_part(path):
    """One sample's figures from the trim testbench's command log."""
    try:
        text = path.read_text()
    except OSError as error:
        raise SummaryError(f"{path}: {error.strerror}") from None

    part = {"cutoff": {}, "test": {}}
    condition = None
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        where = f"{path}:{number}"
        if not line or line.startswith(REPORTS):
            continue

        if line.startswith("#"):
            if match := CONDITION.match(line):
                condition = (float(match[1]), float(match[2]))
                if condition in part["cutoff"]:
                    raise SummaryError(f"{where}: {condition[0]:g} V, {condition[1]:g} C is there twice")
            elif match := TEST_CUTOFF.match(line):
                part["test"][int(match[1])] = _number(match[2], where)
            elif CONDITION_LIKE.match(line) or line.startswith(TEST_CUTOFF_START):
                raise SummaryError(f"{where}: cannot read '{line[:80]}'")
            continue

        match = FIGURE.match(line)
        if not match:
            raise SummaryError(f"{where}: cannot read '{line[:80]}'")
        name, value = match[1], _number(match[2], where)
        if name == "cutoff_mhz":
            if condition is None or condition in part["cutoff"]:
                raise SummaryError(f"{where}: cutoff_mhz without its own supply and temperature line")
            part["cutoff"][condition] = value
        elif name in ("trimmed_code", "code_error", "cutoff_test_mhz"):
            if name in part:
                raise SummaryError(f"{where}: {name} is there twice")
            part[name] = value

    for name in ("trimmed_code", "code_error", "cutoff_test_mhz"):
        if name not in part:
            raise SummaryError(f"{path}: no {name}")
    for vdd in SUPPLIES:
        for temp in TEMPERATURES:
            if (vdd, temp) not in part["cutoff"]:
                raise SummaryError(f"{path}: no cutoff_mhz at {vdd:g} V, {temp:g} C")
    extra = set(part["cutoff"]) - {(vdd, temp) for vdd in SUPPLIES for temp in TEMPERATURES}
    if extra:
        raise SummaryError(f"{path}: cutoff at an unexpected supply and temperature {sorted(extra)}")
    for name in ("trimmed_code", "code_error"):
        if part[name] != int(part[name]):
            raise SummaryError(f"{path}: {name} {part[name]:g} is not a whole number")
    code = int(part["trimmed_code"])
    for neighbour in (code - 1, code, code + 1):
        if 0 <= neighbour < CODES and neighbour not in part["test"]:
            raise SummaryError(f"{path}: no cutoff at the test conditions for code {neighbour}")
    return part


def _number(text, where):
    if not re.fullmatch(NUMBER, text) or not math.isfinite(value := float(text)):
        raise SummaryError(f"{where}: '{text}' is not a number")
    return value


def read_set(folder, samples):
    """{sample number: part} of a run folder of `signoff sim ... trim --samples N`."""
    if samples < 2:
        raise SummaryError("a spread needs at least two samples")
    benches = folder / "spec" / "trim"
    if not benches.is_dir():
        raise SummaryError(f"{folder}: no spec/trim folder, so this is no trim testbench run")
    numbers = sorted(int(match[2]) for path in benches.iterdir() if (match := SAMPLE_FOLDER.match(path.name)))
    if len(numbers) != samples:
        gaps = [n for n in range(numbers[0], numbers[-1] + 1) if n not in numbers] if numbers else []
        detail = f", samples {gaps} are missing" if gaps else ""
        raise SummaryError(f"{folder}: {len(numbers)} samples where {samples} are expected{detail}")
    if numbers[-1] - numbers[0] != samples - 1:
        raise SummaryError(f"{folder}: sample numbers {numbers[0]} to {numbers[-1]} are not one run of {samples}")
    parts = {}
    for path in sorted(benches.iterdir()):
        if match := SAMPLE_FOLDER.match(path.name):
            parts[int(match[2])] = read_part(path / "command.log")
    return parts


def summarise(parts):
    """The set's figures, as a dict of plain numbers and lists."""
    samples = sorted(parts)
    cutoffs = {s: parts[s]["cutoff"] for s in samples}
    lowest = np.array([min(cutoffs[s].values()) for s in samples])
    highest = np.array([max(cutoffs[s].values()) for s in samples])

    def extreme(pick):
        sample, condition = pick(((s, c) for s in samples for c in cutoffs[s]), key=lambda item: cutoffs[item[0]][item[1]])
        return {"sample": sample, "vdd": condition[0], "temp": condition[1], "mhz": cutoffs[sample][condition]}

    low_mean, low_sigma = float(lowest.mean()), float(lowest.std(ddof=1))
    high_mean, high_sigma = float(highest.mean()), float(highest.std(ddof=1))
    low_3sigma, high_3sigma = low_mean - 3 * low_sigma, high_mean + 3 * high_sigma

    drift = {}
    for vdd in SUPPLIES:
        for temp in TEMPERATURES:
            if temp == TEST_TEMP:
                continue
            shares = np.array([100 * (cutoffs[s][(vdd, temp)] / cutoffs[s][(vdd, TEST_TEMP)] - 1) for s in samples])
            drift[(vdd, temp)] = (float(shares.mean()), float(shares.std(ddof=1)))

    return {
        "count": len(samples),
        "lowest": extreme(min),
        "highest": extreme(max),
        "parts": [{"sample": s, "code": int(parts[s]["trimmed_code"]), "code_error": int(parts[s]["code_error"]),
                   "test_mhz": parts[s]["cutoff_test_mhz"], "test": dict(sorted(parts[s]["test"].items())),
                   "lowest": float(lo), "highest": float(hi)} for s, lo, hi in zip(samples, lowest, highest)],
        "low": {"mean": low_mean, "sigma": low_sigma, "3sigma": low_3sigma, "margin_pct": 100 * (low_3sigma / LOW_MHZ - 1)},
        "high": {"mean": high_mean, "sigma": high_sigma, "3sigma": high_3sigma, "margin_pct": 100 * (1 - high_3sigma / HIGH_MHZ)},
        "code_errors": [s for s in samples if parts[s]["code_error"] != 0],
        "drift": drift,
    }


def report(name, folder, result):
    lines = [f"{name}: {result['count']} samples in {folder}"]
    for side in ("lowest", "highest"):
        point = result[side]
        lines.append(f"  {side} trimmed cutoff {point['mhz']:.5g} MHz, sample {point['sample']} "
                     f"at {point['vdd']:g} V, {point['temp']:g} C")

    lines.append("  sample      code  error  at 27 C, 3.3 V  lowest  highest (MHz)")
    for part in result["parts"]:
        lines.append(f"  {part['sample']:<10}  {part['code']:>4}  {part['code_error']:>5d}  {part['test_mhz']:>14.5g}"
                     f"  {part['lowest']:>6.5g}  {part['highest']:>7.5g}")

    low, high = result["low"], result["high"]
    lines.append(f"  lowest of each part: mean {low['mean']:.5g}, sigma {low['sigma']:.4g}, "
                 f"mean - 3 sigma {low['3sigma']:.5g} MHz, margin {low['margin_pct']:+.2f} % against {LOW_MHZ:g} MHz")
    lines.append(f"  highest of each part: mean {high['mean']:.5g}, sigma {high['sigma']:.4g}, "
                 f"mean + 3 sigma {high['3sigma']:.5g} MHz, margin {high['margin_pct']:+.2f} % against {HIGH_MHZ:g} MHz")

    wrong = [part for part in result["parts"] if part["code_error"]]
    lines.append(f"  code error on {len(wrong)} of {result['count']} parts")
    for part in wrong:
        test = ", ".join(f"code {code} {mhz:.5g} MHz" for code, mhz in part["test"].items())
        lines.append(f"    sample {part['sample']}: code {part['code']}, error {part['code_error']:+d} ({test})")

    lines.append("  drift from 27 C at the same supply, mean and sigma over parts")
    for (vdd, temp), (mean, sigma) in result["drift"].items():
        lines.append(f"    {vdd:g} V, {temp:g} C: {mean:+.3f} %, sigma {sigma:.3f} %")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", nargs="+", metavar="NAME=FOLDER", help="a set of draws and its trim run folder (--out)")
    parser.add_argument("--samples", type=int, required=True, help="samples expected in every run")
    args = parser.parse_args(argv)

    try:
        blocks = []
        for run in args.runs:
            name, equals, folder = run.partition("=")
            if not equals or not name or not folder:
                raise SummaryError(f"'{run}' is not NAME=FOLDER")
            blocks.append(report(name, folder, summarise(read_set(Path(folder), args.samples))))
    except SummaryError as error:
        print(f"mismatch summary failed: {error}", file=sys.stderr)
        return 1
    print("\n\n".join(blocks))
    return 0


if __name__ == "__main__":
    sys.exit(main())
