"""Block simulations that give the behavioural model its parameters."""

from __future__ import annotations

import re
from dataclasses import dataclass

import numpy as np

from . import sim

VCM = 1.65
VREF = 1.0
# The nominal cell is odd in its input, so the sweep runs up from rest, where the DC steps converge. It
# starts one step below zero, because its first point is the transient operating point, which can sit
# off the DC solution, and that point is dropped.
SWEEP_VD = (-0.02, 1.0, 0.02)

BIAS = """
Vdd vdd 0 {vdd}
Ib vdd ibias 10u
Rib vdd ibias 20meg
Xbias vdd 0 ibias nbias pbias bias_gen
Vcm vcm 0 {vcm}
Vpg vprog 0 {vprog}
Xcmff vdd 0 vcm vprog pcm ncm nbias pbias cmff
"""

# The outputs are held at vcm, and an ideal loop sets the M4 gates so that the held outputs take no
# common-mode current, as the common-mode feedback does in the filter. It acts on the common mode
# alone, so the differential figures are those of the cell.
HELD_CELL = """
Vd vd 0 0
Bip inp 0 v = v(vcm)+v(vd)/2
Bin inn 0 v = v(vcm)-v(vd)/2
Vop outp vcm 0
Von outn vcm 0
Bcm 0 vcmfb i = 1e3*(i(Vop)+i(Von)) - 1e-6*(v(vcmfb)-2.2)
Ccm vcmfb 0 1n
Xcell vdd 0 inp inn outp outn vprog pcm vcmfb nbias pbias gm_cell
"""


@dataclass
class Transfer:
    """Differential output current of one cell against its differential input, at several Vprog."""

    vprog: np.ndarray
    vd: np.ndarray
    current: np.ndarray  # [vprog, vd], into outp less into outn
    rref: float


def reference_resistor():
    """tune_sense's reference resistor as drawn in its schematic: the geometry of each bar of its chain, s to vrefp."""
    text = (sim.ROOT / "cells" / "tune_sense.spice").read_text()
    bars = re.findall(r"(?m)^XR(\d+)\s+\S+\s+\S+\s+\S+\s+(rppd\s.*?)\s*(?:\$.*)?$", text)
    if not bars or [int(index) for index, _ in bars] != list(range(1, len(bars) + 1)):
        raise sim.SimulationError("tune_sense has no reference resistor chain XR1, XR2, ...")
    return [geometry.strip() for _, geometry in bars]


def reference_chain(name, first, last, body):
    """The reference resistor's bars in series from ``first`` to ``last``; the first bar is ``name`` itself."""
    bars = reference_resistor()
    nodes = [first] + [f"{name}_n{index}" for index in range(1, len(bars))] + [last]
    names = [name] + [f"{name}_{index}" for index in range(1, len(bars))]
    return "\n".join(f"{bar} {nodes[index]} {nodes[index + 1]} {body} {geometry}"
                     for index, (bar, geometry) in enumerate(zip(names, bars)))


def _reference_line():
    """The reference resistor between two held nodes."""
    return reference_chain("XRREF", "rs", "rp", "0")


def transfer(corner, vprogs, temp=None, vdd=None, name="transfer"):
    """DC sweep of one gm_cell's differential current, and the reference resistor at the same conditions."""
    vprogs = np.asarray(vprogs, dtype=float)
    step = float(np.diff(vprogs)[0]) if len(vprogs) > 1 else 1.0
    if len(vprogs) > 1 and not np.allclose(np.diff(vprogs), step):
        raise ValueError("the Vprog values must be evenly spaced")
    supply = corner.vdd if vdd is None else vdd
    circuit = BIAS.format(vdd=supply, vcm=VCM, vprog=vprogs[0]) + HELD_CELL + f"""
Vrp rp 0 {VCM + VREF / 2}
Vrs rs 0 {VCM - VREF / 2}
{_reference_line()}

* With M11, d6 and d6z of the held cell see only transistor drains and gates at DC, and the sweep met a
* singular matrix there (27 C and -40 C at 3.6 V, tt, with every block extracted). 1 TOhm on each node
* leaks a few picoamperes, against microamperes in every branch, as in the population's own deck.
.option rshunt=1e12
"""
    start, stop, increment = SWEEP_VD
    # Gmin and source stepping ahead of the transient operating point, which fails at the cold corners
    # with Vprog at the low end of the sweep.
    control = f"""
optran 0 1 1 20n 20u 0
dc Vd {start} {stop} {increment} Vpg {vprogs[0]} {vprogs[-1] + step / 2} {step}
let idiff = i(Vop)-i(Von)
let iref = i(Vrs)
wrdata {name}.dat idiff iref
"""
    sim.run(corner, name, sim.block_deck(corner, "gm_cell transfer", circuit, control, temp, vdd))
    data = np.loadtxt(corner.folder / f"{name}.dat")
    points = int(round((stop - start) / increment)) + 1
    if data.shape != (points * len(vprogs), 4):
        raise sim.SimulationError(f"{name}: {data.shape[0]} sweep points, not {points * len(vprogs)}")
    rising = data[1:points, 0]
    half = data[:, 1].reshape(len(vprogs), points)[:, 1:]
    vd = np.concatenate([-rising[:0:-1], rising])
    half = half - half[:, :1]
    current = np.hstack([-half[:, :0:-1], half])
    iref = data[1, 3]  # first kept point; the transient operating point is dropped above
    if not iref > 0:
        raise sim.SimulationError(f"{name}: no current in the reference resistor")
    return Transfer(vprogs, vd, current, VREF / iref)


