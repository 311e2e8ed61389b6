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

# Gm is the difference of two DC points at +-VD_STEP, read at the tuning point's Vprog +-VPROG_STEP. The
# replica is read at its own test input, MID_CODE's tap pair, so that its offset current counts as Gm.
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
    """Each copy's Gm at two Vprog values: cells at zero input, replicas at their test input."""

    vprog: tuple
    cell_gm: np.ndarray  # [copy, vprog]
    replica_current: np.ndarray  # [copy, vprog], differential output current at the test input
    replica_low: np.ndarray  # [copy], current of the side that feeds tune_sense's mirror, at the tuning point
    probes: dict
    nodes: dict = field(default_factory=dict)

    def lines(self, values):
        """Slope and offset (beta, Vos) of each copy, from values[copy, vprog] = beta*(vprog + Vos)."""
        low, high = self.vprog
        beta = (values[:, 1] - values[:, 0]) / (high - low)
        return beta, values.mean(axis=1) / beta - (low + high) / 2


def measure_transconductors(corner, header, vprog, copies, temp, vdd=TEST_VDD, nodes=None, tag=""):
    """DC sweep of copies of gm_cell and gm_replica, held as in the block simulations, in one deck.

    Without ``nodes`` the deck also keeps its operating point at the first sweep point, the nodesets of
    a larger deck at the same conditions.
    """
    low, high = vprog - VPROG_STEP, vprog + VPROG_STEP
    vtest = tap_k(MID_CODE) * VREF
    name = f"transconductors{tag}"
    probes = _transconductor_probes(corner.netlist.read_text(), copies)
    circuit = "\n".join([
        blocks.BIAS.format(vdd=vdd, vcm=VCM, vprog=low),
        f"Vd vd 0 {-VD_STEP}",
        "Bip inp 0 v = v(vcm)+v(vd)/2",
        "Bin inn 0 v = v(vcm)-v(vd)/2",
        f"Brp rinp 0 v = v(vcm)+({vtest:.8g}+v(vd))/2",
        f"Brn rinn 0 v = v(vcm)-({vtest:.8g}+v(vd))/2",
        *(_held_copy(copy) for copy in range(1, copies + 1)),
        _nodesets(nodes, copies, ("xcell", "xreplica", "vcmfb")) if nodes else "",
        _save_lines([f"i(V{side}{copy})" for copy in range(1, copies + 1) for side in ("op", "on", "rp", "rn")])
        if nodes else "",
        "",
        "* KLU reports the held cells' matrix singular at the first point, as in the transfer deck",
        ".option sparse",
    ])
    vectors = " ".join(f"i(Vop{copy})-i(Von{copy}) i(Vrp{copy})-i(Vrn{copy})" for copy in range(1, copies + 1))
    control = "\n".join([
        "optran 0 1 1 20n 20u 0",
        "" if nodes else f"op\nprint all > {name}_nodes.txt",
        _print_lines(probes),
        f"dc Vd {-VD_STEP} {VD_STEP} {2 * VD_STEP} Vpg {low:.6f} {high + VPROG_STEP / 2:.6f} {high - low:.6f}",
        f"wrdata {name}.dat {vectors}",
        f"wrdata {name}_low.dat " + " ".join(f"i(Vrp{copy})" for copy in range(1, copies + 1)),
    ])
    log = sim.run(corner, name, sim.block_deck(corner, f"gm_cell and gm_replica copies at {temp:g} C", circuit,
                                               control, temp, vdd, header=header))
    data = np.loadtxt(corner.folder / f"{name}.dat", ndmin=2)
    if data.shape != (4, 4 * copies):
        raise MismatchError(f"{name}: {data.shape} values, not (4, {4 * copies})")
    if not np.allclose(data[:, 0], [-VD_STEP, VD_STEP, -VD_STEP, VD_STEP]):
        raise MismatchError(f"{name}: the sweep did not run over the input steps")
    cell, replica = data[:, 1::4], data[:, 3::4]
    cell_gm = np.stack([cell[1] - cell[0], cell[3] - cell[2]], axis=1) / (2 * VD_STEP)
    replica_current = np.stack([replica[0] + replica[1], replica[2] + replica[3]], axis=1) / 2
    if not ((cell_gm > 0).all() and (replica_current > 0).all()):
        raise MismatchError(f"{name}: a copy's current does not rise with its input")
    low_side = -np.loadtxt(corner.folder / f"{name}_low.dat", ndmin=2)[:, 1::2]
    if low_side.shape != (4, copies):
        raise MismatchError(f"{name}: {low_side.shape} low-side currents, not (4, {copies})")
    result = Transconductors((low, high), cell_gm, replica_current, low_side.mean(axis=0),
                             _printed(log, probes))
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


