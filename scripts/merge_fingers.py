#!/usr/bin/env python3
"""Magic's extraction of a drawn cell with each device's fingers joined into one multi-finger instance.

Magic writes one instance per finger (160 for gm_cell, against 20 devices in the schematic), and ngspice
then evaluates the transistor model once per finger, which makes every filter run about four times
slower. Fingers that share gate, bulk, model, length and finger width, and whose drain and source
join the same two nets, are one device: they become one instance with ng fingers, the summed width,
and the summed junction areas and perimeters on each of its two nets. Every capacitor and resistor
line is copied as Magic wrote it.

The kit draws its length and width mismatch once per instance, so a joined device has the kit's
mismatch of one ng-finger device, as in the schematic, where the finger-by-finger netlist would average
ng independent draws of the same absolute length error.

Usage: merge_fingers.py MAGIC.spice OUT.spice
"""

import re
import sys
from pathlib import Path

MOS = re.compile(r"sg13_(hv|lv)_(n|p)mos$")


def words(line):
    """Instance name, nodes, model and parameters of one X line."""
    parts = line.split()
    params = dict(part.split("=", 1) for part in parts if "=" in part)
    plain = [part for part in parts if "=" not in part]
    return plain[0], plain[1:-1], plain[-1], params


def number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    if text[-1] in scale:
        return float(text[:-1]) * scale[text[-1]]
    return float(text)


def merge(lines):
    groups, order, kept = {}, [], []
    for line in lines:
        if not line.startswith("X"):
            kept.append(line)
            continue
        name, nodes, model, params = words(line)
        if not MOS.match(model) or len(nodes) != 4:
            kept.append(line)
            continue
        drain, gate, source, bulk = nodes
        fingers = int(params.get("ng", "1"))
        finger_w = number(params["w"]) / fingers
        key = (model, gate, bulk, frozenset((drain, source)), params["l"], round(finger_w * 1e9))
        if key not in groups:
            groups[key] = {"drain": drain, "source": source, "w": 0.0, "ng": 0, "ad": 0.0, "as": 0.0,
                           "pd": 0.0, "ps": 0.0, "names": []}
            order.append(key)
        group = groups[key]
        # a finger drawn the other way round puts its drain area on the group's source net
        same = drain == group["drain"]
        group["w"] += number(params["w"])
        group["ng"] += fingers
        group["ad" if same else "as"] += number(params.get("ad", "0"))
        group["as" if same else "ad"] += number(params.get("as", "0"))
        group["pd" if same else "ps"] += number(params.get("pd", "0"))
        group["ps" if same else "pd"] += number(params.get("ps", "0"))
        group["names"].append(name)
    devices = []
    for n, key in enumerate(order):
        model, gate, bulk, _, length, _ = key
        group = groups[key]
        devices.append(f"Xj{n} {group['drain']} {gate} {group['source']} {bulk} {model} w={group['w']:.6g} l={length} "
                       f"ng={group['ng']} ad={group['ad']:.6g} as={group['as']:.6g} pd={group['pd']:.6g} "
                       f"ps={group['ps']:.6g} pre_layout=0")
    return devices, kept


def main(source, target):
    text = Path(source).read_text().splitlines()
    start = next(n for n, line in enumerate(text) if line.lower().startswith(".subckt"))
    end = next(n for n, line in enumerate(text) if line.lower().startswith(".ends"))
    devices, kept = merge(text[start + 1:end])
    fingers = sum(1 for line in text[start + 1:end] if line.startswith("X") and MOS.search(line.split()[5]))
    head = [f"* {text[start].split()[1]}: Magic's extraction with each device's {fingers} fingers joined into "
            f"{len(devices)} multi-finger instances",
            f"* written by scripts/merge_fingers.py from {source}"]
    out = head + [line for line in text[:start] if not line.startswith("*")] + [text[start]] + devices + kept + text[end:]
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    Path(target).write_text("\n".join(out) + "\n")
    print(f"{target}: {fingers} fingers into {len(devices)} instances")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    main(*sys.argv[1:])