@dataclass
class SmallSignal:
    """Cell admittances at one frequency, a side, and the loads of the two integrator nodes."""

    frequency: float
    gm: complex  # differential output current over differential input
    input_admittance: complex
    output_admittance: complex
    integrator1: float  # cap_cmim a side on n1
    integrator2: float  # cap_cmim a side on out
    load1: complex  # the rest of n1's load a side, cells excepted
    load2: complex


def _core_lines():
    """wheeltrim_core's own lines, joined where they continue."""
    text = (sim.ROOT / "netlists" / "wheeltrim.spice").read_text()
    body = re.search(r"(?ms)^\.subckt wheeltrim_core\b.*?\n(.*?)^\.ends", text)
    if not body:
        raise sim.SimulationError("netlists/wheeltrim.spice has no wheeltrim_core")
    lines = []
    for line in body[1].splitlines():
        if line.startswith("+"):
            # the first continuation lines are the rest of the port list
            if lines:
                lines[-1] += " " + line[1:].strip()
        elif line.strip() and not line.startswith("*"):
            lines.append(line.split("$")[0].strip())
    return lines


def integrator_units():
    """Geometry of every cap_cmim on each integrator node, from the int_caps cell."""
    units = {}
    for line in (sim.ROOT / "cells" / "int_caps.spice").read_text().splitlines():
        words = line.split("$")[0].split()
        if len(words) > 3 and words[3] == "cap_cmim" and words[1] in ("n1p", "n1n", "outp", "outn"):
            units.setdefault(words[1], []).append(" ".join(words[4:]))
    if sorted(units) != ["n1n", "n1p", "outn", "outp"]:
        raise sim.SimulationError("int_caps lacks an integrating capacitor on n1 or out")
    return units


def _loads_subcircuits():
    """The core less its transconductors and tuning loop, and its integrating capacitors alone."""
    kept, integrators = [], []
    for line in _core_lines():
        name = line.split()[0].upper()
        if name.startswith("XG") or name == "XTUNE":
            continue
        kept.append(line)
        if line.split()[-1] == "int_caps":
            integrators.append(line)
    if len(integrators) != 1:
        raise sim.SimulationError("wheeltrim_core has no single int_caps instance")
    ports = "vdd vss ibias vcm vprog n1p n1n outp outn"
    return "\n".join([f".subckt core_loads {ports}", *kept, ".ends core_loads",
                      f".subckt core_integrators {ports}", *integrators, ".ends core_integrators"])


def _small_signal_circuit(supply, vprog):
    return BIAS.format(vdd=supply, vcm=VCM, vprog=vprog) + f"""
* driven inputs
Vip inp vcm dc 0 ac 0.5
Vin inn vcm dc 0 ac -0.5
Vop outp vcm 0
Von outn vcm 0
Bcm 0 vcmfb i = 1e3*(i(Vop)+i(Von)) - 1e-6*(v(vcmfb)-2.2)
Ccm vcmfb 0 1n
Xcell vdd 0 inp inn outp outn vprog pcm vcmfb nbias pbias gm_cell

* driven outputs
Vop2 outp2 vcm dc 0 ac 0.5
Von2 outn2 vcm dc 0 ac -0.5
Bcm2 0 vcmfb2 i = 1e3*(i(Vop2)+i(Von2)) - 1e-6*(v(vcmfb2)-2.2)
Ccm2 vcmfb2 0 1n
Xcell2 vdd 0 vcm vcm outp2 outn2 vprog pcm vcmfb2 nbias pbias gm_cell

* integrator nodes without their cells
{_loads_subcircuits()}
Vl1p l1p vcm dc 0 ac 0.5
Vl1n l1n vcm dc 0 ac -0.5
Vl2p l2p vcm dc 0 ac 0.5
Vl2n l2n vcm dc 0 ac -0.5
Xloads vdd 0 ibias vcm vprog l1p l1n l2p l2n core_loads
Vc1p c1p vcm dc 0 ac 0.5
Vc1n c1n vcm dc 0 ac -0.5
Vc2p c2p vcm dc 0 ac 0.5
Vc2n c2n vcm dc 0 ac -0.5
Xintegrators vdd 0 ibias vcm vprog c1p c1n c2p c2n core_integrators
"""


