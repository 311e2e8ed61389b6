"""Model population drawn from the measured mismatch, trimmed by the production procedure and judged.

Each part is a set of instance parameters of the Verilog-A model at each temperature. The parts are
read at the tester's tone at the trim codes, all in one model deck, and judged over temperature and
supply in one model deck per condition.
"""

from __future__ import annotations

import csv
import math
from dataclasses import dataclass

import numpy as np

from . import blocks, model, production, sim
from .dac import CODES, RATIO
from .mismatch import MID_CODE, TEMPERATURES, TEST_TEMP, TEST_VDD

PARTS = 200
PART_SEED = 2031
READING_SEED = 8100
SUPPLIES = (3.0, 3.3, 3.6)
CELLS = 4
BAND_MHZ = (1.92, 2.08)
SWEEP = "dec 200 1e3 1e7"
# Codes this close to the middle one of a condition start the small-signal run from its operating point.
GUESS_CODES = 4
VECTORS_PER_FILE = 100
VCM = blocks.VCM


class PopulationError(RuntimeError):
    """The measured statistics, the parts or their data file cannot be used."""


def conditions():
    return [(temp, vdd) for temp in TEMPERATURES for vdd in SUPPLIES]


def condition_name(temp, vdd):
    return f"{temp:g}C_{vdd:.1f}V"


# parts

@dataclass
class Part:
    """One part's mismatch at each of TEMPERATURES."""

    index: int
    cell_vos: np.ndarray  # [cell, temperature]
    cell_dbeta: np.ndarray
    replica_vos: np.ndarray  # [temperature]
    replica_dbeta: np.ndarray
    kerr: np.ndarray  # [temperature, code]
    rref: np.ndarray  # [temperature]
    sense: np.ndarray  # [temperature]
    sides: dict  # integrator node: [temperature], relative error of its capacitors

    def instance(self, code, temp):
        """The model's instance parameters at a code and one of TEMPERATURES."""
        at = TEMPERATURES.index(temp)
        values = {"code": code, "kerr": self.kerr[at, code], "drref": self.rref[at], "dsense": self.sense[at],
                  "vos_rep": self.replica_vos[at], "dbeta_rep": self.replica_dbeta[at]}
        for cell in range(CELLS):
            values[f"vos{cell + 1}"] = self.cell_vos[cell, at]
            values[f"dbeta{cell + 1}"] = self.cell_dbeta[cell, at]
        for number, (positive, negative) in ((1, ("n1p", "n1n")), (2, ("outp", "outn"))):
            values[f"dc{number}_common"] = (self.sides[positive][at] + self.sides[negative][at]) / 2
            values[f"dc{number}"] = (self.sides[positive][at] - self.sides[negative][at]) / 2
        return values


def draw_parts(statistics, nominal_capacitance, count=PARTS, seed=PART_SEED):
    """Parts drawn from the measured statistics with a fixed seed.

    ``nominal_capacitance`` weighs each unit's error on its integrator node.
    """
    rng = np.random.default_rng(seed)
    temperatures = len(TEMPERATURES)
    cells = statistics["cell"].draw(rng, count * CELLS).reshape(count, CELLS, 2, temperatures)
    replicas = statistics["replica"].draw(rng, count).reshape(count, 2, temperatures)
    kerr = statistics["kerr"].draw(rng, count).reshape(count, temperatures, CODES)
    rref = statistics["rref"].draw(rng, count)
    sense = statistics["sense"].draw(rng, count)
    sides = {}
    for node, units in blocks.integrator_units().items():
        weights = np.array([nominal_capacitance[unit] for unit in units])
        errors = np.stack([statistics[unit].draw(rng, count) for unit in units], axis=1)
        sides[node] = np.einsum("u,put->pt", weights / weights.sum(), errors)
    return [Part(index + 1, cells[index, :, 0], cells[index, :, 1], replicas[index, 0], replicas[index, 1],
                 kerr[index], rref[index], sense[index], {node: values[index] for node, values in sides.items()})
            for index in range(count)]


# model decks

def fit(corner, temp, vdd):
    """The nominal cell's transfer fit and the reference resistance at one condition."""
    transfer = blocks.transfer(corner, model.VPROG_GRID, temp, vdd, name=f"transfer_{condition_name(temp, vdd)}")
    return model.fit_shape(transfer), transfer.rref