def _string(netlist):
    """trim_dac's resistor string alone, from its netlist lines."""
    body = re.search(r"(?ims)^\.subckt\s+trim_dac\b.*?\n(.*?)^\.ends", netlist)
    if not body:
        raise MismatchError("the netlist has no subcircuit trim_dac")
    unit = re.compile(r"(?i)x\S+(\s+\S+){3}\s+rppd\b")
    units = [line.split("$")[0].strip() for line in body[1].splitlines() if unit.match(line)]
    taps = {node for line in units for node in line.split()[1:3]}
    missing = [f"{side}{code}" for side in ("tp", "tn") for code in range(CODES) if f"{side}{code}" not in taps]
    if missing or not units:
        raise MismatchError(f"trim_dac's string lacks the taps {missing[:4]}")
    return "\n".join([".subckt trim_dac_string vss vrefp vrefn", *units, ".ends trim_dac_string"])


def _passive_probes(copies):
    probes = []
    for copy in sorted({1, copies}):
        probes += [f"@n.xref{copy}.nr1[{parameter}]" for parameter in ("nsmm_rsh", "nsmm_w", "nsmm_l")]
        probes += [f"@n.xdac{copy}.xrp1.nr1[nsmm_rsh]", f"@n.xdac{copy}.xrn1.nr1[nsmm_rsh]"]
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
                  f"Xref{copy} rs{copy} vrefp 0 {blocks.reference_resistor()}"]
    taps = [f"v(xdac{copy}.{side}{code})" for copy in range(1, copies + 1) for side in ("tp", "tn")
            for code in range(CODES)]
    currents = [f"i(vref{copy})" for copy in range(1, copies + 1)]
    lines.append(_save_lines(["v(vrefp)", "v(vrefn)", *taps, *currents]))
    probes = _passive_probes(copies)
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

def _sense_copy(copy, vprog):
    # tune_sense with s held at vrefn and the replica's low side as a current sink into ib; tune_amp with its
    # output fed back to its input by unity gain about the tuning point, so its input sits at its offset
    return f"""
Vs{copy} s{copy} 0 {VREFN}
Bin{copy} ib{copy} 0 i = v(sink)
Xsense{copy} vdd 0 vrefp s{copy} ib{copy} vprog nbias tune_sense
Bamp{copy} amp{copy} 0 v = {VREFN}-(v(ampout{copy})-{vprog:.6f})
Xamp{copy} vdd 0 amp{copy} vrefn ampout{copy} pbias nbias tune_amp"""


@dataclass
class Sense:
    """Each copy's mirror ratio in tune_sense and input offset of tune_amp."""

    mirror: np.ndarray  # [copy], output over input current, less one
    offset: np.ndarray  # [copy], volts at tune_amp's input
    probes: dict
    nodes: dict = field(default_factory=dict)


def _sense_probes(netlist, copies):
    probes = []
    for prefix, cell in (("xsense", "tune_sense"), ("xamp", "tune_amp")):
        for copy in sorted({1, copies}):
            probes += [f"@n.{prefix}{copy}.{device}.n{kind}[delvto]"
                       for device, kind in _subcircuit_devices(netlist, cell)]
    return probes


