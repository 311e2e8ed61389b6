"""Mismatch of the blocks, measured on copies of each in one deck, and its statistics.

Every copy of a block draws its own sample of the kit's mismatch, so forty copies in one deck give forty
samples in one ngspice run. The same seed and netlist give the same draws at every temperature, which
each run checks on the instance parameters of the first and last copies.
"""

from __future__ import annotations

import math
import re
from dataclasses import dataclass, field

import numpy as np

from . import blocks, sim
from .dac import CODES, tap_k

COPIES = 40
MISMATCH_SEED = 7
TEMPERATURES = (-40.0, 27.0, 125.0)
TEST_TEMP = 27.0
TEST_VDD = 3.3
MID_CODE = 16
LAW_CODES = (0, 8, 16, 24, 31)

# Gm is the difference of two DC points at +-VD_STEP, read at each law code's tuning point +-VPROG_STEP.
# The replica is read at that code's tap pair, so that its offset current counts as Gm there, as it does
# in the loop. Over the codes the offset current's share changes, which bends the part's code law.
VD_STEP = 0.01
VPROG_STEP = 0.02
CAP_FREQUENCY = 1e6

VCM = blocks.VCM
VREF = blocks.VREF
VREFP = VCM + VREF / 2
VREFN = VCM - VREF / 2


class MismatchError(RuntimeError):
    """A block simulation of the copies gave no usable figure."""


# mismatch header

_SECTION = re.compile(r"(?m)^(\.lib\s+\S*corner(MOSlv|MOShv|RES|CAP|HBT)\.lib\s+)(\w+?)(_mismatch)?[ \t]*$")


def mismatch_header(text, seed):
    """A corner's model header with the kit's mismatch sections in place of its own, and a fixed seed."""
    kinds = sorted(match[2] for match in _SECTION.finditer(text))
    if kinds != ["CAP", "HBT", "MOShv", "MOSlv", "RES"]:
        raise MismatchError(f"the corner's header has the sections {kinds}, not MOSlv, MOShv, RES, CAP and HBT")
    text = _SECTION.sub(lambda match: f"{match[1]}{match[3]}_mismatch", text)
    text, count = re.subn(r"(?m)^(\.option\b.*?\bseed=)\d+", lambda match: f"{match[1]}{seed}", text)
    if count != 1:
        raise MismatchError("the corner's header has no .option seed")
    return text


# printed values

_PRINTED = re.compile(r"(?m)^(\S+) = (\S+)\s*$")


def _save_lines(names, per_line=12):
    # ngspice looks each printed vector up among all it keeps, which takes most of a minute with forty copies
    return "\n".join(".save " + " ".join(names[start:start + per_line]) for start in range(0, len(names), per_line))


def _print_lines(names, per_line=12):
    return "\n".join("print " + " ".join(names[start:start + per_line]) for start in range(0, len(names), per_line))


def _printed(log, names):
    found = {name.lower(): value for name, value in _PRINTED.findall(log)}
    values = {}
    for name in names:
        try:
            values[name] = float(found[name.lower()])
        except (KeyError, ValueError):
            raise MismatchError(f"ngspice printed no number for {name}") from None
        if not math.isfinite(values[name]):
            raise MismatchError(f"{name} is not a number")
    return values


# transconductors

def _subcircuit_devices(netlist, name):
    """The MOS instances of one subcircuit, with their device names."""
    body = re.search(rf"(?ims)^\.subckt\s+{name}\b.*?\n(.*?)^\.ends", netlist)
    if not body:
        raise MismatchError(f"the netlist has no subcircuit {name}")
    devices = re.findall(r"(?im)^(x\S+)\s.*?\b(sg13_hv_[np]mos)\b", body[1])
    if not devices:
        raise MismatchError(f"{name} has no MOS device")
    return [(device.lower(), kind.lower()) for device, kind in devices]


def _held_copy(copy):
    # outputs held at vcm, and an ideal loop on the M4 gates, as in the block simulations
    return f"""
Vop{copy} outp{copy} vcm 0
Von{copy} outn{copy} vcm 0
Bcm{copy} 0 vcmfb{copy} i = 1e3*(i(Vop{copy})+i(Von{copy})) - 1e-6*(v(vcmfb{copy})-2.2)
Ccm{copy} vcmfb{copy} 0 1n
Xcell{copy} vdd 0 inp inn outp{copy} outn{copy} vprog pcm vcmfb{copy} nbias pbias gm_cell
Vrp{copy} routp{copy} vcm 0
Vrn{copy} routn{copy} vcm 0
Xreplica{copy} vdd 0 rinp rinn routp{copy} routn{copy} vprog nbias pbias gm_replica"""


