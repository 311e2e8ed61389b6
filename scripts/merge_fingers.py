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

With --ground-inner NET, each capacitor between two inner nets (neither a port of the cell) becomes
two capacitors of the same value, one from each net to NET. This is for a block whose inner nets all
sit at static levels, the trim DAC at its code: a coupling between two of them carries current only
while both move, each node keeps its whole capacitance, and the circuit matrix keeps the schematic's
sparsity. With Magic's 913 couplings among trim_dac's inner nets the ac testbench at tt took 135 s,
and 59 s with them grounded; of its printed figures only the supply ripple moved (by 0.0012 dB), and
Vprog by 0.1 uV. The supply testbench's power-up, where the DAC's nodes do move, settled 4 ns later in
13.77 us at tt.

Usage: merge_fingers.py MAGIC.spice OUT.spice [--ground-inner NET]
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


def ground_inner(lines, ports, reference):
    """Couplings between two inner nets, each split into two capacitors to the reference net."""
    out, grounded = [], 0
    for line in lines:
        parts = line.split()
        if line[:1] in "Cc" and len(parts) == 4 and parts[1] not in ports and parts[2] not in ports:
            out += [f"{parts[0]}a {parts[1]} {reference} {parts[3]}", f"{parts[0]}b {parts[2]} {reference} {parts[3]}"]
            grounded += 1
        else:
            out.append(line)
    return out, grounded


def main(source, target, reference=None):
    text = Path(source).read_text().splitlines()
    start = next(n for n, line in enumerate(text) if line.lower().startswith(".subckt"))
    end = next(n for n, line in enumerate(text) if line.lower().startswith(".ends"))
    devices, kept = merge(text[start + 1:end])
    grounded = 0
    if reference:
        ports = set(text[start].split()[2:])
        assert reference in ports, f"{reference} is not a port of the cell"
        kept, grounded = ground_inner(kept, ports, reference)
    fingers = sum(1 for line in text[start + 1:end] if line.startswith("X") and MOS.search(line.split()[5]))
    head = [f"* {text[start].split()[1]}: Magic's extraction with each device's {fingers} fingers joined into "
            f"{len(devices)} multi-finger instances",
            f"* written by scripts/merge_fingers.py from {source}"]
    if reference:
        head.append(f"* {grounded} couplings between inner nets each grounded to {reference} at both ends")
    out = head + [line for line in text[:start] if not line.startswith("*")] + [text[start]] + devices + kept + text[end:]
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    Path(target).write_text("\n".join(out) + "\n")
    print(f"{target}: {fingers} fingers into {len(devices)} instances")


if __name__ == "__main__":
    args = sys.argv[1:]
    if len(args) == 4 and args[2] == "--ground-inner":
        main(args[0], args[1], args[3])
    elif len(args) == 2:
        main(*args)
    else:
        sys.exit(__doc__)