def measure_sense(corner, header, vprog, current, copies, temp, vdd=TEST_VDD, nodes=None, tag=""):
    """DC sweep of copies of tune_sense's mirror from no input to ``current``, and of tune_amp's offset."""
    name = f"sense{tag}"
    probes = _sense_probes(corner.netlist.read_text(), copies)
    lines = [f"Vdd vdd 0 {vdd}", "Ib vdd ibias 10u", "Rib vdd ibias 20meg", "Xbias vdd 0 ibias nbias pbias bias_gen",
             f"Vrp vrefp 0 {VREFP}", f"Vrn vrefn 0 {VREFN}", f"Vpg vprog 0 {vprog:.6f}", f"Vsink sink 0 {current:.6e}",
             *(_sense_copy(copy, vprog) for copy in range(1, copies + 1))]
    # Without a shunt from every node Newton's iteration, gmin and source stepping all miss the operating
    # point of two or more copies at -40 C, and KLU runs out of memory. 1 TOhm leaks a few picoamperes.
    lines.append(".option rshunt=1e12")
    if nodes:
        lines.append(_nodesets(nodes, copies, ("xsense", "xamp", "s", "ib", "amp", "ampout")))
        lines.append(_save_lines([f"i(Vs{copy})" for copy in range(1, copies + 1)]
                                 + [f"v(amp{copy})" for copy in range(1, copies + 1)]))
    control = "\n".join([
        "optran 1 1 1 20n 20u 0" if nodes else "optran 0 1 1 20n 20u 0",
        "" if nodes else f"op\nprint all > {name}_nodes.txt",
        _print_lines(probes),
        f"dc Vsink {current:.6e} 0 {-current:.6e}",
        f"wrdata {name}.dat " + " ".join(f"i(Vs{copy}) v(amp{copy})" for copy in range(1, copies + 1)),
    ])
    log = sim.run(corner, name, sim.block_deck(corner, f"tune_sense and tune_amp copies at {temp:g} C",
                                               "\n".join(lines), control, temp, vdd, header=header))
    data = np.loadtxt(corner.folder / f"{name}.dat", ndmin=2)
    if data.shape != (2, 4 * copies) or not np.allclose(data[:, 0], [current, 0], atol=current * 1e-6):
        raise MismatchError(f"{name}: the sweep wrote {data.shape} values, not (2, {4 * copies})")
    into_s = data[:, 1::4]
    mirror = (into_s[0] - into_s[1]) / current - 1
    offset = data[0, 3::4] - VREFN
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


def _names(quantity, count=None):
    if count is None:
        return [f"{quantity}@{temp:g}" for temp in TEMPERATURES]
    return [f"{quantity}{index}@{temp:g}" for temp in TEMPERATURES for index in range(count)]


@dataclass
class Measured:
    """Relative errors of every copy at every temperature, against the nominal blocks there."""

    cell_vos: np.ndarray  # [copy, temperature], volts
    cell_dbeta: np.ndarray
    replica_vos: np.ndarray
    replica_dbeta: np.ndarray
    kerr: np.ndarray  # [copy, temperature, code], against the tap law
    rref: np.ndarray  # [copy, temperature]
    capacitors: dict  # unit geometry: [copy, temperature]
    mirror: np.ndarray  # [copy, temperature], tune_sense's mirror ratio less one
    offset: np.ndarray  # [copy, temperature], tune_amp's input offset, volts
    sense: np.ndarray  # [copy, temperature], error of the current the loop holds in the replica
    nominal_kerr: np.ndarray  # [temperature, code], the nominal DAC against the tap law
    nominal_capacitance: dict  # unit geometry: farads at 27 C
    vprog: tuple  # tuning point of MID_CODE at each temperature
    probes: int  # instance parameters found equal at every temperature

    def statistics(self):
        groups = {
            "cell": Statistics.of(_names("vos") + _names("dbeta"), np.hstack([self.cell_vos, self.cell_dbeta])),
            "replica": Statistics.of(_names("vos") + _names("dbeta"),
                                     np.hstack([self.replica_vos, self.replica_dbeta])),
            "kerr": Statistics.of(_names("kerr", CODES), self.kerr.reshape(len(self.kerr), -1)),
            "rref": Statistics.of(_names("rref"), self.rref),
            "sense": Statistics.of(_names("sense"), self.sense),
        }
        for unit, errors in self.capacitors.items():
            groups[unit] = Statistics.of(_names("cap"), errors)
        return groups