def _nodesets(nodes, copies, prefixes):
    """The nominal deck's operating point as every copy's starting point.

    From ngspice's own start, gmin stepping on forty copies takes minutes, so each copy starts from the
    nominal deck's solution. A copy's nodes begin with one of ``prefixes`` and its number.
    """
    copied = re.compile(rf"^({'|'.join(map(re.escape, prefixes))})1(\.|$)")
    lines = []
    for name, value in nodes.items():
        if not blocks.settable(name):
            continue
        if copied.match(name):
            lines += [f".nodeset v({copied.sub(lambda match: f'{match[1]}{copy}{match[2]}', name)})={value}"
                      for copy in range(1, copies + 1)]
        else:
            lines.append(f".nodeset v({name})={value}")
    return "\n".join(lines)


def _transconductor_probes(netlist, copies):
    """Instance parameters of every MOS of the first and last copies, which identify the draws."""
    probes = []
    for prefix, cell in (("xcell", "gm_cell"), ("xreplica", "gm_replica")):
        for copy in sorted({1, copies}):
            for device, kind in _subcircuit_devices(netlist, cell):
                probes += [f"@n.{prefix}{copy}.{device}.n{kind}[{parameter}]" for parameter in ("delvto", "factuo")]
    return probes


@dataclass
class Transconductors:
    """Each copy's Gm at two Vprog values about each law code's tuning point: cells at zero input,
    replicas at that code's test input."""

    vprog: np.ndarray  # [code, side], the two Vprog values of each code in LAW_CODES
    cell_gm: np.ndarray  # [copy, code, side]
    replica_current: np.ndarray  # [copy, code, side], differential output current at the test input
    replica_low: np.ndarray  # [copy, code], current of the side that feeds tune_sense's mirror
    probes: dict
    nodes: dict = field(default_factory=dict)

    def lines(self, values):
        """Slope and offset (beta, Vos) of each copy and code, from values[copy, code, side] = beta*(vprog + Vos)."""
        low, high = self.vprog[:, 0], self.vprog[:, 1]
        beta = (values[..., 1] - values[..., 0]) / (high - low)
        return beta, values.mean(axis=-1) / beta - (low + high) / 2


def _stepped(name, values):
    """A source that takes values[n] at v(step) = n, for a sweep of every law code in one DC run."""
    points = ", ".join(f"{index}, {value:.8g}" for index, value in enumerate(values))
    return f"B{name} {name} 0 v = pwl(v(step), {points})"


