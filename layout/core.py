#!/usr/bin/env python3
"""Every leaf block of the macro, drawn with klayout.db over the SG13G2 PCells: core.py GDS_FOLDER [BLOCK ...]."""

import atexit
import os
import shutil
import sys
import tempfile
from pathlib import Path

# The kit's PCell library writes preprocessed modules into the temporary folder and deletes them after
# loading, so two drawings at once (the sign-off's fault copies) removed each other's. Each run takes a
# folder of its own.
tempfile.tempdir = tempfile.mkdtemp(prefix="wheeltrim_core_")
atexit.register(shutil.rmtree, tempfile.tempdir, True)

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout"
os.environ.setdefault("KLAYOUT_PATH", str(KIT))
sys.path += [str(KIT / "python"), str(KIT / "python/pycell4klayout-api/source/python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

ROOT = Path(__file__).resolve().parent.parent

# Device sizes come from the schematic. Only how a long resistor folds is chosen here.
# A key may name its cell ("gm_replica.R6") where another cell has a device of the same name.
SEGMENTS = {"R6C": 4, "gm_replica.R6": 3, "RL": 3, "RZ": 2}

# Rows run bottom to top. A group is one diffusion with its devices interleaved.
# "+" adds a dummy at each end, and "M1A/2" puts half of M1A's fingers in this group.
# In a mirrored block a group of east twins only (MC and MD of cmfb_dda) is drawn east to west.
# The rows that gm_cell and its quarter-width replica share, so both draw the pair in the same geometry
TRANSCONDUCTOR_ROWS = [
    ["M9A", "M9B"],
    ["M10", "M7"],
    ["M11"],
    ["M1A/2 M1B/2 +"],
    ["M1B/2 M1A/2 +"],
    ["M2A", "M2B"],
    ["M5A M6 M5B +"],
]

FLOORPLAN = {
    "gm_cell": dict(
        rows=TRANSCONDUCTOR_ROWS + [
            ["M3A M3B +"],
            ["M4A M4B +", "M8"],
        ],
        resistors=["R6"],
        capacitors=["CA", "C6", "CB"],
    ),
    "gm_replica": dict(
        rows=TRANSCONDUCTOR_ROWS + [["M8"]],
        resistors=["R6"],
        capacitors=["CA", "C6", "CB"],
    ),
    "cmfb_dda": dict(
        rows=[
            ["MTA/2 MTB/2 +"],
            ["MTB/2 MTA/2 +"],
            ["MA/2 MB/2 +", "MC/2 MD/2 +"],
            ["MD/2 MC/2 +", "MB/2 MA/2 +"],
            ["MP MS +"],
        ],
        resistors=["RL"],
        capacitors=[],
    ),
    "cmff": dict(
        rows=[
            ["M9C", "M10C", "M7C"],
            ["M11C"],
            ["M1C +"],
            ["M2C"],
            ["M5C M6C +"],
            ["M3C M3D +", "M8C"],
            ["MND +"],
        ],
        resistors=["R6C"],
        capacitors=["CC", "C6C"],
    ),
    "bias_gen": dict(
        rows=[
            ["MN2 +"],
            ["MN0 MN1 +"],
            ["MP2 +", "MP1 +"],
        ],
        resistors=[],
        capacitors=["CN", "CP"],
    ),
    "tune_sense": dict(
        rows=[
            ["MBN"],
            ["MB"],
            ["MD2/2 +", "MO2/2 +"],
            ["MO2/2 +", "MD2/2 +"],
            ["MD1/2 MO1/2 +"],
            ["MO1/2 MD1/2 +"],
        ],
        resistors=["R"],
        capacitors=["CF"],
    ),
    "tune_amp": dict(
        rows=[
            ["M5"],
            ["M4 M3 +"],
            ["M1/2 M2/2 +"],
            ["M2/2 M1/2 +"],
            ["MT", "M6"],
        ],
        resistors=["RZ"],
        capacitors=["CC"],
    ),
}

# Capacitor arrays, rows from the bottom, west unit first.
# The two sides of each integrator sit in common centroid.
ARRAYS = {
    "int_caps": [["C1NA", "C1PA"], ["C1PB", "C1NB"], ["C2NA", "C2PA"], ["C2PB", "C2NB"]],
}

# Matched pairs of nets, west member first. A block listed here is drawn mirrored about its axis.
PAIRS = {
    "gm_cell": [("inp", "inn"), ("outn", "outp"), ("ga", "gb"), ("da", "db")],
    "gm_replica": [("inp", "inn"), ("outn", "outp"), ("ga", "gb"), ("da", "db")],
    "cmfb_dda": [("inp", "inn"), ("ta", "tb")],
}


def mirrored(cell, axis, outwards, east=(), pitch=1.2):
    """Spines of a mirrored block: one net on the axis, then outwards a pair or a single net at both sides."""
    partner = dict(PAIRS[cell])
    spines = {axis: [0.0]}
    for k, net in enumerate(outwards, 1):
        x = round(k * pitch, 3)
        if net in partner:
            spines[net], spines[partner[net]] = [-x], [x]
        else:
            spines[net] = [-x, x]
    for net in east:
        spines.setdefault(net, []).append("east")
    return spines


# Metal3 spine of every net, x in um from the row axis. East spines stand between rows and passives.
SPINES = {
    "gm_cell": mirrored("gm_cell", "vdd", [
        "vss", "da", "x", "ga", "vprog", "inp", "y", "outn", "d6", "nbias", "pbias", "pcm", "vcmfb",
    ], east=["vss", "d6z"]),
    "gm_replica": mirrored("gm_replica", "vdd", [
        "vss", "da", "x", "ga", "vprog", "inp", "y", "outn", "d6", "nbias", "pbias",
    ], east=["vss", "d6z"]),
    "cmfb_dda": mirrored("cmfb_dda", "vss", ["ta", "vcm", "inp", "sum", "vcmfb", "ncm", "vdd"], east=["vlag"]),
    "cmff": {
        "pbias": [-7.2], "vcm": [-6.0], "nbias": [-4.8], "ncm": [-3.6], "vprog": [-2.4],
        "dc": [-1.2], "gc": [0.0], "xc": [1.2], "vss": [2.4, "east"], "vdd": [3.6],
        "pcm": [4.8], "d6c": [6.0], "yc": [7.2], "d6zc": ["east"],
    },
    "bias_gen": {
        "vdd": [-3.6, 3.6], "nbias": [-2.4, 2.4], "ibias": [-1.2], "vss": [0.0, "east"], "pbias": [1.2],
    },
    "tune_sense": {
        "nbias": [-6.0], "vss": [-4.8, 4.8, "east"], "vdd": [-3.6, 3.6], "ib": [-2.4], "g1": [-1.2],
        "pcas": [0.0], "g2": [1.2], "s": [2.4], "vrefp": ["east"], "vprog": ["east"],
    },
    "tune_amp": {
        "nbias": [-7.2], "pbias": [-6.0], "vdd": [-4.8, 4.8], "vss": [-3.6, 3.6], "inp": [-2.4], "x": [-1.2],
        "tail": [0.0], "d": [1.2], "inn": [2.4], "out": [6.0], "zc": ["east"],
    },
    "int_caps": {"outp": [-4.8], "n1p": [-2.4], "vss": [0.0], "n1n": [2.4], "outn": [4.8]},
}

# Nets of matched pairs, whose spines run over the same height so that each sees the same neighbours
MIRRORED = {
    "bias_gen": [("ibias", "pbias")],
    "tune_sense": [("ib", "s"), ("g1", "g2")],
    "tune_amp": [("inp", "inn"), ("x", "d")],
}

INNER_LABELS = {
    "gm_cell": ["da", "db", "ga", "gb", "x", "d6", "y"],
    "gm_replica": ["da", "db", "ga", "gb", "x", "d6", "y"],
    "cmfb_dda": ["sum", "ta", "tb"],
    "cmff": ["dc", "gc", "xc", "d6c", "yc"],
    "trim_dac": [f"{side}{code}" for side in ("tp", "tn") for code in range(32)]
    + [f"{side}s{bit}_{index}" for side in ("tp", "tn") for bit in range(4) for index in range(16 >> bit)]
    + [f"trim{bit}_n" for bit in range(5)],
    "bias_gen": [],
    "tune_sense": ["g1", "g2", "pcas"],
    "tune_amp": ["x", "d", "tail", "zc"],
    "int_caps": [],
}

LAYERS = dict(
    activ=(1, 0), poly=(5, 0), cont=(6, 0), psd=(14, 0), nwell=(31, 0), tgo=(44, 0),
    m1=(8, 0), via1=(19, 0), m2=(10, 0), via2=(29, 0), m3=(30, 0), via3=(49, 0),
    m4=(50, 0), via4=(66, 0), m5=(67, 0), topvia1=(125, 0), tm1=(126, 0), m3_text=(30, 25),
)

PITCH = 1.0         # bus pitch, 0.5 um Metal2 bus and 0.5 um space
GROUP_GAP = 2.0
ROW_GAP = 0.8
SPINE_WIDTH = 0.5
EAST_PITCH = 1.2
PASSIVE_GAP = 4.0
ARRAY_CHANNEL = 16.0
ARRAY_GAP = 4.2
MODELS = {"sg13_hv_nmos": "nmosHV", "sg13_hv_pmos": "pmosHV", "cap_cmim": "cmim", "rppd": "rppd"}

# trim_dac
UNIT_SPACE = 0.9    # between neighbouring string units, the same at every edge
RAIL = 2.0          # vdd spine west of the axis, vss spine east of it
TEXTS = {"m1": (8, 25), "m2": (10, 25), "m3": (30, 25)}


def um(value):
    return f"{round(value, 4)}u"


def read_schematic(cell):
    devices, ports = {}, []
    for line in (ROOT / "cells" / f"{cell}.spice").read_text().splitlines():
        line = line.split("$")[0].strip()
        words = line.split()
        if line.startswith(".subckt"):
            ports = words[2:]
        elif line[:1] in ("X", "x"):
            at = next(n for n, word in enumerate(words) if word in MODELS)
            values = dict(word.split("=") for word in words[at + 1:])
            devices[words[0][1:]] = dict(model=words[at], nets=words[1:at], values=values)
    return ports, devices


def sized(name, values):
    size = {key: float(values[key].rstrip("u")) for key in ("w", "l") if key in values}
    size["ng"] = int(values.get("ng", 1))
    size["segments"] = SEGMENTS.get(name, 1)
    return size


def interleave(counts):
    """Units spread evenly over half a row; at a tie a pair alternates, so that it runs ABBA."""
    keyed = []
    for rank, (name, count) in enumerate(counts.items()):
        for index in range(count):
            keyed.append(((index + 0.5) / count, index % 2, rank if index % 2 == 0 else -rank, name))
    return [name for *_, name in sorted(keyed)]


def mirror_order(units, twins):
    """Units whose mirror image swaps every pair. Of the candidates, the one with each pair's centroids closest."""
    def image(order):
        return [twins.get(name, name) for name in reversed(order)]

    def skew(order):
        where = {name: [k for k, other in enumerate(order) if other == name] for name in twins}
        return sum(abs(sum(where[name]) - sum(where[twins[name]])) for name in twins)

    west = [name for name in units if name in twins and list(units).index(name) < list(units).index(twins[name])]
    odd = [name for name in units if units[name] % 2 and name not in twins]
    assert len(odd) <= 1, f"{odd}: more than one odd device in a mirrored group"
    extra = [name for name in west if units[name] % 2]
    candidates = []
    for swapped in (False, True):
        half = interleave({name: units[name] // 2 for name in units if units[name] >= 2})
        if swapped:
            half = [twins.get(name, name) for name in half]
        for centre in (extra, [twins[name] for name in extra]):
            middle = centre + odd + image(centre)
            candidates.append(half + middle + image(half))
    return min(candidates, key=skew)


def finger_plan(names, units, lone, dummies, twins=None):
    """Device of every finger (None for a dummy) and the role of every strip."""
    odd = [name for name in names if units[name] % 2]
    half = interleave({name: units[name] // 2 for name in names if units[name] >= 2})
    if twins:
        order = mirror_order(units, twins)
    elif len(odd) <= 1:
        order = half + odd + half[::-1]
    else:
        order = interleave(units)
    fingers, strips = [], []
    ends = list(lone)
    if ends:
        name = ends.pop(0)
        fingers.append(name)
        strips += [("d", name), ("s", name)]
    else:
        strips.append(("s", order[0]))
    for name in order:
        fingers += [name, name]
        strips += [("d", name), ("s", name)]
    if ends:
        name = ends.pop(0)
        fingers.append(name)
        strips.append(("d", name))
    if dummies:
        fingers = [None] + fingers + [None]
        strips = [strips[0]] + strips + [strips[-1]]
    # A single lone finger at the west end of a mirrored group gets a second dummy at the east end, so
    # that the pairs' fingers stay centred on the axis.
    if dummies and twins and len(lone) == 1 and lone[0] not in twins:
        fingers.append(None)
        strips.append(strips[-1])
    return fingers, strips


class Drawing:
    def __init__(self, cell):
        self.name = cell
        self.ports, self.devices = read_schematic(cell)
        self.sizes = {name: sized(name, device["values"]) for name, device in self.devices.items()}
        for name, size in self.sizes.items():
            size["segments"] = SEGMENTS.get(f"{cell}.{name}", size["segments"])

        # A chain R1..Rn in the schematic is drawn as one serpentine R of n segments.
        for name in FLOORPLAN.get(cell, {}).get("resistors", []):
            links = [f"{name}{k}" for k in range(1, len(self.devices) + 1) if f"{name}{k}" in self.devices]
            if name in self.devices or not links:
                continue
            first, last = self.devices[links[0]], self.devices[links[-1]]
            assert all(self.devices[link]["values"] == first["values"] for link in links), f"{name} links differ"
            self.devices[name] = dict(model=first["model"], nets=[first["nets"][0], last["nets"][1], first["nets"][2]],
                                      values=first["values"])
            size = sized(name, first["values"])
            size.update(l=size["l"] * len(links), segments=len(links))
            self.sizes[name] = size
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(cell)
        self.layers = {key: self.layout.layer(*pair) for key, pair in LAYERS.items()}
        self.taps = {}       # net -> [(y, kind)] where a spine must connect
        self.spine_x = {}

        # mirror image of every paired net and device
        self.mirror, self.west = {}, set()
        for west, east in PAIRS.get(cell, []):
            self.mirror[west], self.mirror[east] = east, west
            self.west.add(west)
        by_nets = {tuple(device["nets"]): name for name, device in self.devices.items()}
        self.twin = {}
        for name, device in self.devices.items():
            image = tuple(self.mirror.get(net, net) for net in device["nets"])
            if image != tuple(device["nets"]) and image in by_nets:
                self.twin[name] = by_nets[image]

    # primitives

    def box(self, layer, x0, y0, x1, y1):
        self.top.shapes(self.layers[layer]).insert(
            db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def square(self, layer, x, y, half):
        self.box(layer, x - half, y - half, x + half, y + half)

    def pcell(self, kind, params, x, y):
        cell = self.layout.create_cell(kind, "SG13_dev", params)
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))
        return cell

    def stack(self, bottom, top, x, y):
        self.pcell("via_stack", {"b_layer": bottom, "t_layer": top, "vn_columns": 2, "vn_rows": 2}, x, y)

    def gate_head(self, g0, length, top):
        """A gate from g0 of the given length, extended on poly above the diffusion's top edge, contacted and
        landed on Metal1. Returns the gate's centre."""
        g1 = g0 + length
        gx = round((g0 + g1) / 2, 3)
        self.box("poly", g0, top, g1, top + 0.48)
        count = int((length - 0.3) / 0.34) + 1
        for k in range(count):
            cx = gx + (k - (count - 1) / 2) * 0.34
            self.box("cont", cx - 0.08, top + 0.25, cx + 0.08, top + 0.41)
        self.box("m1", g0, top + 0.2, g1, top + 0.46)
        return gx

    def tap(self, net, y, kind):
        self.taps.setdefault(net, []).append((y, kind))

    # transistor rows

    def group(self, text):
        words = text.split()
        shares = dict((word.split("/") + ["1"])[:2] for word in words if word != "+")
        names = list(shares)
        first = self.devices[names[0]]
        kind = MODELS[first["model"]]
        wf = self.sizes[names[0]]["w"] / self.sizes[names[0]]["ng"]
        length = self.sizes[names[0]]["l"]
        for name in names:
            size = self.sizes[name]
            assert abs(size["w"] / size["ng"] - wf) < 1e-6 and size["l"] == length, f"{name} differs in its group"
        if len(names) > 1:
            assert len({self.devices[name]["nets"][2] for name in names}) == 1, f"{text}: sources differ"
        counts = {}
        for name, share in shares.items():
            assert self.sizes[name]["ng"] % int(share) == 0, f"{name} does not split in {share}"
            counts[name] = self.sizes[name]["ng"] // int(share)
        units = {name: count // 2 for name, count in counts.items()}
        lone = [name for name, count in counts.items() if count % 2]
        assert len(lone) <= 2, f"{text}: more than two odd devices"
        twins = {name: self.twin[name] for name in names if self.twin.get(name) in names}
        fingers, roles = finger_plan(names, units, lone, "+" in words, twins)
        east = [name for name in names if self.twin.get(name) and not self.west & set(self.devices[name]["nets"])]
        if east == names and not twins:
            fingers, roles = fingers[::-1], roles[::-1]
        supply = first["nets"][3]
        assert all(self.devices[name]["nets"][3] == supply for name in names), f"{text}: bodies differ"
        strips = [self.devices[name]["nets"][0 if role == "d" else 2] for role, name in roles]
        # A dummy's gate goes to its own diffusion, so LVS drops it as shorted.
        gates = [self.devices[name]["nets"][1] if name else strips[index] for index, name in enumerate(fingers)]
        pitch = length + 0.38
        width = len(fingers) * pitch + 0.3
        return dict(kind=kind, wf=wf, length=length, pitch=pitch, width=width,
                    fingers=fingers, strips=strips, gates=gates, supply=supply)

    def row_width(self, groups):
        return sum(group["width"] for group in groups) + GROUP_GAP * (len(groups) - 1)

    def row(self, groups, base):
        kind = groups[0]["kind"]
        strip_tracks = self.tracks(groups, "strips")
        gate_tracks = self.tracks(groups, "gates")
        tallest = max(group["wf"] for group in groups)
        # Tall PMOS fingers get a second well tie under their buses, because LU.a wants every P+ active
        # within 20 um of one.
        low_tie = base if kind == "pmosHV" and tallest > 12 else None
        if low_tie is not None:
            base += 2.0
        active = base + 1.0 + PITCH * len(strip_tracks)
        shields = []
        strip_bus = self.buses(strip_tracks, active - 1.0, -PITCH, shields)
        gate_bus = self.buses(gate_tracks, active + tallest + 1.1, PITCH, shields)
        left = -self.row_width(groups) / 2
        x = left
        reach = {(net, bus): [] for net, bus in shields}

        for group in groups:
            wf, ng = group["wf"], len(group["fingers"])
            self.pcell(group["kind"], {"w": um(wf * ng), "l": um(group["length"]), "ng": str(ng)}, x, active)

            # source and drain strips down to their buses
            for index, net in enumerate(group["strips"]):
                sx = round(x + index * group["pitch"] + 0.15, 3)
                bus = strip_bus[net]
                self.box("m1", sx - 0.13, self.pair_end(net, strip_bus, min) - 0.16, sx + 0.13, active + 0.2)
                self.square("via1", sx, bus, 0.095)
                reach.setdefault((net, bus), []).append(sx)

            # gate contacts up to their buses
            top = active + wf
            for index, net in enumerate(group["gates"]):
                gx = self.gate_head(x + 0.34 + index * group["pitch"], group["length"], top)
                bus = gate_bus[net]
                self.box("m1", gx - 0.13, top + 0.2, gx + 0.13, self.pair_end(net, gate_bus, max) + 0.16)
                self.square("via1", gx, bus, 0.095)
                reach.setdefault((net, bus), []).append(gx)
            # The PCell's pSD stops short of the gate contacts, so it is carried over them.
            if group["kind"] == "pmosHV":
                self.box("psd", x - 0.18, top, x + group["width"] + 0.18, top + 0.6)
            x += group["width"] + GROUP_GAP
        right = x - GROUP_GAP

        # buses out to the spines
        for (net, bus), xs in reach.items():
            xs = xs + [self.spine(net, side) for side in SPINES[self.name][net]]
            xs = self.span(net, bus, xs, reach)
            self.box("m2", min(xs) - 0.25, bus - 0.25, max(xs) + 0.25, bus + 0.25)
            self.tap(net, bus, "via2")

        # thick oxide over the row
        self.box("tgo", left - 0.7, active - 0.7, right + 0.7, active + tallest + 1.2)

        # tie strip above the gate buses
        supply = groups[0]["supply"]
        assert all(group["supply"] == supply for group in groups), "bodies differ in a row"
        tie = max(list(gate_bus.values()) + [bus for _, bus in shields]) + 1.0
        spines = [self.spine(supply, side) for side in SPINES[self.name][supply]]
        t0, t1 = min([left] + [s - 0.6 for s in spines if s < right]), right
        # A well of its own (a body at the device's source) carries its tie out to its spine.
        if supply not in ("vdd", "vss"):
            t0, t1 = min([left] + [s - 0.6 for s in spines]), max([right] + [s + 0.6 for s in spines])
        self.pcell("ptap1" if kind == "nmosHV" else "ntap1", {"w": um(t1 - t0), "l": "1u"}, t0, tie)
        ties = [tie] if low_tie is None else [tie, low_tie]
        for y in ties[1:]:
            self.pcell("ntap1", {"w": um(t1 - t0), "l": "1u"}, t0, y)
        for y in ties:
            for sx in spines:
                if sx < t1:
                    self.stack("Metal1", "Metal3", sx, y + 0.5)
                    self.tap(supply, y + 0.5, "stack")
        if kind == "pmosHV":
            self.box("nwell", min(left, t0) - 0.62, min([active] + ties) - 0.62, max(right, t1) + 0.62, tie + 1.5)
        return tie + 1.24 + ROW_GAP

    def tracks(self, groups, side):
        """Bus tracks of one side of a row, nearest the devices first, each a list of its nets.

        In a mirrored block a pair whose west member stands only west of the axis, and its east member only east,
        takes one track, a half each. Other pairs run the full width, nested inside each other, with a track of
        one single net between the west and the east members and another outside them. Both members of every
        pair then have mirrored neighbours, and the two are not neighbours themselves.
        """
        nets = list(dict.fromkeys(net for group in groups for net in group[side]))
        if not self.mirror:
            return [[net] for net in nets]
        sides, x = {}, -self.row_width(groups) / 2
        for group in groups:
            for net in group[side]:
                sides.setdefault(net, set()).add(x + group["width"] / 2 < 0)
            x += group["width"] + GROUP_GAP
        halves, pairs, singles = [], [], []
        for net in nets:
            partner = self.mirror.get(net)
            if partner not in nets:
                singles.append(net)
            elif net in self.west:
                apart = sides[net] == {True} and sides[partner] == {False}
                (halves if apart else pairs).append([net, partner])
        supply = groups[0]["supply"]
        shield = supply if supply in singles else (singles or [None])[0]
        singles = [net for net in singles if net != shield] + ([shield] if shield else [])
        tracks = halves + [[net] for net in singles]
        middle = [[shield]] if pairs and shield else []
        tracks += [[west] for west, _ in pairs] + middle + [[east] for _, east in reversed(pairs)]
        return tracks + middle

    def buses(self, tracks, start, step, shields):
        bus = {}
        for k, track in enumerate(tracks):
            for net in track:
                if net in bus:
                    shields.append((net, start + step * k))
                else:
                    bus[net] = start + step * k
        return bus

    def pair_end(self, net, buses, farther):
        """Both members of a pair run their straps to the farther of their two tracks, so both are equally long."""
        return farther(buses[net], buses.get(self.mirror.get(net), buses[net]))

    def span(self, net, bus, xs, reach):
        """In a mirrored block every bus but a pair's half runs the same width both sides of the axis."""
        if not self.mirror:
            return xs
        if (self.mirror.get(net), bus) in reach:
            assert all((x < 0) == (net in self.west) for x in xs), f"{net}: half bus crosses the axis"
            return xs
        inner = [abs(x) for (other, y), points in reach.items() if (self.mirror.get(other), y) not in reach
                 for x in points + [side for side in SPINES[self.name][other] if side != "east"]]
        reach_x = max(inner)
        return [-reach_x, reach_x] + [self.spine(net, side) for side in SPINES[self.name][net] if side == "east"]

    def spine(self, net, side):
        if side == "east":
            return self.east[net]
        return side

    # passives

    def resistor(self, name, x, y):
        size = self.sizes[name]
        segments = size.get("segments", 1)
        length = size["l"] / segments
        params = {"w": um(size["w"]), "l": um(length), "b": "0"}
        if segments > 1:
            params.update(NumberOfSegments=segments, SegmentConnection="Serial", SegmentSpacing="2u")
        cell = self.pcell("rppd", params, x, y)
        first, second = self.devices[name]["nets"][:2]
        bodies = sorted(shape.dbbox().left for shape in cell.shapes(self.layout.layer(128, 0)).each())
        last_x = x + bodies[-1]
        last_top = segments % 2 == 1
        # Both ends of an even serpentine are at the bottom, so the far end drops lower to pass the near one.
        heads = [(x, y - 0.28, -1, first, 0.0), (last_x, y + length + 0.28 if last_top else y - 0.28,
                                                 1 if last_top else -1, second, 0.0 if last_top else 1.4)]
        for hx, hy, sign, net, drop in heads:
            cx = hx + size["w"] / 2
            self.box("m1", hx + 0.02, hy, hx + size["w"] - 0.02, hy + sign * (1.3 + drop))
            py = hy + sign * (0.95 + drop)
            self.stack("Metal1", "Metal4", cx, py)
            sx = self.nearest(net, cx)
            self.box("m4", sx, py - 0.3, cx, py + 0.3)
            self.stack("Metal3", "Metal4", sx, py)
            self.tap(net, py, "stack")
        return last_x + size["w"]

    def capacitor(self, name, x, y):
        size = self.sizes[name]
        self.pcell("cmim", {"w": um(size["w"]), "l": um(size["l"])}, x, y)
        top_net, bottom_net = self.devices[name]["nets"][:2]

        # Plate tabs run west over other spines, so a tab must not share its height with another
        # net's via stack there. LVS reports such a clash as a short.

        # bottom plate, Metal5 tab to the spine
        by = y + 2.0
        sx = self.nearest(bottom_net, x)
        self.box("m5", sx, by - 1.0, x, by + 1.0)
        self.stack("Metal3", "Metal5", sx, by)
        self.tap(bottom_net, by, "stack")

        # top plate, TopMetal1 tab past the bottom plate, then down to Metal5
        ty = self.clear_of(top_net, y + size["l"] - 3.0)
        vx = x - 0.6 - 2.5
        self.box("tm1", vx - 0.63, ty - 1.0, x + 1.0, ty + 1.0)
        self.square("topvia1", vx, ty, 0.21)
        sx = self.nearest(top_net, x)
        self.box("m5", sx, ty - 0.5, vx + 0.31, ty + 0.5)
        self.stack("Metal3", "Metal5", sx, ty)
        self.tap(top_net, ty, "stack")
        return y + size["l"]

    def clear_of(self, net, y):
        """A tab height 1.5 um or more from the net's other via stacks, whose Via3 would otherwise merge."""
        while any(kind == "stack" and abs(point - y) < 1.5 for point, kind in self.taps.get(net, [])):
            y -= 1.5
        return y

    def nearest(self, net, x):
        return min((self.spine(net, side) for side in SPINES[self.name][net]), key=lambda s: abs(s - x))

    # whole cell

    def build(self):
        plan = FLOORPLAN[self.name]
        rows = [[self.group(text) for text in texts] for texts in plan["rows"]]
        east_edge = max(self.row_width(groups) for groups in rows) / 2 + 1.0
        east_nets = [net for net, sides in SPINES[self.name].items() if "east" in sides]
        self.east = {net: round(east_edge + k * EAST_PITCH, 3) for k, net in enumerate(east_nets)}

        y = 0.0
        for groups in rows:
            y = self.row(groups, y)
        height = y

        # resistor column, then capacitor column
        x = max(self.east.values()) + PASSIVE_GAP
        for name in plan["resistors"]:
            x = self.resistor(name, x, height / 2 - self.sizes[name]["l"] / self.sizes[name].get("segments", 1) / 2)
            x += PASSIVE_GAP
        x += 3.0
        cy = 0.0
        for name in plan["capacitors"]:
            cy = self.capacitor(name, x + 0.6, cy + 0.6) + 0.6 + 3.0

        # A port that no device uses still gets a spine over the rows, so that its pin exists for LVS.
        for net in self.ports:
            self.taps.setdefault(net, [(0.0, "pin"), (height, "pin")])

        for pair in MIRRORED.get(self.name, []):
            ys = [point for net in pair for point, _ in self.taps[net]]
            for net in pair:
                self.taps[net] += [(min(ys), "pin"), (max(ys), "pin")]

        # spines and their vias
        for net, points in self.taps.items():
            ys = [point for point, _ in points]
            for side in SPINES[self.name][net]:
                sx = self.spine(net, side)
                self.box("m3", sx - SPINE_WIDTH / 2, min(ys) - 0.4, sx + SPINE_WIDTH / 2, max(ys) + 0.4)
                for point, kind in points:
                    if kind == "via2":
                        self.square("via2", sx, point, 0.095)

        # labels on the spines
        for net in self.ports + INNER_LABELS[self.name]:
            ys = [point for point, _ in self.taps[net]]
            sx = self.spine(net, SPINES[self.name][net][0])
            text = db.DText(net, db.DTrans(sx, (min(ys) + max(ys)) / 2))
            self.top.shapes(self.layers["m3_text"]).insert(text)

        self.top.flatten(-1, True)
        return self.layout


class DacDrawing(Drawing):
    """trim_dac: both rppd strings in one row, vrefp to the west, vcm on the axis and vrefn to the east,
    so that every unit of the lower string is the mirror image of its partner in the upper one. Above
    the row stands a row of switches for each bit, the PMOS tree over the upper string and the NMOS
    tree over the lower one, with the bit's inverter on the axis between them."""

    def __init__(self, cell):
        super().__init__(cell)
        self.texts = {}     # net -> (layer, x, y)
        self.wells = []     # (west, bottom, top) of each row's n-well
        self.rails = []     # (bottom, top) of each row's spine taps

    def label(self, net, layer, x, y):
        self.texts.setdefault(net, (layer, x, y))

    # string

    def chain(self):
        """Units from vrefp to vrefn, each with the net at its far end."""
        left = {name: device for name, device in self.devices.items() if device["model"] == "rppd"}
        net, order = "vrefp", []
        while left:
            name = next(name for name, device in left.items() if net in device["nets"][:2])
            first, second = left.pop(name)["nets"][:2]
            net = second if first == net else first
            order.append((name, net))
        assert net == "vrefn", "the string does not end at vrefn"
        return order

    def string(self):
        """The row of units with a dummy at each end. Returns {net: (x, y)} of every node."""
        order = self.chain()
        widths = [self.sizes[name]["w"] for name, _ in order]
        length = self.sizes[order[0][0]]["l"]
        assert all(self.sizes[name]["l"] == length for name, _ in order), "string units differ in length"
        assert widths == widths[::-1] and order[len(order) // 2 - 1][1] == "vcm", "the strings are not mirror images"
        units = [widths[0]] + widths + [widths[-1]]
        x = round(-(sum(units) + UNIT_SPACE * (len(units) - 1)) / 2, 3)
        lefts = []
        for width in units:
            self.pcell("rppd", {"w": um(width), "l": um(length), "b": "0"}, x, 0.0)
            lefts.append(x)
            x = round(x + width + UNIT_SPACE, 3)

        # Heads join in turn at the bottom and the top, so node k lies in the space east of row unit k.
        nodes = {}
        for index, net in enumerate(["vrefp"] + [net for _, net in order]):
            y = -0.28 if index % 2 == 0 else length + 0.28
            self.box("m1", lefts[index] + units[index] - 0.2, y - 0.15, lefts[index + 1] + 0.2, y + 0.15)
            nodes[net] = (round(lefts[index + 1] - UNIT_SPACE / 2, 3), y)
            self.label(net, "m1", *nodes[net])

        # dummies, both heads on the string's end beside them
        for index, sign in ((0, -1), (len(units) - 1, 1)):
            outer = lefts[index] - 0.5 if sign < 0 else lefts[index] + units[index] + 0.5
            inner = lefts[index] + 0.2 if sign < 0 else lefts[index] + units[index] - 0.2
            self.box("m1", outer, -0.43, outer - sign * 0.26, length + 0.43)
            for y in (-0.28, length + 0.28):
                self.box("m1", outer, y - 0.15, inner, y + 0.15)
        return nodes

    # switch rows

    def strip(self, x, active, y):
        """Metal1 from a device's strip down to a Via1 at y."""
        self.box("m1", x - 0.13, y - 0.16, x + 0.13, active + 0.2)
        self.square("via1", x, y, 0.095)

    def device(self, name, strip, active, east):
        """One single-finger MOS with a strip at x = strip, which is its west strip or, with east, its east
        one. Returns its left edge and its other strip."""
        size = self.sizes[name]
        kind = MODELS[self.devices[name]["model"]]
        pitch = size["l"] + 0.38
        left = strip - 0.15 - (pitch if east else 0)
        self.pcell(kind, {"w": um(size["w"]), "l": um(size["l"]), "ng": "1"}, left, active)
        return left, round(strip - pitch if east else strip + pitch, 3)

    def gate(self, name, left, active, bus):
        size = self.sizes[name]
        top = active + size["w"]
        gx = self.gate_head(left + 0.34, size["l"], top)
        self.box("m1", gx - 0.13, top + 0.2, gx + 0.13, bus + 0.16)
        self.square("via1", gx, bus, 0.095)
        if self.devices[name]["model"] == "sg13_hv_pmos":
            self.box("psd", left - 0.18, top, left + size["l"] + 0.68 + 0.18, top + 0.6)
        return gx

    def level(self, bit, inputs, base):
        """The switches of one bit and its inverter. inputs holds {net: (x, y)} of the nets that the switches
        pass, a string node or the end of a Metal3 riser. Returns the outputs and the next row's base."""
        ones, zeros = f"trim{bit}", f"trim{bit}_n"
        inverters = [name for name, device in self.devices.items() if device["nets"][:2] == [zeros, ones]]
        switches = {}
        for name, device in self.devices.items():
            if device["nets"][1] in (ones, zeros) and name not in inverters:
                switches.setdefault(device["nets"][2], []).append(name)
        track, active = base, base + 0.8
        tallest = max(self.sizes[name]["w"] for name in inverters + sum(switches.values(), []))
        buses = {ones: active + tallest + 1.1, zeros: active + tallest + 2.1}
        spans, gates, outputs = [], [], {}

        # each output between its two switches, drains facing
        for net, pair in switches.items():
            west, east = sorted(pair, key=lambda name: inputs[self.devices[name]["nets"][0]][0])
            drains = []
            for name, flip in ((west, False), (east, True)):
                x, y = inputs[self.devices[name]["nets"][0]]
                left, drain = self.device(name, x, active, flip)
                spans.append((left, left + self.sizes[name]["l"] + 0.68))
                gates.append(self.gate(name, left, active, buses[self.devices[name]["nets"][1]]))
                drains.append(drain)
                self.strip(drain, active, track)
                if bit == 0:
                    self.box("m1", x - 0.13, y - 0.15, x + 0.13, active + 0.2)
                else:
                    self.strip(x, active, track)
                    self.box("m2", x - 0.25, track - 0.25, x + 0.25, track + 0.25)
                    self.square("via2", x, track, 0.095)
                    self.box("m3", x - 0.25, y - 0.25, x + 0.25, track + 0.25)
                    self.label(self.devices[name]["nets"][0], "m3", x, (y + track) / 2)
            self.box("m2", min(drains) - 0.25, track - 0.25, max(drains) + 0.25, track + 0.25)
            x = round(round(sum(drains) / 0.01) * 0.005, 3)
            self.square("via2", x, track, 0.095)
            outputs[net] = (x, track)

        # inverter on the axis, each source out to its spine
        supply = track - 0.8
        drains = []
        for name in inverters:
            pmos = self.devices[name]["model"] == "sg13_hv_pmos"
            spine = -RAIL if pmos else RAIL
            source = spine - 0.9 if pmos else spine + 0.9
            left, drain = self.device(name, source, active, pmos)
            spans.append((left, left + self.sizes[name]["l"] + 0.68))
            gates.append(self.gate(name, left, active, buses[ones]))
            self.strip(source, active, supply)
            self.box("m2", min(source, spine) - 0.25, supply - 0.25, max(source, spine) + 0.25, supply + 0.25)
            self.square("via2", spine, supply, 0.095)
            self.strip(drain, active, track)
            drains.append(drain)
        self.box("m2", min(drains) - 0.25, track - 0.25, max(drains) + 0.25, track + 0.25)
        self.square("via2", 0.0, track, 0.095)
        self.box("m3", -0.25, track - 0.25, 0.25, buses[zeros] + 0.25)
        self.square("via2", 0.0, buses[zeros], 0.095)

        # gate buses
        west, east = min(gates) - 0.4, max(gates) + 0.4
        for net, y in buses.items():
            self.box("m2", west, y - 0.25, east, y + 0.25)
            self.label(net, "m2", west + 0.3, y)

        # thick oxide, then the well and substrate ties over the buses
        west, east = min(a for a, _ in spans), max(b for _, b in spans)
        self.box("tgo", west - 0.7, active - 0.7, east + 0.7, active + tallest + 1.2)
        tie = buses[zeros] + 1.0
        self.pcell("ntap1", {"w": um(-RAIL + 0.6 - (west - 1.0)), "l": "1u"}, west - 1.0, tie)
        self.pcell("ptap1", {"w": um(east + 1.0 - (RAIL - 0.6)), "l": "1u"}, RAIL - 0.6, tie)
        for spine in (-RAIL, RAIL):
            self.stack("Metal1", "Metal3", spine, tie + 0.5)
        self.wells.append((west - 1.5, active - 0.62, tie + 1.5))
        self.rails.append((supply, tie + 0.5))
        return outputs, tie + 3.0

    def build(self):
        inputs = self.string()
        base = self.sizes[self.chain()[0][0]]["l"] + 2.0
        for bit in range(5):
            inputs, base = self.level(bit, inputs, base)

        # tree outputs up to the top edge
        for net, (x, y) in inputs.items():
            self.box("m3", x - 0.25, y - 0.25, x + 0.25, base)
            self.label(net, "m3", x, base - 0.5)

        # one n-well under the PMOS tree and the vdd and vss spines
        west = min(x for x, _, _ in self.wells)
        self.box("nwell", west, min(y for _, y, _ in self.wells), -RAIL + 1.1, max(y for _, _, y in self.wells))
        low, high = min(y for y, _ in self.rails), max(y for _, y in self.rails)
        for spine, net in ((-RAIL, "vdd"), (RAIL, "vss")):
            self.box("m3", spine - 0.25, low - 0.25, spine + 0.25, high + 0.4)
            self.label(net, "m3", spine, high)

        # labels
        missing = [net for net in self.ports + INNER_LABELS[self.name] if net not in self.texts]
        assert not missing, f"no shape to label for {missing}"
        for net in self.ports + INNER_LABELS[self.name]:
            layer, x, y = self.texts[net]
            self.top.shapes(self.layout.layer(*TEXTS[layer])).insert(db.DText(net, db.DTrans(x, y)))

        self.top.flatten(-1, True)
        return self.layout


class CapacitorArray(Drawing):
    """Two columns of MIM units about a channel of spines, each plate tabbed straight into the channel."""

    def build(self):
        half = ARRAY_CHANNEL / 2
        y = 0.0
        for row in ARRAYS[self.name]:
            length = max(self.sizes[name]["l"] for name in row)
            for name, side in zip(row, (-1, 1)):
                self.array_unit(name, side * half, side, y, length)
            y += length + ARRAY_GAP

        # spines and their labels
        for net, points in self.taps.items():
            ys = [point for point, _ in points]
            for sx in SPINES[self.name][net]:
                self.box("m3", sx - SPINE_WIDTH / 2, min(ys) - 0.4, sx + SPINE_WIDTH / 2, max(ys) + 0.4)
            text = db.DText(net, db.DTrans(SPINES[self.name][net][0], (min(ys) + max(ys)) / 2))
            self.top.shapes(self.layers["m3_text"]).insert(text)

        self.top.flatten(-1, True)
        return self.layout

    def array_unit(self, name, edge, side, y, length):
        size = self.sizes[name]
        x = edge if side > 0 else edge - size["w"]
        self.pcell("cmim", {"w": um(size["w"]), "l": um(size["l"])}, x, y)
        top_net, bottom_net = self.devices[name]["nets"][:2]

        # bottom plate, Metal5 tab to the spine
        by = y + 2.0
        sx = self.nearest(bottom_net, 0.0)
        self.box("m5", edge, by - 1.0, sx, by + 1.0)
        self.stack("Metal3", "Metal5", sx, by)
        self.tap(bottom_net, by, "stack")

        # Top plate on TopMetal1 to its spine. A tab that crosses the axis sits off the row's middle, west
        # unit above and east unit below, so that the two crossing tabs of a row clear each other.
        sx = self.nearest(top_net, 0.0)
        ty = y + length - 3.0
        if sx * side < 0:
            ty = y + length / 2 - side * 2.5
        self.box("tm1", edge + side * 1.0, ty - 1.0, sx, ty + 1.0)
        stack = {"b_layer": "Metal3", "t_layer": "TopMetal1", "vn_columns": 2, "vn_rows": 2}
        self.pcell("via_stack", stack, sx, ty)
        self.tap(top_net, ty, "stack")

        # Each spine spans the whole rows of its units, so the two sides' spines have equal length.
        self.tap(top_net, y, "end")
        self.tap(top_net, y + length, "end")


DRAWINGS = {"trim_dac": DacDrawing}


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds")
    folder.mkdir(parents=True, exist_ok=True)
    cells = sys.argv[2:] or [*FLOORPLAN, *DRAWINGS, *ARRAYS]
    for cell in cells:
        layout = (CapacitorArray if cell in ARRAYS else DRAWINGS.get(cell, Drawing))(cell).build()
        layout.write(str(folder / f"{cell}.gds"))
        box = layout.top_cell().dbbox()
        print(f"{cell}: {box.width():.1f} x {box.height():.1f} um")


if __name__ == "__main__":
    main()