def measure(corner, vprogs, copies=COPIES, seed=MISMATCH_SEED, report=print):
    """The blocks' mismatch at each temperature, on the same draws.

    ``vprogs`` holds MID_CODE's nominal tuning point at each of TEMPERATURES.
    """
    header = mismatch_header(corner.header_at(), seed)
    typical = corner.header_at()
    law = np.array([tap_k(code) for code in range(CODES)])
    units = _units()
    rows = {key: [] for key in ("cell_vos", "cell_dbeta", "replica_vos", "replica_dbeta", "kerr", "rref",
                                "mirror", "offset", "sense", "nominal_kerr", *units)}
    nominal_capacitance = {}
    first = None
    for temp, vprog in zip(TEMPERATURES, vprogs):
        tag = f"_{temp:g}C"

        # transconductors
        nominal = measure_transconductors(corner, typical, vprog, 1, temp, tag=f"_nominal{tag}")
        low_side = nominal.replica_low[0]
        copied = measure_transconductors(corner, header, vprog, copies, temp, nodes=nominal.nodes, tag=tag)
        for name, values, reference in (("cell", copied.cell_gm, nominal.cell_gm),
                                        ("replica", copied.replica_current, nominal.replica_current)):
            beta, vos = copied.lines(values)
            beta_nominal, vos_nominal = nominal.lines(reference)
            rows[f"{name}_vos"].append(vos - vos_nominal[0])
            rows[f"{name}_dbeta"].append(beta / beta_nominal[0] - 1)

        # DAC taps and reference resistor
        nominal = measure_passives(corner, typical, 1, temp, tag=f"_nominal{tag}")
        passives = measure_passives(corner, header, copies, temp, tag=tag)
        rows["kerr"].append(passives.k / law - 1)
        rows["nominal_kerr"].append(nominal.k[0] / law - 1)
        rows["rref"].append(passives.resistance / nominal.resistance[0] - 1)
        reference_current = VREF / nominal.resistance[0]

        # replica mirror and tuning amplifier: the loop holds the replica's differential current at the
        # reference current plus the mirror's error on the low side, less the amplifier's offset over R
        nominal = measure_sense(corner, typical, vprog, low_side, 1, temp, tag=f"_nominal{tag}")
        sense = measure_sense(corner, header, vprog, low_side, copies, temp, nodes=nominal.nodes, tag=tag)
        rows["mirror"].append(sense.mirror - nominal.mirror[0])
        rows["offset"].append(sense.offset - nominal.offset[0])
        rows["sense"].append(rows["mirror"][-1] * low_side / reference_current - rows["offset"][-1] / VREF)

        # integrating capacitors
        capacitance, capacitor_probes = measure_capacitors(corner, header, copies, temp, tag=tag)
        reference, _ = measure_capacitors(corner, typical, 1, temp, tag=f"_nominal{tag}")
        for unit in units:
            rows[unit].append(capacitance[unit] / reference[unit][0] - 1)
            if temp == TEST_TEMP:
                nominal_capacitance[unit] = reference[unit][0]

        # every temperature must see the first one's draws
        probes = {**copied.probes, **passives.probes, **capacitor_probes, **sense.probes}
        if first is None:
            first = probes
        elif probes != first:
            changed = [key for key in first if probes.get(key) != first[key]]
            raise MismatchError(f"the draws at {temp:g} C differ from those at {TEMPERATURES[0]:g} C "
                                  f"({len(changed)} of {len(first)} instance parameters, {changed[0]} first)")
        report(f"# {temp:g} C: Vprog {vprog:.4f} V, replica low side {1e6 * low_side:.3f} uA, "
               f"{len(probes)} instance parameters read")

    def stacked(key):
        return np.stack(rows[key], axis=1)

    return Measured(stacked("cell_vos"), stacked("cell_dbeta"), stacked("replica_vos"), stacked("replica_dbeta"),
                    stacked("kerr"), stacked("rref"), {unit: stacked(unit) for unit in units}, stacked("mirror"),
                    stacked("offset"), stacked("sense"),
                    np.array(rows["nominal_kerr"]), nominal_capacitance, tuple(vprogs), len(first))