def measure_transconductors(corner, header, vprogs, copies, temp, vdd=TEST_VDD, nodes=None, tag=""):
    """DC sweep of copies of gm_cell and gm_replica, held as in the block simulations, in one deck.

    ``vprogs`` holds each law code's tuning point. Every code is read at its own Vprog +-VPROG_STEP,
    the replicas at that code's tap pair. Without ``nodes`` the deck also keeps its operating point at
    the first sweep point, the nodesets of a larger deck at the same conditions.

    The codes are the inner sweep. ngspice starts each step of the outer sweep from the nodesets again,
    and from those of code 0 the later codes take minutes of gmin stepping.
    """
    if len(vprogs) != len(LAW_CODES):
        raise MismatchError(f"{len(vprogs)} tuning points for the {len(LAW_CODES)} law codes")
    vprog = np.array([(value - VPROG_STEP, value + VPROG_STEP) for value in vprogs])
    vtest = [tap_k(code) * VREF for code in LAW_CODES for _ in range(2)]
    steps = vprog.size
    name = f"transconductors{tag}"
    probes = _transconductor_probes(corner.netlist.read_text(), copies)
    bias, count = re.subn(r"(?m)^Vpg vprog 0 .*$", _stepped("vprog", vprog.ravel()),
                          blocks.BIAS.format(vdd=vdd, vcm=VCM, vprog=vprog[0, 0]))
    if count != 1:
        raise MismatchError("the bias block has no Vprog source")
    circuit = "\n".join([
        bias,
        "Vstep step 0 0",
        _stepped("vtest", vtest),
        f"Vd vd 0 {-VD_STEP}",
        "Bip inp 0 v = v(vcm)+v(vd)/2",
        "Bin inn 0 v = v(vcm)-v(vd)/2",
        "Brp rinp 0 v = v(vcm)+(v(vtest)+v(vd))/2",
        "Brn rinn 0 v = v(vcm)-(v(vtest)+v(vd))/2",
        *(_held_copy(copy) for copy in range(1, copies + 1)),
        _nodesets(nodes, copies, ("xcell", "xreplica", "vcmfb")) if nodes else "",
        _save_lines([f"i(V{side}{copy})" for copy in range(1, copies + 1) for side in ("op", "on", "rp", "rn")])
        if nodes else "",
        "",
        "* d6 of each follower sees only drains at DC, and gmin stepping meets a singular matrix at the",
        "* replica's R6. 1 TOhm from every node leaks a few picoamperes.",
        ".option rshunt=1e12",
    ])
    vectors = " ".join(f"i(Vop{copy})-i(Von{copy}) i(Vrp{copy})-i(Vrn{copy})" for copy in range(1, copies + 1))
    control = "\n".join([
        "optran 0 1 1 20n 20u 0",
        "" if nodes else f"op\nprint all > {name}_nodes.txt",
        _print_lines(probes),
        f"dc Vstep 0 {steps - 1} 1 Vd {-VD_STEP} {VD_STEP} {2 * VD_STEP}",
        f"wrdata {name}.dat {vectors}",
        f"wrdata {name}_low.dat " + " ".join(f"i(Vrp{copy})" for copy in range(1, copies + 1)),
    ])
    log = sim.run(corner, name, sim.block_deck(corner, f"gm_cell and gm_replica copies at {temp:g} C", circuit,
                                               control, temp, vdd, header=header))
    data = np.loadtxt(corner.folder / f"{name}.dat", ndmin=2)
    if data.shape != (2 * steps, 4 * copies):
        raise MismatchError(f"{name}: {data.shape} values, not ({2 * steps}, {4 * copies})")
    if not np.allclose(data[:, 0], np.tile(np.arange(steps), 2)):
        raise MismatchError(f"{name}: the sweep did not run over the codes")

    # rows run over the codes and their Vprog steps within each input step
    shape = (2, len(LAW_CODES), 2, copies)
    cell = data[:, 1::4].reshape(shape).transpose(3, 1, 2, 0)
    replica = data[:, 3::4].reshape(shape).transpose(3, 1, 2, 0)
    cell_gm = (cell[..., 1] - cell[..., 0]) / (2 * VD_STEP)
    replica_current = replica.mean(axis=-1)
    if not ((cell_gm > 0).all() and (replica_current > 0).all()):
        raise MismatchError(f"{name}: a copy's current does not rise with its input")
    low_side = -np.loadtxt(corner.folder / f"{name}_low.dat", ndmin=2)[:, 1::2]
    if low_side.shape != (2 * steps, copies):
        raise MismatchError(f"{name}: {low_side.shape} low-side currents, not ({2 * steps}, {copies})")
    low_side = low_side.reshape(2, len(LAW_CODES), 2, copies).mean(axis=(0, 2)).T
    result = Transconductors(vprog, cell_gm, replica_current, low_side, _printed(log, probes))
    if not nodes:
        result.nodes = blocks.operating_point(corner.folder / f"{name}_nodes.txt")
    return result


# passives

@dataclass
class Passives:
    """Each copy's tap ratios and reference resistance."""

    k: np.ndarray  # [copy, code], (tp - tn)/(vrefp - vrefn)
    resistance: np.ndarray  # [copy]
    probes: dict


def _string_units(netlist):
    """trim_dac's rppd units that carry current, from its netlist lines (drawn dummies are shorted)."""
    body = re.search(r"(?ims)^\.subckt\s+trim_dac\b.*?\n(.*?)^\.ends", netlist)
    if not body:
        raise MismatchError("the netlist has no subcircuit trim_dac")
    unit = re.compile(r"(?i)x\S+(\s+\S+){3}\s+rppd\b")
    units = [line.split("$")[0].strip() for line in body[1].splitlines() if unit.match(line)]
    units = [line for line in units if line.split()[1] != line.split()[2]]
    taps = {node for line in units for node in line.split()[1:3]}
    missing = [f"{side}{code}" for side in ("tp", "tn") for code in range(CODES) if f"{side}{code}" not in taps]
    if missing or not units:
        raise MismatchError(f"trim_dac's string lacks the taps {missing[:4]}")
    return units


def _string(netlist):
    """trim_dac's resistor string alone, as a subcircuit of its own."""
    return "\n".join([".subckt trim_dac_string vss vrefp vrefn", *_string_units(netlist), ".ends trim_dac_string"])


def _passive_probes(netlist, copies):
    # the units at the two ends of the string, whichever names the netlist gives them
    ends = [next(line.split()[0].lower() for line in _string_units(netlist) if end in line.split()[1:3])
            for end in ("vrefp", "vrefn")]
    probes = []
    for copy in sorted({1, copies}):
        probes += [f"@n.xref{copy}.nr1[{parameter}]" for parameter in ("nsmm_rsh", "nsmm_w", "nsmm_l")]
        probes += [f"@n.xdac{copy}.{name}.nr1[nsmm_rsh]" for name in ends]
    return probes


