#!/usr/bin/env python3
"""Coupling of each matched pair's two nets to every other net, from Magic's extraction.

Usage: pair_coupling.py EXTRACTED.spice A:B [A:B ...] [--all]

For a pair (da, db) the coupling of da to a net is set beside that of db to the net's mirror, which is
the net itself for a single net and the other member for a net of another pair (da to ga against db to gb).
A row fails where the two differ by more than 10 % of the larger or 0.5 fF, whichever is larger.
"""

import sys
from collections import defaultdict
from pathlib import Path


def farads(text):
    scale = {"a": 1e-18, "f": 1e-15, "p": 1e-12}
    if text[-1] in scale:
        return float(text[:-1]) * scale[text[-1]]
    return float(text)


def couplings(path):
    caps = defaultdict(float)
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if len(words) >= 4 and words[0][:1] in "Cc" and "=" not in words[3]:
            a, b = words[1], words[2]
            caps[frozenset((a, b))] += farads(words[3]) * 1e15
    return caps


def main(argv):
    show_all = "--all" in argv
    argv = [word for word in argv if word != "--all"]
    if len(argv) < 2:
        sys.exit(__doc__)
    caps = couplings(argv[0])
    pairs = [tuple(word.split(":")) for word in argv[1:]]
    mirror = {}
    for a, b in pairs:
        mirror[a], mirror[b] = b, a
    nets = sorted({net for key in caps for net in key})
    failed = 0
    for a, b in pairs:
        rows = []
        for net in nets:
            if net in (a, b):
                continue
            other = mirror.get(net, net)
            ca = caps.get(frozenset((a, net)), 0.0)
            cb = caps.get(frozenset((b, other)), 0.0)
            difference = abs(ca - cb)
            allowed = max(0.1 * max(ca, cb), 0.5)
            rows.append((difference - allowed, net, other, ca, cb, difference, allowed))
        rows.sort(reverse=True)
        largest = max(rows, key=lambda row: row[5])
        bad = [row for row in rows if row[0] > 0]
        failed += len(bad)
        print(f"{a}/{b}: largest difference {largest[5]:.2f} fF ({a}-{largest[1]} {largest[3]:.2f}, "
              f"{b}-{largest[2]} {largest[4]:.2f}), {len(bad)} over the limit")
        for _, net, other, ca, cb, difference, allowed in rows:
            if show_all or difference > allowed:
                mark = "  over" if difference > allowed else ""
                print(f"    {a}-{net:<8} {ca:7.2f}   {b}-{other:<8} {cb:7.2f}   diff {difference:6.2f}{mark}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
