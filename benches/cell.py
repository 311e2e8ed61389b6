#!/usr/bin/env python3
"""One gm_cell with held outputs, in every state of code, supply and temperature that a part can reach."""

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from wheeltrim import sim  # noqa: E402

TEST_TEMP = 27.0
TEST_VDD = 3.3

# Codes that parts trim to at 27 C and 3.3 V, by passive corner (doc/design.rst, section Reachable states).
# The constant-Gm loop cancels the MOS corners, so the trimmed code follows R and C alone.
TRIMMED_CODE = {"typ": 15, "wcs": 24, "bcs": 5}
MISMATCH_CODES = 4

FIGURES = ("vds_error_pct", "gm5_over_gds1", "peaking_db", "vprog_v", "gm_us")

# supply, references, code pins, bias and the tuning loop and cmff of one part
TUNED_CORE = """
.param vcm0=1.65 vref=1.0
Vdd vdd 0 {vdd}
Vrp vrp_src 0 {vcm0+vref/2}
Vrn vrn_src 0 {vcm0-vref/2}
Rrp vrp_src vrefp 50
Rrn vrn_src vrefn 50
Ib vdd ibias 10u
Rib vdd ibias 20meg

* static trim code, 1 kOhm register outputs
Vt0 t0_src 0 0
Vt1 t1_src 0 0
Vt2 t2_src 0 0
Vt3 t3_src 0 0
Vt4 t4_src 0 0
Rt0 t0_src trim0 1k
Rt1 t1_src trim1 1k
Rt2 t2_src trim2 1k
Rt3 t3_src trim3 1k
Rt4 t4_src trim4 1k

Xbias vdd 0 ibias nbias pbias bias_gen
Xtune vdd 0 vrefp vrefn trim0 trim1 trim2 trim3 trim4 vcm vprog vprog nbias pbias tune
Xcmff vdd 0 vcm vprog pcm ncm nbias pbias cmff
"""

CIRCUIT = TUNED_CORE + """
* cascode current transfer, from a test current into M1A's drain to the held output
* Both test signals are small and the second cell's Vprog is a buffered copy. The two cells share
* their bias lines, and a large signal on one would reach the other through them.
Ehold hold 0 vcm 0 1
Vop outp hold dc 0
Von outn hold dc 0
Iinject 0 xcell.da dc 0 ac 1u
Xcell vdd 0 hold hold outp outn vprog pcm pcm nbias pbias gm_cell

* Vprog to M1's drain, on a second cell in the same run
Ebuffer vprog_copy 0 vprog 0 1
Vprobe vprog2 vprog_copy dc 0 ac 1m
Vop2 outp2 hold dc 0
Von2 outn2 hold dc 0
Xcell2 vdd 0 hold hold outp2 outn2 vprog2 pcm pcm nbias pbias gm_cell

* Schematic copies of M1B and M5B at the cell's own node voltages. The drawn cell is extracted with its
* devices renumbered, so their gm and gds are read here.
Ed1 d1 0 xcell.db 0 1
Eg1 g1 0 hold 0 1
XM1COPY d1 g1 0 0 sg13_hv_nmos w=12.8u l=7.5u ng=8
Ex5 x5 0 xcell.x 0 1
Eg5 g5 0 xcell.db 0 1
Ed5 d5 0 xcell.gb 0 1
XM5COPY d5 g5 x5 vdd sg13_hv_pmos w=480u l=0.75u ng=24

* An idle schematic transistor whose VDS is Vprog. The ac analysis finds its own operating point, and
* after it the node voltages are small-signal values, so the DC figures are read as device quantities.
Evp vp 0 vprog 0 1
XVPROBE vp 0 0 0 sg13_hv_nmos w=1u l=1u
"""

# The states share one netlist: sources are altered in place, because a reset per state costs more
# than the analyses.
# one state's code, supply and temperature, set in place
STATE_SETUP = """
echo state code {code} vdd {vdd} temp {temp}
alter vdd dc={vdd}
{pins}
option temp={temp}
"""

STATE = STATE_SETUP + """
* M1's gate-drain feedthrough is left out on purpose. Near 200 MHz it is larger than gm1 and no loop
* acts on it, so a Gm into held outputs would show the model's capacitance there, not the loop.
ac dec 20 1e3 1e9
let vprog_v = @n.xvprobe.nsg13_hv_nmos[vds]
let vds_error_pct = 100*(@n.xm1copy.nsg13_hv_nmos[vds]-vprog_v)/vprog_v
let gm5_over_gds1 = @n.xm5copy.nsg13_hv_pmos[gm]/@n.xm1copy.nsg13_hv_nmos[gds]
print vds_error_pct gm5_over_gds1 vprog_v
let cascode = mag(i(von))
meas ac cascode_low find cascode at=1e3
meas ac cascode_high max cascode
let peaking_db = db(cascode_high/cascode_low)
let gm_us = 1e6*@n.xm1copy.nsg13_hv_nmos[gm]
print peaking_db gm_us
let follow = mag(v(xcell2.db)/v(vprog2))
meas ac follow_low find follow at=1e3
meas ac follow_high max follow
let peaking_db = db(follow_high/follow_low)
print peaking_db
destroy all
"""


def passive_corner(header):
    found = re.search(r"cornerRES\.lib\s+res_(\w+)", header)
    if not found:
        raise sim.SimulationError("the corner header names no rppd corner")
    return found[1]


def states(corner):
    """(code, vdd, temp) of every state judged at this corner."""
    tested = [(code, TEST_VDD, TEST_TEMP) for code in range(32)]
    trimmed = TRIMMED_CODE[passive_corner(corner.header_at())]
    if (corner.vdd, corner.temp) == (TEST_VDD, TEST_TEMP):
        return tested
    low, high = max(trimmed - MISMATCH_CODES, 0), min(trimmed + MISMATCH_CODES, 31)
    return tested + [(code, corner.vdd, corner.temp) for code in range(low, high + 1)]


def main():
    corner = sim.Corner()
    body = []
    for code, vdd, temp in states(corner):
        pins = "\n".join(f"alter vt{bit} dc={vdd * (code >> bit & 1):g}" for bit in range(5))
        body.append(STATE.format(code=code, vdd=f"{vdd:g}", temp=f"{temp:g}", pins=pins))
    text = "\n".join([f"* gm_cell at {corner.name}", corner.header_at(), f'.include "{corner.netlist}"', f'.include "{sim.ROOT / "netlists" / "tune.spice"}"',
                      f".param vdd={corner.vdd:g}", CIRCUIT, ".control", *body, ".endc", ".end", ""])
    log = sim.run(corner, "cell", text)

    failed = re.search(r"(?mi)^\s*(?:error|.*failed!)", log)
    if failed:
        raise sim.SimulationError(f"a measure failed: {failed[0].strip()}")
    for line in log.splitlines():
        if line.startswith("state "):
            print(f"# {line}")
        name, _, value = line.partition("=")
        if name.strip() in FIGURES and value.strip():
            print(f"{name.strip()} = {float(value):.6g}")


if __name__ == "__main__":
    sim.bench_main(main, "cell")