def measure_passives(corner, header, copies, temp, vdd=TEST_VDD, tag=""):
    """Operating point of copies of trim_dac's string and of the reference resistor, in one deck.

    The string is taken without the switch trees, which carry no current at DC: with them, forty
    copies find their operating point only through a transient of several minutes.
    """
    name = f"passives{tag}"
    lines = [_string(corner.netlist.read_text()), f"Vrp vrefp 0 {VREFP}", f"Vrn vrefn 0 {VREFN}"]
    for copy in range(1, copies + 1):
        lines += [f"Xdac{copy} 0 vrefp vrefn trim_dac_string",
                  f"Vref{copy} rs{copy} 0 {VREFN}",
                  blocks.reference_chain(f"Xref{copy}", f"rs{copy}", "vrefp", "0")]
    taps = [f"v(xdac{copy}.{side}{code})" for copy in range(1, copies + 1) for side in ("tp", "tn")
            for code in range(CODES)]
    currents = [f"i(vref{copy})" for copy in range(1, copies + 1)]
    lines.append(_save_lines(["v(vrefp)", "v(vrefn)", *taps, *currents]))
    probes = _passive_probes(corner.netlist.read_text(), copies)
    # Newton's iteration first, which finds the string's operating point at once
    control = "\n".join(["optran 1 0 1 20n 20u 0", "op",
                         _print_lines(["v(vrefp)", "v(vrefn)", *taps, *currents, *probes])])
    log = sim.run(corner, name, sim.block_deck(corner, f"trim_dac string and rppd copies at {temp:g} C",
                                               "\n".join(lines), control, temp, vdd, header=header))
    values = _printed(log, ["v(vrefp)", "v(vrefn)", *taps, *currents, *probes])
    span = values["v(vrefp)"] - values["v(vrefn)"]
    k = np.array([[(values[f"v(xdac{copy}.tp{code})"] - values[f"v(xdac{copy}.tn{code})"]) / span
                   for code in range(CODES)] for copy in range(1, copies + 1)])
    resistance = np.array([span / abs(values[f"i(vref{copy})"]) for copy in range(1, copies + 1)])
    if not ((k > 0).all() and (resistance > 0).all()):
        raise MismatchError(f"{name}: a tap pair or resistor reads zero or less")
    return Passives(k, resistance, {probe: values[probe] for probe in probes})


def _units():
    return sorted({unit for units in blocks.integrator_units().values() for unit in units})


def measure_capacitors(corner, header, copies, temp, vdd=TEST_VDD, tag=""):
    """Copies of each integrating cap_cmim unit, read at one ac point: {geometry: [copy]}, and the draws."""
    name = f"capacitors{tag}"
    units = _units()
    lines = []
    for copy in range(1, copies + 1):
        for index, unit in enumerate(units):
            lines += [f"Vcap{index}_{copy} cap{index}_{copy} 0 dc 0 ac 1",
                      f"Xcap{index}_{copy} cap{index}_{copy} 0 cap_cmim {unit}"]
    capacitors = [f"cap{index}_{copy}" for copy in range(1, copies + 1) for index in range(len(units))]
    lines.append(_save_lines([f"i(V{capacitor})" for capacitor in capacitors]))
    probes = [f"@c.xcap{index}_{copy}.c1[scale]" for copy in sorted({1, copies}) for index in range(len(units))]
    control = "\n".join([
        f"ac lin 1 {CAP_FREQUENCY:g} {CAP_FREQUENCY:g}",
        *(f"let {capacitor} = -imag(i(V{capacitor}))/(2*pi*{CAP_FREQUENCY:g})" for capacitor in capacitors),
        _print_lines([*capacitors, *probes]),
    ])
    log = sim.run(corner, name, sim.block_deck(corner, f"cap_cmim copies at {temp:g} C", "\n".join(lines), control,
                                               temp, vdd, header=header))
    values = _printed(log, [*capacitors, *probes])
    capacitance = {unit: np.array([values[f"cap{index}_{copy}"] for copy in range(1, copies + 1)])
                   for index, unit in enumerate(units)}
    if not all((values > 0).all() for values in capacitance.values()):
        raise MismatchError(f"{name}: a capacitor reads zero or less")
    return capacitance, {probe: values[probe] for probe in probes}


# sense path

def _sense_copy(copy):
    # tune_sense with s held at vrefn and the replica's low side as a current sink into ib; tune_amp with its
    # output fed back to its input by unity gain about the tuning point, so its input sits at its offset
    return f"""
Vs{copy} s{copy} 0 {VREFN}
Bin{copy} ib{copy} 0 i = v(sink)
Xsense{copy} vdd 0 vrefp s{copy} ib{copy} vprog nbias tune_sense
Bamp{copy} amp{copy} 0 v = {VREFN}-(v(ampout{copy})-v(vprog))
Xamp{copy} vdd 0 amp{copy} vrefn ampout{copy} pbias nbias tune_amp"""


