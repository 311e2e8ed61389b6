#!/usr/bin/env python3
"""The regulated cascodes and followers of gm_replica and cmff on their own loads, in every reachable state."""

import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from wheeltrim import sim  # noqa: E402
from cell import STATE_SETUP, TUNED_CORE, states  # noqa: E402

# Each copy's DC point against the real one's: node, real node, largest offset in mV
OFFSETS = {
    "s_a": ("ra_s", "xtune.s", 1.0),
    "s_b": ("rb_s", "xtune.s", 1.0),
    "s_f": ("rf_s", "xtune.s", 1.0),
    "drive_a": ("ra_drive", "vprog", 10.0),
    "drive_b": ("rb_drive", "vprog", 10.0),
    "drive_f": ("rf_drive", "vprog", 10.0),
    "da_a": ("xra.da", "xtune.xreplica.da", 1.0),
    "db_b": ("xrb.db", "xtune.xreplica.db", 1.0),
    "da_f": ("xrf.da", "xtune.xreplica.da", 1.0),
    "db_f": ("xrf.db", "xtune.xreplica.db", 1.0),
    "da_held": ("xrha.da", "xtune.xreplica.da", 1.0),
    "db_held": ("xrhb.db", "xtune.xreplica.db", 1.0),
    "dc_f": ("xcf.dc", "xcmff.dc", 1.0),
    "dc_held": ("xch.dc", "xcmff.dc", 1.0),
}

# Transient operating points to try in turn on a state whose operating point fails. The first is the
# project's own. The larger copies make the 20 ns transient stall on a few states (ff_cold, code 9).
OPERATING_POINTS = ["optran 0 0 0 20n 20u 0", "optran 0 0 0 10n 20u 0", "optran 0 1 1 5n 20u 0"]

# A copy of the tuning loop, wired as in tune, with a 0 V probe in each replica drain.
# Its Vprog is a buffered copy of the real one, so the tuning loop is open in the copy and only the
# inner loops act. The amplifier still drives the filter capacitor of its own tune_sense.
REPLICA = """
Xr{name} vdd 0 vtp_copy vtn_copy r{name}_ib_pin r{name}_s_pin {vprog} nbias pbias gm_replica
Vr{name}_s r{name}_s_pin r{name}_s dc 0
Vr{name}_ib r{name}_ib_pin r{name}_ib dc 0
Xr{name}_sense vdd 0 vrefp r{name}_s r{name}_ib r{name}_drive nbias tune_sense
Xr{name}_amp vdd 0 r{name}_s vrefn r{name}_drive pbias nbias tune_amp
"""

# A copy of cmff with the M3 gates of the core's four cells on its pcm. Their outputs are held at vcm
# and their M4 gates at a copy of pcm, so only the M3 gates load the line.
CMFF = "Xc{name} vdd 0 hold {vprog} c{name}_pcm ncm_copy nbias pbias cmff\n" + "".join(
    f"Xc{{name}}_m3_{index} vdd 0 hold hold hold hold {{vprog}} c{{name}}_pcm pcm_copy nbias pbias gm_cell\n"
    for index in range(4))

