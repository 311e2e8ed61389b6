#!/usr/bin/env python3
"""Trim at the tester's conditions, then judge the cutoff, gain and noise across supply and temperature."""

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from wheeltrim import production, sim, trim  # noqa: E402

SUPPLIES = (3.0, 3.6)
TEMPERATURES = (-40.0, 27.0, 125.0)
NOISE_BAND = (1e3, 4e6)

# The noise analysis finds its own operating point.
NOISE_BODY = f"""
.control
noise v(outp,outn) vip dec 20 {NOISE_BAND[0]:g} {NOISE_BAND[1]:g} 1
setplot noise1
wrdata noise_density.dat onoise_spectrum
setplot noise2
let noise_uvrms = 1e6*onoise_total
print noise_uvrms
print all
.endc
"""


def main():
    corner = sim.Corner()
    code, _ = trim.search(corner)
    print(f"trimmed_code = {code}")

    # code error at the test conditions
    cutoffs = {}
    for neighbour in trim.neighbours(code):
        cutoffs[neighbour], _, _ = trim.response(corner, neighbour, trim.TEST_TEMP, trim.TEST_VDD, tag="test")
        print(f"# cutoff at {trim.TEST_TEMP:g} C and {trim.TEST_VDD:g} V, code {neighbour}: {cutoffs[neighbour]:.6g} MHz")
    best = trim.nearest_code(cutoffs, production.TARGET_MHZ)
    print(f"# nearest to {production.TARGET_MHZ:g} MHz: code {best}")
    print(f"cutoff_test_mhz = {cutoffs[code]:.6g}")
    print(f"code_error = {code - best}")

    for vdd in SUPPLIES:
        for temp in TEMPERATURES:
            cutoff, gain_low, gain_high = trim.response(corner, code, temp, vdd, tag=f"judge_{vdd:g}V_{temp:g}C")
            print(f"# {vdd:g} V, {temp:g} C")
            print(f"cutoff_mhz = {cutoff:.6g}")
            print(f"passband_gain_db = {gain_low:.6g}")
            print(f"passband_gain_db = {gain_high:.6g}")

    log = sim.run(corner, "noise", sim.deck(corner, NOISE_BODY, params={"code": code}))
    (total,) = sim.values(log, "noise_uvrms")

    # A device's own onoise_total line is not the power sum of its generators, so the shares are built
    # from the generator lines (channel, flicker, junctions), which add up to onoise_total.
    devices, flicker, summed = {}, 0.0, 0.0
    for name, value in re.findall(r"(?m)^onoise_total_(\S+?)\s*=\s*(\S+)", log):
        part = re.match(r"(.+\.n\w+?_[np]mos)_(\w+)$", name) or re.match(r"(.+)_(thermal|1overf)$", name)
        if not part:
            continue
        power = float(value) ** 2
        devices[part[1]] = devices.get(part[1], 0.0) + power
        summed += power
        if part[2] in ("flicker", "1overf"):
            flicker += power
    power = (total * 1e-6) ** 2
    if not devices or abs(summed / power - 1) > 0.01:
        raise sim.SimulationError(f"the noise generators add up to {summed:.4g} V2, not to the total {power:.4g} V2")
    for name, share in sorted(devices.items(), key=lambda item: -item[1])[:12]:
        print(f"# noise share {100 * share / power:5.1f} %  {name}")
    print(f"flicker_share_pct = {100 * flicker / power:.4g}")
    print(f"noise_uvrms = {total:.6g}")


if __name__ == "__main__":
    sim.bench_main(main, "trim", (production.TrimRefused,))