@dataclass
class Sense:
    """Each copy's mirror ratio in tune_sense and input offset of tune_amp at each law code."""

    mirror: np.ndarray  # [copy, code], output over input current, less one
    offset: np.ndarray  # [copy, code], volts at tune_amp's input
    probes: dict
    nodes: dict = field(default_factory=dict)


def _sense_probes(netlist, copies):
    probes = []
    for prefix, cell in (("xsense", "tune_sense"), ("xamp", "tune_amp")):
        for copy in sorted({1, copies}):
            probes += [f"@n.{prefix}{copy}.{device}.n{kind}[delvto]"
                       for device, kind in _subcircuit_devices(netlist, cell)]
    return probes


def measure_sense(corner, header, vprogs, currents, copies, temp, vdd=TEST_VDD, nodes=None, tag=""):
    """DC sweep of copies of tune_sense's mirror and tune_amp over the law codes, then with no input.

    At each code the mirror sinks that code's low-side current (``currents``) and tune_amp's output sits at
    that code's Vprog (``vprogs``). The mirror's error is read against the last step, with no input.
    """
    if not len(vprogs) == len(currents) == len(LAW_CODES):
        raise MismatchError(f"{len(vprogs)} tuning points and {len(currents)} currents for {len(LAW_CODES)} codes")
    name = f"sense{tag}"
    steps = len(LAW_CODES) + 1
    probes = _sense_probes(corner.netlist.read_text(), copies)
    lines = [f"Vdd vdd 0 {vdd}", "Ib vdd ibias 10u", "Rib vdd ibias 20meg", "Xbias vdd 0 ibias nbias pbias bias_gen",
             f"Vrp vrefp 0 {VREFP}", f"Vrn vrefn 0 {VREFN}", "Vstep step 0 0",
             _stepped("vprog", [*vprogs, vprogs[-1]]), _stepped("sink", [*currents, 0.0]),
             *(_sense_copy(copy) for copy in range(1, copies + 1))]
    # Without a shunt from every node Newton's iteration, gmin and source stepping all miss the operating
    # point of two or more copies at -40 C, and KLU runs out of memory. 1 TOhm leaks a few picoamperes.
    lines.append(".option rshunt=1e12")
    if nodes:
        lines.append(_nodesets(nodes, copies, ("xsense", "xamp", "s", "ib", "amp", "ampout")))
        lines.append(_save_lines([f"i(Vs{copy})" for copy in range(1, copies + 1)]
                                 + [f"v(amp{copy})" for copy in range(1, copies + 1)]))
    control = "\n".join([
        # gmin stepping can meet a singular matrix at the mirror's diode, so the nominal deck steps the sources
        "optran 1 1 1 20n 20u 0" if nodes else "optran 0 0 1 20n 20u 0",
        "" if nodes else f"op\nprint all > {name}_nodes.txt",
        _print_lines(probes),
        f"dc Vstep 0 {steps - 1} 1",
        f"wrdata {name}.dat " + " ".join(f"i(Vs{copy}) v(amp{copy})" for copy in range(1, copies + 1)),
    ])
    log = sim.run(corner, name, sim.block_deck(corner, f"tune_sense and tune_amp copies at {temp:g} C",
                                               "\n".join(lines), control, temp, vdd, header=header))
    data = np.loadtxt(corner.folder / f"{name}.dat", ndmin=2)
    if data.shape != (steps, 4 * copies) or not np.allclose(data[:, 0], np.arange(steps)):
        raise MismatchError(f"{name}: the sweep wrote {data.shape} values, not ({steps}, {4 * copies})")
    into_s = data[:, 1::4]
    mirror = ((into_s[:-1] - into_s[-1]) / np.asarray(currents)[:, None] - 1).T
    offset = (data[:-1, 3::4] - VREFN).T
    result = Sense(mirror, offset, _printed(log, probes))
    if not nodes:
        result.nodes = blocks.operating_point(corner.folder / f"{name}_nodes.txt")
    return result


# measured statistics