CIRCUIT = TUNED_CORE + """
* buffered copies of the real nodes
Ehold hold 0 vcm 0 1
Evprog vprog_copy 0 vprog 0 1
Etp vtp_copy 0 xtune.vtp 0 1
Etn vtn_copy 0 xtune.vtn 0 1
Epcm pcm_copy 0 pcm 0 1
Encm ncm_copy 0 ncm 0 1
Vprobe vprog_ac vprog_copy dc 0 ac 1m

* replica, test currents into M1A's and M1B's drains, and Vprog
@REPLICA_A@
Ira 0 xra.da dc 0 ac 1u
@REPLICA_B@
Irb 0 xrb.db dc 0 ac 1u
@REPLICA_F@

* the cell testbench's transfers, drains held at the real s and ib
Es s_copy 0 xtune.s 0 1
Eib ib_copy 0 xtune.ib 0 1
Xrha vdd 0 vtp_copy vtn_copy rha_ib rha_s vprog_copy nbias pbias gm_replica
Vrha_s rha_s s_copy dc 0
Vrha_ib rha_ib ib_copy dc 0
Irha 0 xrha.da dc 0 ac 1u
Xrhb vdd 0 vtp_copy vtn_copy rhb_ib rhb_s vprog_copy nbias pbias gm_replica
Vrhb_s rhb_s s_copy dc 0
Vrhb_ib rhb_ib ib_copy dc 0
Irhb 0 xrhb.db dc 0 ac 1u

* cmff, Vprog with the whole pcm load, and a test current into M1C's drain with pcm held
@CMFF_F@
Xch vdd 0 hold vprog_copy ch_pcm ncm_copy nbias pbias cmff
Vch_pcm ch_pcm pcm_copy dc 0
Ich 0 xch.dc dc 0 ac 1u

* Idle schematic transistors whose VDS are the offsets of a copy's DC point from the real one. After the
* ac analysis node voltages are small-signal values, so these are read as device quantities.
@OFFSETS@
"""

# Closed-loop transfers with unity or flat gain at 1 kHz, each judged by its peak over that value
TRANSFERS = {
    "replica_cascode_s": "mag(i(vra_s))",
    "replica_cascode_ib": "mag(i(vrb_ib))",
    "replica_cascode_held_a": "mag(i(vrha_s))",
    "replica_cascode_held_b": "mag(i(vrhb_ib))",
    "replica_track_a": "mag(v(xrf.da)/v(xrf.x))",
    "replica_track_b": "mag(v(xrf.db)/v(xrf.x))",
    "replica_follower": "mag(v(xrf.x)/v(vprog_ac))",
    "replica_vprog_a": "mag(v(xrf.da)/v(vprog_ac))",
    "replica_vprog_b": "mag(v(xrf.db)/v(vprog_ac))",
    "cmff_cascode_held": "mag(i(vch_pcm))",
    "cmff_track": "mag(v(xcf.dc)/v(xcf.xc))",
    "cmff_follower": "mag(v(xcf.xc)/v(vprog_ac))",
    "cmff_vprog": "mag(v(xcf.dc)/v(vprog_ac))",
}

MEASURE = """let {name} = {expression}
meas ac {name}_low find {name} at=1e3
meas ac {name}_high max {name}
let {name}_db = db({name}_high/{name}_low)
print {name}_db
"""

STATE = STATE_SETUP + """ac dec 20 1e3 1e9
{measures}destroy all
"""


def circuit():
    text = CIRCUIT
    offsets = "\n".join(f"Eoffset_{name} offset_{name} 0 {node} {real} 1\n"
                         f"Xoffset_{name} offset_{name} 0 0 0 sg13_hv_nmos w=1u l=1u" for name, (node, real, _) in OFFSETS.items())
    for tag, block in {"REPLICA_A": REPLICA.format(name="a", vprog="vprog_copy"),
                       "REPLICA_B": REPLICA.format(name="b", vprog="vprog_copy"),
                       "REPLICA_F": REPLICA.format(name="f", vprog="vprog_ac"),
                       "CMFF_F": CMFF.format(name="f", vprog="vprog_ac"),
                       "OFFSETS": offsets}.items():
        text = text.replace(f"@{tag}@", block.strip())
    return text


def measures():
    lines = [f"let offset_{name}_mv = 1000*@n.xoffset_{name}.nsg13_hv_nmos[vds]\nprint offset_{name}_mv"
             for name in OFFSETS]
    lines += [MEASURE.format(name=name, expression=expression) for name, expression in TRANSFERS.items()]
    return "\n".join(lines) + "\n"