def cards(corner, fitted, codes, temp, vdd, tag, known=None):
    """Model cards of several codes at one condition, as model.characterise gives them, from one transfer fit.

    ``known`` holds cards of this condition that are already built.
    """
    shape, rref = fitted
    result = {code: values for code, values in (known or {}).items() if code in codes}
    missing = sorted(set(codes) - set(result))
    middle = missing[len(missing) // 2] if missing else None
    near = [code for code in missing if abs(code - middle) <= GUESS_CODES]
    guess = None
    if len(near) > 1:
        vprog = model.tuning_vprog(shape, middle, rref)
        guess = blocks.small_signal_guess(corner, vprog, temp, vdd, name=f"small_signal_guess_{tag}")
    for code in missing:
        vprog = model.tuning_vprog(shape, code, rref)
        small = blocks.small_signal(corner, vprog, model.TONE, temp, vdd, name=f"small_signal_{tag}_code{code}",
                                    guess=guess if code in near else None)
        result[code] = model.parameters(shape, small, vprog, rref)
    return result


def _fixture(tag):
    lines = []
    for line in model.fixture_lines():
        words = line.split()
        words[0] += f"_{tag}"
        words[1:3] = [f"{word}_{tag}" if word in ("inp", "inn", "outp", "outn") else word for word in words[1:3]]
        lines.append(" ".join(words))
    return lines


def _model_deck(title, card_values, instances, analysis, name):
    """Every instance between its own driver resistors and ADC load, one ac analysis, its outputs written."""
    lines = [f"* wheeltrim model population: {title}"]
    lines += [model.card(f"wheeltrim_code{code}", values) for code, values in sorted(card_values.items())]
    lines += [f"Vcm vcm 0 {VCM}", "Vip drv_p2 vcm dc 0 ac 0.5", "Vin drv_n2 vcm dc 0 ac -0.5"]
    tags = []
    for tag, values in instances:
        settings = " ".join(f"{key}={value:.9g}" for key, value in values.items())
        lines += [*_fixture(tag),
                  f"N{tag} inp_{tag} inn_{tag} outp_{tag} outn_{tag} vcm wheeltrim_code{values['code']} {settings}",
                  f".save v(outp_{tag}) v(outn_{tag})"]
        tags.append(tag)
    # Newton's iteration finds the model's operating point; the transient stays the fallback
    lines += [".control", "optran 1 0 0 20n 20u 0", f"ac {analysis}"]
    for start in range(0, len(tags), VECTORS_PER_FILE):
        chunk = tags[start:start + VECTORS_PER_FILE]
        lines.append(f"wrdata {name}_{start // VECTORS_PER_FILE}.dat " +
                     " ".join(f"v(outp_{tag})-v(outn_{tag})" for tag in chunk))
    lines += [".endc", ".end", ""]
    return "\n".join(lines), tags


def responses(corner, title, card_values, instances, analysis, name):
    """(frequencies, complex response[instance, frequency]) of model instances, all in one run."""
    text, tags = _model_deck(title, card_values, instances, analysis, name)
    sim.run(corner, name, text)
    columns = []
    for start in range(0, len(tags), VECTORS_PER_FILE):
        data = np.loadtxt(corner.folder / f"{name}_{start // VECTORS_PER_FILE}.dat", ndmin=2)
        count = min(VECTORS_PER_FILE, len(tags) - start)
        if data.shape[1] != 3 * count:
            raise PopulationError(f"{name}: {data.shape[1]} columns, not {3 * count}")
        columns.append(data[:, 1::3] + 1j * data[:, 2::3])
        frequency = data[:, 0]
    return frequency, np.hstack(columns).T


def cutoff_mhz(frequency, response):
    """-3 dB point of each response against its gain at the first frequency, interpolated on log f."""
    gain = 20 * np.log10(np.abs(response))
    result = []
    for row in gain:
        below = np.nonzero(row < row[0] - 3)[0]
        if not below.size:
            raise PopulationError("a response stays within 3 dB of its low-frequency gain")
        last = below[0]
        fraction = (row[0] - 3 - row[last - 1]) / (row[last] - row[last - 1])
        low, high = np.log(frequency[last - 1]), np.log(frequency[last])
        result.append(math.exp(low + fraction * (high - low)) / 1e6)
    return np.array(result)


def reading(response, code):
    """A tester's reading of the tone from the model's response, output over the source's tone."""
    gain = 20 * math.log10(abs(response))
    return production.Reading(code, gain, math.degrees(np.angle(response)), production.TONE_PEAK * abs(response))


def trim(corner, parts, fitted, known):
    """Each part's code from its own tone readings, pass by pass as the production trim asks for them, with
    reading noise from one generator a part.

    ``known`` holds the cards at TEST_TEMP and TEST_VDD built so far, and gains those of the codes read.
    Returns ({part: code or None}, {part: its refusal, a production.TrimRefused}).
    """
    readings = {part.index: [] for part in parts}
    generators = {part.index: np.random.default_rng(READING_SEED + part.index) for part in parts}
    codes, refusals = {}, {}
    pending = list(parts)
    tone = production.TONE_MHZ * 1e6
    rounds = 0
    while pending:
        wanted = {}
        for part in pending:
            try:
                more = production.next_codes(readings[part.index])
                if not more:
                    codes[part.index] = production.choose(readings[part.index]).code
            except production.TrimRefused as refusal:
                codes[part.index] = None
                refusals[part.index] = refusal
                continue
            if more:
                wanted[part.index] = more
        if not wanted:
            break
        needed = sorted({code for more in wanted.values() for code in more})
        known.update(cards(corner, fitted, needed, TEST_TEMP, TEST_VDD, "trim", known))
        by_index = {part.index: part for part in pending}
        instances = [(f"p{index}c{code}", by_index[index].instance(code, TEST_TEMP))
                     for index, more in wanted.items() for code in more]
        _, response = responses(corner, "tone readings", {code: known[code] for code in needed}, instances,
                                f"lin 1 {tone:g} {tone:g}", f"tone_{rounds}")
        values = iter(response[:, 0])
        for index, more in wanted.items():
            found = [reading(next(values), code) for code in more]
            readings[index] += production.add_noise(found, generators[index])
        pending = [by_index[index] for index in wanted]
        rounds += 1
    return codes, refusals


def judge(corner, parts, trims, fits, known=None):
    """Cutoffs[part, condition] in MHz of each set of codes, every part and set in one deck per condition.

    ``trims`` maps a set's name to {part: code, or None where the part has none}; such a part's cutoffs
    are nan. ``known`` holds cards already built at TEST_TEMP and TEST_VDD.
    """
    results = {name: np.full((len(parts), len(conditions())), np.nan) for name in trims}
    wanted = {code for codes in trims.values() for code in codes.values() if code is not None}
    for column, (temp, vdd) in enumerate(conditions()):
        condition = condition_name(temp, vdd)
        card_values = cards(corner, fits[temp, vdd], wanted, temp, vdd, condition,
                            known if (temp, vdd) == (TEST_TEMP, TEST_VDD) else None)
        instances, places = [], []
        for name, codes in trims.items():
            for row, part in enumerate(parts):
                if codes[part.index] is not None:
                    instances.append((f"{name[0]}{part.index}", part.instance(codes[part.index], temp)))
                    places.append((name, row))
        frequency, response = responses(corner, f"cutoff at {temp:g} C, {vdd:g} V", card_values, instances, SWEEP,
                                         f"judge_{condition}")
        for (name, row), cutoff in zip(places, cutoff_mhz(frequency, response)):
            results[name][row, column] = cutoff
    return results


def reference_codes(corner, parts, card):
    """The code nearest the target from each part's own mid-code cutoff at TEST_TEMP and TEST_VDD and the tap law.

    No tester would know this cutoff; it shows what the trim could reach with perfect readings.
    """
    instances = [(f"m{part.index}", part.instance(MID_CODE, TEST_TEMP)) for part in parts]
    frequency, response = responses(corner, "mid-code cutoff", {MID_CODE: card}, instances, SWEEP, "mid_code")
    steps = np.log(production.TARGET_MHZ / cutoff_mhz(frequency, response)) / math.log(RATIO)
    return {part.index: int(np.clip(MID_CODE + round(step), 0, CODES - 1)) for part, step in zip(parts, steps)}


def passes(cutoffs):
    """A part passes when its cutoff lies within BAND_MHZ at every condition; a refused part (nan) fails."""
    low, high = BAND_MHZ
    with np.errstate(invalid="ignore"):
        return ((cutoffs >= low) & (cutoffs <= high)).all(axis=1)


def drift_pct(cutoffs, temp=TEMPERATURES[0], vdd=TEST_VDD):
    """Each part's cutoff drift from TEST_TEMP to ``temp`` at one supply, in per cent."""
    names = conditions()
    return 100 * (cutoffs[:, names.index((temp, vdd))] / cutoffs[:, names.index((TEST_TEMP, vdd))] - 1)



# printed figures

def figures(parts, trims, results):
    """Lines that report each set's codes, cutoffs, drift and yield: comments, then figures."""
    lines = []
    low, high = BAND_MHZ
    for name, codes in trims.items():
        cutoffs = results[name]
        prefix = "" if name == "trimmed" else f"{name}_"
        kept = ~np.isnan(cutoffs).any(axis=1)
        chosen = [codes[part.index] for part in parts if codes[part.index] is not None]
        lines.append(f"# {name} codes: " + ", ".join(f"{code} ({chosen.count(code)})" for code in sorted(set(chosen))))
        if kept.any():
            for column, (temp, vdd) in enumerate(conditions()):
                lines.append(f"# {name} at {temp:g} C, {vdd:g} V: {cutoffs[kept, column].min():.4f} to "
                             f"{cutoffs[kept, column].max():.4f} MHz")
            failed = [(part, row) for part, row, good in zip(parts, cutoffs, kept) if good
                      and not ((row >= low) & (row <= high)).all()]
            for part, row in failed[:10]:
                lines.append(f"# {name} part {part.index} at code {codes[part.index]} fails: {row.min():.4f} to "
                             f"{row.max():.4f} MHz")
            lines.append(f"{name}_cutoff_min_mhz = {cutoffs[kept].min():.6g}")
            lines.append(f"{name}_cutoff_max_mhz = {cutoffs[kept].max():.6g}")
        if kept.sum() > 1:
            for vdd in SUPPLIES:
                drift = drift_pct(cutoffs[kept], vdd=vdd)
                lines.append(f"# {name} drift from {TEST_TEMP:g} to {TEMPERATURES[0]:g} C at {vdd:g} V: mean "
                             f"{drift.mean():+.3f} %, sigma {drift.std(ddof=1):.3f} %")
            lines.append(f"{prefix}drift_sigma_pct = {drift_pct(cutoffs[kept]).std(ddof=1):.4g}")
        else:
            lines.append(f"# fewer than two {name} parts, so their drift has no sigma")
        if kept.sum() > 1:
            at = cutoffs[kept, conditions().index((TEST_TEMP, TEST_VDD))]
            lines.append(f"{prefix}spread_pct = {100 * at.std(ddof=1) / at.mean():.4g}")
        lines.append(f"{prefix}yield_pct = {100 * passes(cutoffs).mean():.4g}")
    return lines


# data file

def table_rows(parts, trims, refusals, results):
    rows = []
    for row, part in enumerate(parts):
        codes = {name: trims[name][part.index] for name in ("trimmed", "reference")}
        refusal = refusals.get(part.index)
        rows.append((part.index, codes["trimmed"], refusal.reason if refusal else "", codes["reference"],
                     *(results[name][row] for name in ("untrimmed", "trimmed", "reference"))))
    return rows


def columns():
    names = [condition_name(temp, vdd) for temp, vdd in conditions()]
    return (["part", "code", "refused", "reference_code"]
            + [f"{kind}_mhz_{name}" for kind in ("untrimmed", "trimmed", "reference") for name in names])


def _fields(values):
    return ["" if math.isnan(value) else f"{value:.6f}" for value in values]


def write_table(path, rows):
    """rows: (part, code or None, refusal or '', reference code, untrimmed, trimmed and reference cutoffs)."""
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(columns())
        for part, code, refused, reference, untrimmed, trimmed, best in rows:
            writer.writerow([part, "" if code is None else code, refused, reference, *_fields(untrimmed),
                             *_fields(trimmed), *_fields(best)])


def read_table(path, parts=PARTS):
    """The population's data file, checked: every part once, a code or a refusal, every cutoff a number."""
    try:
        with open(path, newline="") as handle:
            table = list(csv.reader(handle))
    except OSError as error:
        raise PopulationError(f"cannot read {path}: {error}") from None
    if not table or table[0] != columns():
        raise PopulationError(f"{path}: the header is not {','.join(columns())}")
    count = len(conditions())
    rows = []
    for number, row in enumerate(table[1:], 2):
        if len(row) != len(columns()):
            raise PopulationError(f"{path}, line {number}: {len(row)} fields, not {len(columns())}")
        untrimmed, trimmed, best = row[4:4 + count], row[4 + count:4 + 2 * count], row[4 + 2 * count:]
        try:
            part = int(row[0])
            code = int(row[1]) if row[1] else None
            reference = int(row[3])
            values = [float(value) for value in untrimmed + best + (trimmed if code is not None else [])]
        except ValueError:
            raise PopulationError(f"{path}, line {number}: a field is not a number") from None
        if (code is None) == (not row[2]):
            raise PopulationError(f"{path}, line {number}: a part has either a code or a refusal")
        if not all(0 <= value < CODES for value in (reference, code if code is not None else 0)):
            raise PopulationError(f"{path}, line {number}: a code lies outside 0 to {CODES - 1}")
        if code is None and any(trimmed):
            raise PopulationError(f"{path}, line {number}: a refused part has trimmed cutoffs")
        if not all(math.isfinite(value) and value > 0 for value in values):
            raise PopulationError(f"{path}, line {number}: a cutoff is not a positive number")
        rows.append((part, code, row[2], reference, [float(value) for value in untrimmed],
                     None if code is None else [float(value) for value in trimmed], [float(value) for value in best]))
    if [row[0] for row in rows] != list(range(1, parts + 1)):
        raise PopulationError(f"{path}: the parts are not 1 to {parts}, each once")
    return rows