@dataclass
class Statistics:
    """Mean and covariance of a group of features, from samples[copy, feature]."""

    names: tuple
    mean: np.ndarray
    covariance: np.ndarray

    @classmethod
    def of(cls, names, samples):
        samples = np.asarray(samples, dtype=float)
        if samples.ndim != 2 or samples.shape[1] != len(names) or samples.shape[0] < 3:
            raise MismatchError(f"samples of shape {samples.shape} for {len(names)} features")
        if not np.isfinite(samples).all():
            raise MismatchError("a sample is not a number")
        return cls(tuple(names), samples.mean(axis=0), np.atleast_2d(np.cov(samples, rowvar=False)))

    @property
    def sigma(self):
        return np.sqrt(np.diag(self.covariance))

    def correlation(self, first, second):
        i, j = self.names.index(first), self.names.index(second)
        return self.covariance[i, j] / math.sqrt(self.covariance[i, i] * self.covariance[j, j])

    def draw(self, rng, count):
        """Gaussian draws[count, feature] with this mean and covariance."""
        # eigh rather than Cholesky: a group with more features than copies (the taps) or with features
        # that move together (a capacitor at three temperatures) has a singular covariance
        values, vectors = np.linalg.eigh(self.covariance)
        scale = vectors * np.sqrt(np.clip(values, 0.0, None))
        return self.mean + rng.standard_normal((count, len(self.names))) @ scale.T


def _names(quantity, labels=None):
    if labels is None:
        return [f"{quantity}@{temp:g}" for temp in TEMPERATURES]
    return [f"{quantity}{label}@{temp:g}" for temp in TEMPERATURES for label in labels]


def _flat(values):
    return values.reshape(len(values), -1)


@dataclass
class Measured:
    """Relative errors of every copy at every temperature, against the nominal blocks there."""

    cell_vos: np.ndarray  # [copy, temperature, law code], volts
    cell_dbeta: np.ndarray
    replica_vos: np.ndarray
    replica_dbeta: np.ndarray
    kerr: np.ndarray  # [copy, temperature, code], against the tap law
    rref: np.ndarray  # [copy, temperature]
    capacitors: dict  # unit geometry: [copy, temperature]
    mirror: np.ndarray  # [copy, temperature, law code], tune_sense's mirror ratio less one
    offset: np.ndarray  # [copy, temperature, law code], tune_amp's input offset, volts
    sense: np.ndarray  # [copy, temperature, law code], error of the current the loop holds in the replica
    nominal_kerr: np.ndarray  # [temperature, code], the nominal DAC against the tap law
    nominal_capacitance: dict  # unit geometry: farads at 27 C
    low_side: np.ndarray  # [temperature, law code], the nominal replica's low-side current
    vprog: np.ndarray  # [temperature, law code], nominal tuning points
    probes: int  # instance parameters found equal at every temperature

    def statistics(self):
        transconductor = _names("vos", LAW_CODES) + _names("dbeta", LAW_CODES)
        groups = {
            "cell": Statistics.of(transconductor, np.hstack([_flat(self.cell_vos), _flat(self.cell_dbeta)])),
            "replica": Statistics.of(transconductor,
                                     np.hstack([_flat(self.replica_vos), _flat(self.replica_dbeta)])),
            "kerr": Statistics.of(_names("kerr", range(CODES)), _flat(self.kerr)),
            "rref": Statistics.of(_names("rref"), self.rref),
            "sense": Statistics.of(_names("sense", LAW_CODES), _flat(self.sense)),
        }
        for unit, errors in self.capacitors.items():
            groups[unit] = Statistics.of(_names("cap"), errors)
        return groups


def _measure_at(corner, header, typical, temp, vprogs, copies):
    """Every block's copies and nominal block at one temperature: (rows, nominal values, probes)."""
    tag = f"_{temp:g}C"
    law = np.array([tap_k(code) for code in range(CODES)])
    rows = {}

    # transconductors
    nominal = measure_transconductors(corner, typical, vprogs, 1, temp, tag=f"_nominal{tag}")
    low_side = nominal.replica_low[0]
    copied = measure_transconductors(corner, header, vprogs, copies, temp, nodes=nominal.nodes, tag=tag)
    for name, values, reference in (("cell", copied.cell_gm, nominal.cell_gm),
                                    ("replica", copied.replica_current, nominal.replica_current)):
        beta, vos = copied.lines(values)
        beta_nominal, vos_nominal = nominal.lines(reference)
        rows[f"{name}_vos"] = vos - vos_nominal[0]
        rows[f"{name}_dbeta"] = beta / beta_nominal[0] - 1

    # DAC taps and reference resistor
    nominal_passives = measure_passives(corner, typical, 1, temp, tag=f"_nominal{tag}")
    passives = measure_passives(corner, header, copies, temp, tag=tag)
    rows["kerr"] = passives.k / law - 1
    rows["nominal_kerr"] = nominal_passives.k[0] / law - 1
    rows["rref"] = passives.resistance / nominal_passives.resistance[0] - 1
    reference_current = VREF / nominal_passives.resistance[0]

    # replica mirror and tuning amplifier: the loop holds the replica's differential current at the
    # reference current plus the mirror's error on the low side, less the amplifier's offset over R
    nominal_sense = measure_sense(corner, typical, vprogs, low_side, 1, temp, tag=f"_nominal{tag}")
    sense = measure_sense(corner, header, vprogs, low_side, copies, temp, nodes=nominal_sense.nodes, tag=tag)
    rows["mirror"] = sense.mirror - nominal_sense.mirror[0]
    rows["offset"] = sense.offset - nominal_sense.offset[0]
    rows["sense"] = rows["mirror"] * low_side[None, :] / reference_current - rows["offset"] / VREF

    # integrating capacitors
    capacitance, capacitor_probes = measure_capacitors(corner, header, copies, temp, tag=tag)
    reference, _ = measure_capacitors(corner, typical, 1, temp, tag=f"_nominal{tag}")
    for unit in _units():
        rows[unit] = capacitance[unit] / reference[unit][0] - 1
    nominal_values = {"low_side": low_side, "capacitance": {unit: reference[unit][0] for unit in _units()}}
    probes = {**copied.probes, **passives.probes, **capacitor_probes, **sense.probes}
    return rows, nominal_values, probes


