#!/usr/bin/env python3
"""Print the README's table of results from a finished signoff run (report.json and spec/values.csv)."""

import argparse
import collections
import csv
import json
import tomllib
from pathlib import Path


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", nargs="?", default="build/signoff/wheeltrim", help="the run's folder")
    parser.add_argument("--config", default="signoff/wheeltrim.toml")
    arguments = parser.parse_args()
    folder = Path(arguments.run)
    benches = row_benches(Path(arguments.config))
    report = json.loads((folder / "report.json").read_text())
    values = collections.defaultdict(list)
    with open(folder / "spec" / "values.csv", newline="") as stream:
        for row in csv.DictReader(stream):
            values[row["row"]].append(row)

    print("| row | netlist | at tt | worst over the run | status |")
    print("|---|---|---|---|---|")
    for item in report["checks"]["spec"]["items"]:
        name = item["name"]
        if "/" in name:
            continue
        typical = [float(row["value"]) for row in values[name] if row["where"].startswith("tt") and "sample" not in row["where"]]
        unit = next((row["unit"] for row in values[name]), "")
        if not typical:
            at_tt = ""
        elif len(typical) == 1:
            at_tt = f"{typical[0]:.4g} {unit}"
        else:
            at_tt = f"{min(typical):.4g} to {max(typical):.4g} {unit}"
        source = netlist(folder, benches.get(name))
        print(f"| {name} | {source} | {at_tt.strip()} | {item.get('text', '').replace('|', '/')} | {item['status']} |")


def row_benches(config):
    """Bench of every row, from the configuration and the files it includes."""
    rows = {}
    data = tomllib.loads(config.read_text())
    for included in [data.get("include", [])] if isinstance(data.get("include"), str) else data.get("include", []):
        rows.update(row_benches(Path(included)))
    for row in data.get("spec", []):
        rows[row["name"]] = row["figure"].split(".")[0]
    return rows


def netlist(folder, bench):
    """Whether a bench simulated the drawn core's extraction, read from the cells it was given."""
    given = sorted((folder / "spec" / str(bench)).glob("*/cells.spice"))
    if not given:
        return ""
    text = given[0].read_text()
    return "extracted core" if "extracted by Magic" in text or "extracted by the project" in text else "schematic"


if __name__ == "__main__":
    main()