def summary(measured, statistics):
    """Lines that report the measured statistics: comments, then figures at TEST_TEMP."""
    at = TEMPERATURES.index(TEST_TEMP)
    cold = TEMPERATURES.index(min(TEMPERATURES))
    lines = [f"# mismatch measured on {len(measured.cell_vos)} copies of each block, seed {MISMATCH_SEED}; "
             f"{measured.probes} instance parameters equal at every temperature"]
    for name, vos, dbeta in (("cell", measured.cell_vos, measured.cell_dbeta),
                             ("replica", measured.replica_vos, measured.replica_dbeta)):
        group = statistics[name]
        for temp in TEMPERATURES:
            offset, slope = group.names.index(f"vos@{temp:g}"), group.names.index(f"dbeta@{temp:g}")
            lines.append(f"# {name} at {temp:g} C: Vos mean {1e3 * group.mean[offset]:+.3f} sigma "
                         f"{1e3 * group.sigma[offset]:.3f} mV, beta mean {100 * group.mean[slope]:+.3f} sigma "
                         f"{100 * group.sigma[slope]:.3f} %")
        drift = vos[:, cold] - vos[:, at]
        lines.append(f"# {name} Vos from {TEST_TEMP:g} to {TEMPERATURES[cold]:g} C: correlation "
                     f"{group.correlation(f'vos@{TEST_TEMP:g}', f'vos@{TEMPERATURES[cold]:g}'):.4f}, drift sigma "
                     f"{1e3 * drift.std(ddof=1):.3f} mV")
        lines.append(f"{name}_vos_sigma_mv = {1e3 * vos[:, at].std(ddof=1):.4g}")
        lines.append(f"{name}_beta_sigma_pct = {100 * dbeta[:, at].std(ddof=1):.4g}")
        lines.append(f"{name}_vos_drift_sigma_mv = {1e3 * drift.std(ddof=1):.4g}")
    kerr = measured.kerr[:, at]
    lines.append(f"# tap pairs against the law: nominal {100 * measured.nominal_kerr[at].min():+.4f} to "
                 f"{100 * measured.nominal_kerr[at].max():+.4f} %, sigma {100 * kerr.std(axis=0, ddof=1).min():.3f} "
                 f"(code {kerr.std(axis=0, ddof=1).argmin()}) to {100 * kerr.std(axis=0, ddof=1).max():.3f} % "
                 f"(code {kerr.std(axis=0, ddof=1).argmax()})")
    lines.append(f"tap_sigma_pct = {100 * kerr.std(axis=0, ddof=1)[MID_CODE]:.4g}")
    lines.append(f"rref_sigma_pct = {100 * measured.rref[:, at].std(ddof=1):.4g}")
    sense_drift = measured.sense[:, cold] - measured.sense[:, at]
    lines.append(f"# sense path: mirror sigma " + ", ".join(
        f"{100 * measured.mirror[:, index].std(ddof=1):.3f} % at {temp:g} C" for index, temp in enumerate(TEMPERATURES))
        + f"; tune_amp offset sigma {1e3 * measured.offset[:, at].std(ddof=1):.3f} mV; drift of the error from "
        f"{TEST_TEMP:g} to {TEMPERATURES[cold]:g} C sigma {100 * sense_drift.std(ddof=1):.3f} %")
    lines.append(f"mirror_sigma_pct = {100 * measured.mirror[:, at].std(ddof=1):.4g}")
    lines.append(f"amp_offset_sigma_mv = {1e3 * measured.offset[:, at].std(ddof=1):.4g}")
    lines.append(f"sense_sigma_pct = {100 * measured.sense[:, at].std(ddof=1):.4g}")
    for node, label in (("n1p", "c1"), ("outp", "c2")):
        unit = blocks.integrator_units()[node][0]
        lines.append(f"# {label} unit cap_cmim {unit}: mean {100 * measured.capacitors[unit][:, at].mean():+.4f} %")
        lines.append(f"{label}_unit_sigma_pct = {100 * measured.capacitors[unit][:, at].std(ddof=1):.4g}")
    return lines