def measure(corner, vprogs, copies=COPIES, seed=MISMATCH_SEED, report=print, workers=sim.WORKERS):
    """The blocks' mismatch at each temperature, on the same draws, the temperatures side by side.

    ``vprogs[temperature][law code]`` holds the nominal tuning point of each of LAW_CODES at each of
    TEMPERATURES.
    """
    vprogs = np.asarray(vprogs, dtype=float)
    if vprogs.shape != (len(TEMPERATURES), len(LAW_CODES)):
        raise MismatchError(f"tuning points of shape {vprogs.shape}, not ({len(TEMPERATURES)}, {len(LAW_CODES)})")
    header = mismatch_header(corner.header_at(), seed)
    typical = corner.header_at()
    found = sim.parallel(lambda index: _measure_at(corner, header, typical, TEMPERATURES[index], vprogs[index],
                                                   copies), range(len(TEMPERATURES)), workers)

    # every temperature must see the first one's draws
    first = found[0][2]
    for temp, (_, nominal, probes) in zip(TEMPERATURES, found):
        if probes != first:
            changed = [key for key in first if probes.get(key) != first[key]]
            raise MismatchError(f"the draws at {temp:g} C differ from those at {TEMPERATURES[0]:g} C "
                                f"({len(changed)} of {len(first)} instance parameters, {changed[0]} first)")
    for temp, vprog, (_, nominal, probes) in zip(TEMPERATURES, vprogs, found):
        report(f"# {temp:g} C: Vprog {vprog[0]:.4f} to {vprog[-1]:.4f} V over codes {LAW_CODES[0]} to "
               f"{LAW_CODES[-1]}, replica low side {1e6 * nominal['low_side'].min():.3f} to "
               f"{1e6 * nominal['low_side'].max():.3f} uA, {len(probes)} instance parameters read")

    def stacked(key):
        return np.stack([rows[key] for rows, _, _ in found], axis=1)

    units = _units()
    return Measured(stacked("cell_vos"), stacked("cell_dbeta"), stacked("replica_vos"), stacked("replica_dbeta"),
                    stacked("kerr"), stacked("rref"), {unit: stacked(unit) for unit in units}, stacked("mirror"),
                    stacked("offset"), stacked("sense"),
                    np.array([rows["nominal_kerr"] for rows, _, _ in found]),
                    found[TEMPERATURES.index(TEST_TEMP)][1]["capacitance"],
                    np.array([nominal["low_side"] for _, nominal, _ in found]), vprogs, len(first))