def results(log):
    """{state line: its figures, or None where its run failed}, in the order of the log.

    A copy off the real DC point raises, because then the figures belong to another circuit.
    """
    names = [*(f"offset_{name}_mv" for name in OFFSETS), *(f"{name}_db" for name in TRANSFERS)]
    found = {}
    for block in re.split(r"(?m)^(?=state code )", log)[1:]:
        state = block.splitlines()[0].strip()
        figures = {}
        for name in names:
            match = re.search(rf"(?m)^{name}\s*=\s*(\S+)\s*$", block)
            figures[name] = float(match[1]) if match else math.nan
        broken = re.search(r"(?mi)^\s*(?:error|.*failed!)|timestep too small", block)
        if broken or not all(map(math.isfinite, figures.values())):
            found[state] = None
            continue
        for name, (node, real, limit) in OFFSETS.items():
            offset = figures[f"offset_{name}_mv"]
            if abs(offset) > limit:
                raise sim.SimulationError(f"{state}: {node} lies {offset:.3g} mV from {real}")
        found[state] = figures
    return found


def simulate(corner, chosen, operating_point, name):
    """Figures of each state, or None where its operating point failed."""
    body = [operating_point]
    for code, vdd, temp in chosen:
        pins = "\n".join(f"alter vt{bit} dc={vdd * (code >> bit & 1):g}" for bit in range(5))
        body.append(STATE.format(code=code, vdd=f"{vdd:g}", temp=f"{temp:g}", pins=pins, measures=measures()))
    text = "\n".join([f"* gm_replica and cmff inner loops at {corner.name}", corner.header_at(),
                      f'.include "{corner.netlist}"', f'.include "{sim.ROOT / "netlists" / "tune.spice"}"',
                      f".param vdd={corner.vdd:g}", circuit(), ".control", *body, ".endc", ".end", ""])
    path = corner.folder / f"{name}.log"
    path.unlink(missing_ok=True)
    try:
        log = sim.run(corner, name, text)
    except sim.SimulationError:
        if not path.exists():
            raise
        log = path.read_text()
    found = results(log)
    return [found.get(f"state code {code} vdd {vdd:g} temp {temp:g}") for code, vdd, temp in chosen]


def ends(chosen):
    """The lowest and highest code of each supply and temperature among the states."""
    groups = {}
    for code, vdd, temp in chosen:
        groups.setdefault((vdd, temp), []).append(code)
    return [(code, vdd, temp) for (vdd, temp), codes in groups.items() for code in sorted({min(codes), max(codes)})]


def main():
    corner = sim.Corner()
    # Every transfer peaks most at one end of each set of codes (every state of every corner at 54c9a31),
    # so only the ends are run, which keeps this testbench to a tenth of the time.
    chosen = ends(states(corner))
    figures = [None] * len(chosen)
    how = [""] * len(chosen)
    for attempt, operating_point in enumerate(OPERATING_POINTS):
        left = [index for index, found in enumerate(figures) if found is None]
        if not left:
            break
        name = "inner_loops" if attempt == 0 else f"inner_loops_retry{attempt}"
        for index, found in zip(left, simulate(corner, [chosen[index] for index in left], operating_point, name)):
            figures[index], how[index] = found, operating_point

    for (code, vdd, temp), found, operating_point in zip(chosen, figures, how):
        state = f"state code {code} vdd {vdd:g} temp {temp:g}"
        if found is None:
            raise sim.SimulationError(f"{state}: no operating point with any of {OPERATING_POINTS}")
        worst = max(OFFSETS, key=lambda name: abs(found[f"offset_{name}_mv"]))
        note = "" if operating_point == OPERATING_POINTS[0] else f", operating point by {operating_point}"
        print(f"# {state}, largest DC offset of a copy {found[f'offset_{worst}_mv']:.3g} mV ({worst}){note}")
        for name in TRANSFERS:
            print(f"peaking_db = {found[name + '_db']:.6g}  # {name}")


if __name__ == "__main__":
    sim.bench_main(main, "inner_loops")