def small_signal_guess(corner, vprog, temp=None, vdd=None, name="small_signal_guess"):
    """The operating point of the small-signal deck, node by node, as a starting point for others."""
    supply = corner.vdd if vdd is None else vdd
    control = f"op\nprint all > {name}.txt"
    sim.run(corner, name, sim.block_deck(corner, "gm_cell admittances, operating point",
                                         _small_signal_circuit(supply, vprog), control, temp, vdd))
    return operating_point(corner.folder / f"{name}.txt")


def operating_point(path):
    """The node voltages that ngspice's print all wrote at an operating point."""
    return {node: float(value) for node, value in re.findall(r"(?m)^(\S+) = (\S+)\s*$", path.read_text())}


def settable(node):
    """Whether ngspice takes a nodeset on a node of print all."""
    # The devices' internal nodes and r3_cmc's thermal nodes (dt) are made after ngspice reads nodesets.
    return not ("#" in node or "(" in node or node.startswith("@") or node.endswith(".dt"))


def _nodesets(guess):
    return "\n".join(f".nodeset v({node})={value}" for node, value in guess.items() if settable(node))


def small_signal(corner, vprog, frequency, temp=None, vdd=None, name="small_signal", guess=None):
    """One ac point: a driven cell, a cell with driven outputs, and the rest of each integrator node.

    With ``guess`` (small_signal_guess at the same condition) Newton's iteration starts from it, which
    takes a fifth of the transient operating point's time. If it misses, the run is repeated without it.
    """
    supply = corner.vdd if vdd is None else vdd
    circuit = _small_signal_circuit(supply, vprog)
    if guess:
        circuit += _nodesets(guess)
    control = ("optran 1 0 0 20n 20u 0\n" if guess else "") + f"""
ac lin 1 {frequency} {frequency}
let gm_re = real(i(Vop)-i(Von))
let gm_im = imag(i(Vop)-i(Von))
let yin_re = real(-i(Vip)/0.5)
let yin_im = imag(-i(Vip)/0.5)
let yout_re = real(-i(Vop2)/0.5)
let yout_im = imag(-i(Vop2)/0.5)
let yl1_re = real(-i(Vl1p)/0.5)
let yl1_im = imag(-i(Vl1p)/0.5)
let yl2_re = real(-i(Vl2p)/0.5)
let yl2_im = imag(-i(Vl2p)/0.5)
let yc1_im = imag(-i(Vc1p)/0.5)
let yc2_im = imag(-i(Vc2p)/0.5)
print gm_re gm_im yin_re yin_im yout_re yout_im yl1_re yl1_im yl2_re yl2_im yc1_im yc2_im
"""
    deck = sim.block_deck(corner, "gm_cell admittances", circuit, control, temp, vdd)
    if guess:
        # Newton's iteration may miss, and a transient from the guess can settle in another state or none
        try:
            log = sim.run(corner, name, deck)
        except sim.SimulationError:
            log = None
        if log is None or "Transient op started" in log:
            return small_signal(corner, vprog, frequency, temp, vdd, name)
    else:
        log = sim.run(corner, name, deck)
    values = dict(zip(
        ("gm_re", "gm_im", "yin_re", "yin_im", "yout_re", "yout_im", "yl1_re", "yl1_im", "yl2_re", "yl2_im",
         "yc1_im", "yc2_im"),
        sim.values(log, "gm_re", "gm_im", "yin_re", "yin_im", "yout_re", "yout_im", "yl1_re", "yl1_im",
                   "yl2_re", "yl2_im", "yc1_im", "yc2_im")))
    omega = 2 * np.pi * frequency
    return SmallSignal(
        frequency,
        complex(values["gm_re"], values["gm_im"]),
        complex(values["yin_re"], values["yin_im"]),
        complex(values["yout_re"], values["yout_im"]),
        values["yc1_im"] / omega,
        values["yc2_im"] / omega,
        complex(values["yl1_re"], values["yl1_im"]),
        complex(values["yl2_re"], values["yl2_im"]),
    )