def summary(measured, statistics):
    """Lines that report the measured statistics: comments, then figures at TEST_TEMP."""
    at = TEMPERATURES.index(TEST_TEMP)
    cold = TEMPERATURES.index(min(TEMPERATURES))
    middle = LAW_CODES.index(MID_CODE)
    lines = [f"# mismatch measured on {len(measured.cell_vos)} copies of each block, seed {MISMATCH_SEED}; "
             f"{measured.probes} instance parameters equal at every temperature"]
    for name, vos, dbeta in (("cell", measured.cell_vos, measured.cell_dbeta),
                             ("replica", measured.replica_vos, measured.replica_dbeta)):
        for temp_index, temp in enumerate(TEMPERATURES):
            lines.append(f"# {name} at {temp:g} C, code {MID_CODE}: Vos mean "
                         f"{1e3 * vos[:, temp_index, middle].mean():+.3f} sigma "
                         f"{1e3 * vos[:, temp_index, middle].std(ddof=1):.3f} mV, beta mean "
                         f"{100 * dbeta[:, temp_index, middle].mean():+.3f} sigma "
                         f"{100 * dbeta[:, temp_index, middle].std(ddof=1):.3f} %")
        for code_index, code in enumerate(LAW_CODES):
            lines.append(f"# {name} at {TEST_TEMP:g} C, code {code} (Vprog {measured.vprog[at, code_index]:.4f} V): "
                         f"Vos sigma {1e3 * vos[:, at, code_index].std(ddof=1):.3f} mV, beta sigma "
                         f"{100 * dbeta[:, at, code_index].std(ddof=1):.3f} %, Vos correlation with code "
                         f"{MID_CODE} {np.corrcoef(vos[:, at, code_index], vos[:, at, middle])[0, 1]:.4f}")
        drift = vos[:, cold, middle] - vos[:, at, middle]
        bend = vos[:, at, 0] - vos[:, at, -1]
        lines.append(f"# {name} Vos from {TEST_TEMP:g} to {TEMPERATURES[cold]:g} C at code {MID_CODE}: correlation "
                     f"{np.corrcoef(vos[:, cold, middle], vos[:, at, middle])[0, 1]:.4f}, drift sigma "
                     f"{1e3 * drift.std(ddof=1):.3f} mV")
        lines.append(f"{name}_vos_sigma_mv = {1e3 * vos[:, at, middle].std(ddof=1):.4g}")
        lines.append(f"{name}_beta_sigma_pct = {100 * dbeta[:, at, middle].std(ddof=1):.4g}")
        lines.append(f"{name}_vos_drift_sigma_mv = {1e3 * drift.std(ddof=1):.4g}")
        lines.append(f"{name}_vos_bend_sigma_mv = {1e3 * bend.std(ddof=1):.4g}")
    kerr = measured.kerr[:, at]
    lines.append(f"# tap pairs against the law: nominal {100 * measured.nominal_kerr[at].min():+.4f} to "
                 f"{100 * measured.nominal_kerr[at].max():+.4f} %, sigma {100 * kerr.std(axis=0, ddof=1).min():.3f} "
                 f"(code {kerr.std(axis=0, ddof=1).argmin()}) to {100 * kerr.std(axis=0, ddof=1).max():.3f} % "
                 f"(code {kerr.std(axis=0, ddof=1).argmax()})")
    lines.append(f"tap_sigma_pct = {100 * kerr.std(axis=0, ddof=1)[MID_CODE]:.4g}")
    lines.append(f"rref_sigma_pct = {100 * measured.rref[:, at].std(ddof=1):.4g}")
    sense = measured.sense[:, :, middle]
    sense_drift = sense[:, cold] - sense[:, at]
    lines.append(f"# sense path at code {MID_CODE}: mirror sigma " + ", ".join(
        f"{100 * measured.mirror[:, index, middle].std(ddof=1):.3f} % at {temp:g} C"
        for index, temp in enumerate(TEMPERATURES))
        + f"; tune_amp offset sigma {1e3 * measured.offset[:, at, middle].std(ddof=1):.3f} mV; drift of the error "
        f"from {TEST_TEMP:g} to {TEMPERATURES[cold]:g} C sigma {100 * sense_drift.std(ddof=1):.3f} %")
    lines.append(f"# sense path at {TEST_TEMP:g} C: " + ", ".join(
        f"code {code} low side {1e6 * measured.low_side[at, index]:.2f} uA, mirror sigma "
        f"{100 * measured.mirror[:, at, index].std(ddof=1):.3f} %, error sigma "
        f"{100 * measured.sense[:, at, index].std(ddof=1):.3f} %" for index, code in enumerate(LAW_CODES)))
    bend = measured.sense[:, at, 0] - measured.sense[:, at, -1]
    lines.append(f"mirror_sigma_pct = {100 * measured.mirror[:, at, middle].std(ddof=1):.4g}")
    lines.append(f"amp_offset_sigma_mv = {1e3 * measured.offset[:, at, middle].std(ddof=1):.4g}")
    lines.append(f"sense_sigma_pct = {100 * sense[:, at].std(ddof=1):.4g}")
    lines.append(f"sense_bend_sigma_pct = {100 * bend.std(ddof=1):.4g}")
    for node, label in (("n1p", "c1"), ("outp", "c2")):
        unit = blocks.integrator_units()[node][0]
        lines.append(f"# {label} unit cap_cmim {unit}: mean {100 * measured.capacitors[unit][:, at].mean():+.4f} %")
        lines.append(f"{label}_unit_sigma_pct = {100 * measured.capacitors[unit][:, at].std(ddof=1):.4g}")
    return lines
