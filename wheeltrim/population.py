"""Model population: process draws of the kit and measured block mismatch, trimmed and judged."""

from __future__ import annotations

import csv
import math
import re
from dataclasses import dataclass

import numpy as np

from . import blocks, design_shape, model, production, sim
from .dac import CODES, KMID, tap_k
from .mismatch import LAW_CODES, MID_CODE, TEMPERATURES, TEST_TEMP, TEST_VDD

PARTS = 200
PART_SEED = 2031
READING_SEED = 8100
PROCESS_DRAWS = 10
PROCESS_SEED = 4001
SUPPLIES = (3.0, 3.3, 3.6)
CELLS = 4
BAND_MHZ = (1.92, 2.08)
NARROW_BAND_MHZ = (1.94, 2.06)
# the cutoff is read on a sweep over BAND against the gain at REFERENCE_HZ
REFERENCE_HZ = 1e3
BAND = "dec 200 6e5 6e6"
# Codes this close to a group's middle start the small-signal run from the middle's operating point.
GUESS_CODES = 4
VECTORS_PER_FILE = 100
# ngspice slows down faster than the instance count grows (800 instances take six times as long as 200),
# so large sets are split into decks of this size.
DECK_INSTANCES = 200
DB_PER_NEPER = 20 / math.log(10)
VCM = blocks.VCM

# each part on its own process draw, or the same mismatch on the corner's nominal process
POPULATIONS = ("process", "typical")


class PopulationError(RuntimeError):
    """The measured statistics, the parts or their data file cannot be used."""


def conditions():
    return [(temp, vdd) for temp in TEMPERATURES for vdd in SUPPLIES]


def condition_name(temp, vdd):
    return f"{temp:g}C_{vdd:.1f}V"


# process draws

_TYPICAL = {"MOShv": "mos_tt", "RES": "res_typ", "CAP": "cap_typ"}
_SECTION = re.compile(r"(?m)^(\.lib\s+\S*corner(MOShv|RES|CAP)\.lib\s+)(\w+)[ \t]*$")


def process_header(text, seed):
    """A typical header with the kit's global statistics in its MOShv, RES and CAP sections, and a fixed seed.

    The kit draws its process parameters once when ngspice reads the netlist, so one seed is one
    process at every temperature and supply.
    """
    found = []

    def statistical(match):
        found.append((match[2], match[3]))
        return f"{match[1]}{match[3]}_stat"

    text = _SECTION.sub(statistical, text)
    if sorted(found) != sorted(_TYPICAL.items()):
        raise PopulationError(f"process draws need the sections {', '.join(_TYPICAL.values())} of the typical "
                              f"corner; the header has {', '.join(name for _, name in found) or 'none'}")
    text, count = re.subn(r"(?m)^(\.option\b.*?\bseed=)\d+", lambda match: f"{match[1]}{seed}", text)
    if count != 1:
        raise PopulationError("the corner's header has no .option seed")
    return text


@dataclass
class Process:
    """Process 0 is the corner's own; the others are the kit's draws."""

    number: int
    seed: int | None
    corner: sim.Corner

    @property
    def name(self):
        return "typical" if self.seed is None else f"process{self.number}"


def processes(corner, draws=PROCESS_DRAWS, seed=PROCESS_SEED):
    typical = corner.header_at()
    return [Process(0, None, corner)] + [
        Process(number, seed + number - 1, corner.with_header(process_header(typical, seed + number - 1)))
        for number in range(1, draws + 1)]


# parts

def _at_code(values, code):
    return float(np.interp(code, LAW_CODES, values))


@dataclass
class Part:
    """One part's process draw and its mismatch at each of TEMPERATURES."""

    index: int
    process: int
    cell_vos: np.ndarray  # [cell, temperature, law code]
    cell_dbeta: np.ndarray
    replica_vos: np.ndarray  # [temperature, law code]
    replica_dbeta: np.ndarray
    kerr: np.ndarray  # [temperature, code]
    rref: np.ndarray  # [temperature]
    sense: np.ndarray  # [temperature, law code]
    sides: dict  # integrator node: [temperature], relative error of its capacitors

    def instance(self, code, temp):
        """The model's instance parameters at a code and one of TEMPERATURES.

        The errors read at LAW_CODES are interpolated to the code, linearly in the code.
        """
        at = TEMPERATURES.index(temp)
        values = {"code": code, "kerr": self.kerr[at, code], "drref": self.rref[at],
                  "dsense": _at_code(self.sense[at], code), "vos_rep": _at_code(self.replica_vos[at], code),
                  "dbeta_rep": _at_code(self.replica_dbeta[at], code)}
        for cell in range(CELLS):
            values[f"vos{cell + 1}"] = _at_code(self.cell_vos[cell, at], code)
            values[f"dbeta{cell + 1}"] = _at_code(self.cell_dbeta[cell, at], code)
        for number, (positive, negative) in ((1, ("n1p", "n1n")), (2, ("outp", "outn"))):
            values[f"dc{number}_common"] = (self.sides[positive][at] + self.sides[negative][at]) / 2
            values[f"dc{number}"] = (self.sides[positive][at] - self.sides[negative][at]) / 2
        return values


def draw_parts(statistics, nominal_capacitance, count=PARTS, seed=PART_SEED, draws=PROCESS_DRAWS):
    """Parts drawn from the measured statistics with a fixed seed, in equal blocks over the process draws.

    ``nominal_capacitance`` weighs each unit's error on its integrator node.
    """
    rng = np.random.default_rng(seed)
    temperatures, codes = len(TEMPERATURES), len(LAW_CODES)
    cells = statistics["cell"].draw(rng, count * CELLS).reshape(count, CELLS, 2, temperatures, codes)
    replicas = statistics["replica"].draw(rng, count).reshape(count, 2, temperatures, codes)
    kerr = statistics["kerr"].draw(rng, count).reshape(count, temperatures, CODES)
    rref = statistics["rref"].draw(rng, count)
    sense = statistics["sense"].draw(rng, count).reshape(count, temperatures, codes)
    sides = {}
    for node, units in blocks.integrator_units().items():
        weights = np.array([nominal_capacitance[unit] for unit in units])
        errors = np.stack([statistics[unit].draw(rng, count) for unit in units], axis=1)
        sides[node] = np.einsum("u,put->pt", weights / weights.sum(), errors)
    return [Part(index + 1, 1 + index * draws // count if draws else 0, cells[index, :, 0], cells[index, :, 1],
                 replicas[index, 0], replicas[index, 1], kerr[index], rref[index], sense[index],
                 {node: values[index] for node, values in sides.items()})
            for index in range(count)]


def process_of(population, part):
    return part.process if population == "process" else 0


# model cards

def fit(corner, temp, vdd, tag=""):
    """The nominal cell's transfer fit and the reference resistance at one condition."""
    transfer = blocks.transfer(corner, model.VPROG_GRID, temp, vdd, name=f"transfer{tag}_{condition_name(temp, vdd)}")
    return model.fit_shape(transfer), transfer.rref


def fits(processes_run):
    """{(process, temp, vdd): fit} at every condition, the runs side by side."""
    jobs = [(process, temp, vdd) for process in processes_run for temp, vdd in conditions()]
    found = sim.parallel(lambda job: fit(job[0].corner, job[1], job[2], f"_{job[0].name}"), jobs)
    return {(process.number, temp, vdd): value for (process, temp, vdd), value in zip(jobs, found)}


def guess_groups(codes, width=GUESS_CODES):
    """Sorted codes in groups that span at most 2*width codes, each served by one guess at its middle."""
    groups = []
    for code in sorted(set(codes)):
        if groups and code - groups[-1][0] <= 2 * width:
            groups[-1].append(code)
        else:
            groups.append([code])
    return groups


def _condition_card(job):
    process, fitted, temp, vdd, tag = job
    shape, rref = fitted
    points = {}
    for codes in guess_groups(model.fit_codes(shape, rref)):
        guess = None
        if len(codes) > 1:
            middle = (codes[0] + codes[-1]) // 2
            guess = blocks.small_signal_guess(process.corner, model.tuning_vprog(shape, middle, rref), temp, vdd,
                                              name=f"small_signal_guess_{tag}_code{middle}")
        for code in codes:
            vprog = model.tuning_vprog(shape, code, rref)
            points[code] = vprog, blocks.small_signal(process.corner, vprog, model.TONE, temp, vdd,
                                                      name=f"small_signal_{tag}_code{code}", guess=guess)
    return (process.number, temp, vdd), model.parameters(shape, points, rref)


def build_cards(processes_run, fitted):
    """{(process, temp, vdd): card} at every condition, one card for every code as model.characterise makes it."""
    jobs = [(process, fitted[process.number, temp, vdd], temp, vdd, f"{process.name}_{condition_name(temp, vdd)}")
            for process in processes_run for temp, vdd in conditions()]
    return dict(sim.parallel(_condition_card, jobs))


# model decks

def card_name(key):
    number, temp, vdd = key
    return f"wheeltrim_p{number}_t{conditions().index((temp, vdd))}"


def _fixture(tag):
    lines = []
    for line in model.fixture_lines():
        words = line.split()
        words[0] += f"_{tag}"
        words[1:3] = [f"{word}_{tag}" if word in ("inp", "inn", "outp", "outn") else word for word in words[1:3]]
        lines.append(" ".join(words))
    return lines


# what the decks write of an instance's output: its complex ratio to the source, or its gain in dB
COMPLEX = "v(outp_{tag})-v(outn_{tag})"
DECIBELS = "db(v(outp_{tag})-v(outn_{tag}))"


def _model_deck(title, cards, instances, analyses, name):
    """Every instance between its own driver resistors and ADC load, and its outputs written after each analysis.

    ``instances`` holds (tag, card key, instance parameters), ``analyses`` (ac analysis, file label, what
    is written).
    """
    lines = [f"* wheeltrim model population: {title}"]
    lines += [model.card(card_name(key), cards[key]) for key in sorted({key for _, key, _ in instances})]
    lines += [f"Vcm vcm 0 {VCM}", "Vip drv_p2 vcm dc 0 ac 0.5", "Vin drv_n2 vcm dc 0 ac -0.5"]
    tags = []
    for tag, key, values in instances:
        if not model.covers(cards[key], values["code"]):
            raise PopulationError(f"{name}: code {values['code']} lies beyond the Vprog range of {card_name(key)}")
        settings = " ".join(f"{parameter}={value:.9g}" for parameter, value in values.items())
        lines += [*_fixture(tag),
                  f"N{tag} inp_{tag} inn_{tag} outp_{tag} outn_{tag} vcm {card_name(key)} {settings}",
                  f".save v(outp_{tag}) v(outn_{tag})"]
        tags.append(tag)
    # Newton's iteration finds the model's operating point; the transient stays the fallback
    lines += [".control", "set wr_singlescale", "optran 1 0 0 20n 20u 0"]
    for analysis, label, written in analyses:
        lines.append(f"ac {analysis}")
        for start in range(0, len(tags), VECTORS_PER_FILE):
            chunk = tags[start:start + VECTORS_PER_FILE]
            lines.append(f"wrdata {name}_{label}_{start // VECTORS_PER_FILE}.dat " +
                         " ".join(written.format(tag=tag) for tag in chunk))
    lines += [".endc", ".end", ""]
    return "\n".join(lines), tags


def _read_written(corner, name, label, count, written):
    """(frequencies, values[instance, frequency]) from the files of one analysis."""
    width = 2 if written == COMPLEX else 1
    frequency, columns = None, []
    for start in range(0, count, VECTORS_PER_FILE):
        data = np.loadtxt(corner.folder / f"{name}_{label}_{start // VECTORS_PER_FILE}.dat", ndmin=2)
        vectors = min(VECTORS_PER_FILE, count - start)
        if data.shape[1] != 1 + width * vectors:
            raise PopulationError(f"{name}: {data.shape[1]} columns, not {1 + width * vectors}")
        if frequency is not None and not np.array_equal(frequency, data[:, 0]):
            raise PopulationError(f"{name}: the files hold different frequencies")
        frequency = data[:, 0]
        columns.append(data[:, 1::2] + 1j * data[:, 2::2] if width == 2 else data[:, 1:])
    return frequency, np.hstack(columns).T


def _run(corner, title, cards, instances, analyses, name):
    """Every analysis's (frequencies, values[instance, frequency]) of model instances, in decks side by side."""
    if not instances:
        raise PopulationError(f"{name}: no instance to simulate")
    chunks = [instances[start:start + DECK_INSTANCES] for start in range(0, len(instances), DECK_INSTANCES)]

    def chunk(number):
        deck = f"{name}_{number}"
        text, tags = _model_deck(title, cards, chunks[number], analyses, deck)
        sim.run(corner, deck, text)
        return [_read_written(corner, deck, label, len(tags), written) for _, label, written in analyses]

    found = sim.parallel(chunk, range(len(chunks)))
    result = []
    for index in range(len(analyses)):
        frequency = found[0][index][0]
        if any(not np.array_equal(frequency, parts[index][0]) for parts in found):
            raise PopulationError(f"{name}: the decks ran at different frequencies")
        result.append((frequency, np.vstack([parts[index][1] for parts in found])))
    return result


def responses(corner, title, cards, instances, frequency, name):
    """Complex response[instance] of model instances at one frequency."""
    [(_, values)] = _run(corner, title, cards, instances, [(f"lin 1 {frequency:g} {frequency:g}", "tone", COMPLEX)],
                         name)
    return values[:, 0]


def cutoffs(corner, title, cards, instances, name):
    """(cutoff in MHz, gain at REFERENCE_HZ in dB) of model instances.

    The gain is read at REFERENCE_HZ and across BAND only, which keeps the written files small.
    """
    [(_, reference), (frequency, gain)] = _run(
        corner, title, cards, instances,
        [(f"lin 1 {REFERENCE_HZ:g} {REFERENCE_HZ:g}", "reference", DECIBELS), (BAND, "band", DECIBELS)], name)
    return cutoff_mhz(frequency, gain, reference[:, 0]), reference[:, 0]


def cutoff_mhz(frequency, gain_db, reference_db=None):
    """-3 dB point of each gain[instance, frequency] in dB against its reference gain, interpolated on log f.

    Without ``reference_db`` the gain at the first frequency is the reference.
    """
    gain_db = np.atleast_2d(gain_db)
    reference_db = gain_db[:, 0] if reference_db is None else np.asarray(reference_db)
    result = []
    for row, reference in zip(gain_db, reference_db):
        below = np.nonzero(row < reference - 3)[0]
        if not below.size:
            raise PopulationError("a response stays within 3 dB of its reference gain")
        last = below[0]
        if last == 0:
            raise PopulationError(f"a response is 3 dB down at {frequency[0]:g} Hz, the start of its sweep")
        fraction = (reference - 3 - row[last - 1]) / (row[last] - row[last - 1])
        low, high = np.log(frequency[last - 1]), np.log(frequency[last])
        result.append(math.exp(low + fraction * (high - low)) / 1e6)
    return np.array(result)


# code law of each part

def kappa(codes=None):
    """k(code)/k(15.5) - 1 on the tap law, the abscissa of the law fits."""
    codes = np.arange(CODES) if codes is None else np.asarray(codes)
    return tap_k(codes.astype(float)) / KMID - 1


def _every_code(values, name):
    values = np.asarray(values, dtype=float)
    if values.ndim != 2 or values.shape[1] != CODES or not np.isfinite(values).all():
        raise PopulationError(f"{name} needs a finite value at each of the {CODES} codes of every part")
    return values


def law_bend(cutoffs):
    """Slope of ln(f3 / production.pole_mhz(1, code)) against kappa over every code, for cutoffs[part, code]."""
    cutoffs = _every_code(cutoffs, "the law bend")
    if (cutoffs <= 0).any():
        raise PopulationError("a cutoff for the law fit is not a positive number")
    return np.polyfit(kappa(), np.log(cutoffs / production.pole_mhz(1.0, np.arange(CODES))).T, 1)[0]


def gain_tilt(gains_db):
    """Slope of the 1 kHz gain against kappa over every code in nepers, for gains_db[part, code]."""
    return np.polyfit(kappa(), _every_code(gains_db, "the gain tilt").T, 1)[0] / DB_PER_NEPER


@dataclass
class Law:
    """Cutoff in MHz and 1 kHz gain in dB of each part at every code, at TEST_TEMP and TEST_VDD."""

    cutoff: np.ndarray  # [part, code]
    gain: np.ndarray

    @property
    def bend(self):
        return law_bend(self.cutoff)

    @property
    def tilt(self):
        return gain_tilt(self.gain)


def laws(corner, parts, cards, numbers):
    """The law of every part in each population, and of a part without mismatch on each process.

    Returns ({population: Law}, {process: Law}).
    """
    instances, places = [], []
    for population in POPULATIONS:
        for part in parts:
            number = process_of(population, part)
            for code in range(CODES):
                instances.append((f"{population[0]}{part.index}c{code}", (number, TEST_TEMP, TEST_VDD),
                                  part.instance(code, TEST_TEMP)))
                places.append(population)
    for number in numbers:
        for code in range(CODES):
            instances.append((f"n{number}c{code}", (number, TEST_TEMP, TEST_VDD), {"code": code}))
            places.append(number)
    cutoff, gain = cutoffs(corner, "every code at 27 C, 3.3 V", cards, instances, "law")

    def law(place):
        chosen = [row for row, value in enumerate(places) if value == place]
        return Law(cutoff[chosen].reshape(-1, CODES), gain[chosen].reshape(-1, CODES))

    return {population: law(population) for population in POPULATIONS}, {number: law(number) for number in numbers}


# tones of the model's own design shape, as the transistor tone sweeps have them
SHAPE_TONES_MHZ = (0.5, 0.75, 1.0, 1.25, 1.5, 1.75, 2.0)


def model_shape(corner, cards):
    """The design shape of the model without mismatch on the typical process, and the production trim's design
    shape moved by the model's difference from the transistors there.

    The model's cutoff agrees with the transistors' to a few tenths of a per cent, which is more than the
    production trim resolves, so model parts are read against the model's own shape.
    """
    instances = [(f"s{code}", (0, TEST_TEMP, TEST_VDD), {"code": code}) for code in range(CODES)]
    low, high = SHAPE_TONES_MHZ[0] * 1e6, SHAPE_TONES_MHZ[-1] * 1e6
    [(frequency, tones)] = _run(corner, "tones of the nominal model", cards, instances,
                                [(f"lin {len(SHAPE_TONES_MHZ)} {low:g} {high:g}", "shape", COMPLEX)], "shape")
    if not np.allclose(frequency / 1e6, SHAPE_TONES_MHZ):
        raise PopulationError(f"the shape tones ran at {frequency} Hz")
    cutoff, gain = cutoffs(corner, "cutoff of the nominal model", cards, instances, "shape_cutoff")
    sweep = {"tones_mhz": list(SHAPE_TONES_MHZ), "gain_db": (20 * np.log10(np.abs(tones))).tolist(),
             "phase_deg": np.degrees(np.angle(tones)).tolist(), "gain_1k_db": gain.tolist(), "f3_mhz": cutoff.tolist()}
    shape = design_shape.nominal_of(sweep)
    return shape, production.moved(shape)


def nearest_code(cutoffs, codes=None, target_mhz=None):
    """The code among ``codes`` whose cutoff lies nearest the target on a log scale; the first of a tie."""
    target_mhz = production.TARGET_MHZ if target_mhz is None else target_mhz
    codes = range(len(cutoffs)) if codes is None else codes
    return min(codes, key=lambda code: abs(math.log(cutoffs[code] / target_mhz)))


def best_codes(law, codes):
    """For each part's code (or None), the code among it and its two neighbours nearest the target."""
    return [None if code is None else
            nearest_code(row, [other for other in (code - 1, code, code + 1) if 0 <= other < CODES])
            for row, code in zip(law.cutoff, codes)]


# trim and judgement

def reading(response, code):
    """A tester's reading of the tone from the model's response, output over the source's tone."""
    gain = 20 * math.log10(abs(response))
    return production.Reading(code, gain, math.degrees(np.angle(response)), production.TONE_PEAK * abs(response))


def trim(corner, parts, cards, population, design=production.DESIGN):
    """Each part's code from its own tone readings, pass by pass as the production trim asks for them, with
    reading noise from one generator a part.

    ``cards`` must hold the card at TEST_TEMP and TEST_VDD of the parts' processes. Returns
    ({part: code or None}, {part: its refusal, a production.TrimRefused}).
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
                more = production.next_codes(readings[part.index], design=design)
                if not more:
                    codes[part.index] = production.choose(readings[part.index], design=design).code
            except production.TrimRefused as refusal:
                codes[part.index] = None
                refusals[part.index] = refusal
                continue
            if more:
                wanted[part.index] = more
        if not wanted:
            break
        by_index = {part.index: part for part in pending}
        instances = [(f"p{index}c{code}", (process_of(population, by_index[index]), TEST_TEMP, TEST_VDD),
                      by_index[index].instance(code, TEST_TEMP)) for index, more in wanted.items() for code in more]
        lost = [key for _, key, _ in instances if key not in cards]
        if lost:
            raise PopulationError(f"the trim reads process {lost[0][0]}, which has no card at {TEST_TEMP:g} C and "
                                  f"{TEST_VDD:g} V")
        values = iter(responses(corner, "tone readings", cards, instances, tone, f"tone_{population}_{rounds}"))
        for index, more in wanted.items():
            found = [reading(next(values), code) for code in more]
            readings[index] += production.add_noise(found, generators[index])
        pending = [by_index[index] for index in wanted]
        rounds += 1
    return codes, refusals


def judge(corner, parts, trims, cards, population):
    """Cutoffs[part, condition] in MHz of each set of codes, every part, set and condition in decks side by side.

    ``trims`` maps a set's name to {part: code, or None where the part has none}; such a part's cutoffs
    are nan. ``cards`` must hold every condition of the parts' processes.
    """
    results = {name: np.full((len(parts), len(conditions())), np.nan) for name in trims}
    instances, places = [], []
    for column, (temp, vdd) in enumerate(conditions()):
        for name, codes in trims.items():
            for row, part in enumerate(parts):
                if codes[part.index] is not None:
                    instances.append((f"{name[0]}{part.index}t{column}",
                                      (process_of(population, part), temp, vdd),
                                      part.instance(codes[part.index], temp)))
                    places.append((name, row, column))
    found, _ = cutoffs(corner, "cutoff over temperature and supply", cards, instances, f"judge_{population}")
    for (name, row, column), cutoff in zip(places, found):
        results[name][row, column] = cutoff
    return results


def passes(cutoffs, band=BAND_MHZ):
    """A part passes when its cutoff lies within the band at every condition; a refused part (nan) fails."""
    low, high = band
    with np.errstate(invalid="ignore"):
        return ((cutoffs >= low) & (cutoffs <= high)).all(axis=1)


def drift_pct(cutoffs, temp=TEMPERATURES[0], vdd=TEST_VDD):
    """Each part's cutoff drift from TEST_TEMP to ``temp`` at one supply, in per cent."""
    names = conditions()
    return 100 * (cutoffs[:, names.index((temp, vdd))] / cutoffs[:, names.index((TEST_TEMP, vdd))] - 1)


def check_draws(fitted, cards, numbers):
    """Each process draw must be the same at every condition: its reference resistor and first integrator
    against the typical process's, at every condition where both are known."""
    for number in numbers:
        for label, ratios in (
                ("reference resistor", [fitted[number, temp, vdd][1] / fitted[0, temp, vdd][1]
                                        for temp, vdd in conditions()]),
                ("integrator c1", [cards[number, temp, vdd]["c1"] / cards[0, temp, vdd]["c1"]
                                   for temp, vdd in conditions()
                                   if (number, temp, vdd) in cards and (0, temp, vdd) in cards])):
            if len(ratios) < 2:
                raise PopulationError(f"process {number}: its {label} is known at fewer than two conditions")
            if max(ratios) / min(ratios) - 1 > 1e-3:
                raise PopulationError(f"process {number}: its {label} moves by {100 * (max(ratios) / min(ratios) - 1):.3f} "
                                      f"% between conditions, so the draws differ")


# printed figures

def _statistic(values):
    return values.mean(), values.std(ddof=1)


def process_lines(processes_run, fitted, cards, nominal_laws):
    """Comments on every process draw, and the spread over the draws as figures."""
    base = cards[0, TEST_TEMP, TEST_VDD]
    rows = []
    lines = []
    for process in processes_run:
        card = cards[process.number, TEST_TEMP, TEST_VDD]
        resistor = fitted[process.number, TEST_TEMP, TEST_VDD][1] / fitted[0, TEST_TEMP, TEST_VDD][1] - 1
        capacitor = card["c1"] / base["c1"] - 1
        beta = card["gm_1"] / base["gm_1"] - 1
        cutoff = nominal_laws[process.number].cutoff[0]
        best = nearest_code(cutoff)
        lines.append(f"# {process.name}" + (f" (seed {process.seed})" if process.seed else "") +
                     f": rppd {100 * resistor:+.2f} %, cap_cmim {100 * capacitor:+.2f} %, cell beta "
                     f"{100 * beta:+.2f} %, tau {1e9 * card['tau']:.3f} ns at code {model.MID_CODE}; without "
                     f"mismatch {cutoff[MID_CODE]:.4f} MHz at code {MID_CODE}, best code {best}, law bend "
                     f"{nominal_laws[process.number].bend[0]:+.4f}")
        if process.seed is not None:
            rows.append((resistor, capacitor, beta, cutoff[MID_CODE], best))
    if len(rows) > 1:
        resistor, capacitor, beta, cutoff, best = (np.array(column) for column in zip(*rows))
        lines += [f"process_rppd_sigma_pct = {100 * resistor.std(ddof=1):.4g}",
                  f"process_cap_sigma_pct = {100 * capacitor.std(ddof=1):.4g}",
                  f"process_beta_sigma_pct = {100 * beta.std(ddof=1):.4g}",
                  f"process_cutoff_sigma_pct = {100 * cutoff.std(ddof=1) / cutoff.mean():.4g}",
                  f"process_best_code_min = {best.min()}",
                  f"process_best_code_max = {best.max()}"]
    return lines


def law_lines(law, prefix):
    """The parts' law bend, gain tilt, mid-code gain and mean untrimmed cutoff at 27 C and 3.3 V."""
    lines = []
    for name, values, unit in (("law_bend", law.bend, ""), ("gain_tilt", law.tilt, ""),
                               ("gain16", law.gain[:, MID_CODE], "_db")):
        mean, sigma = _statistic(values)
        lines += [f"{prefix}{name}_mean{unit} = {mean:.4g}", f"{prefix}{name}_sigma{unit} = {sigma:.4g}"]
    lines.append(f"{prefix}untrimmed_cutoff_mean_mhz = {law.cutoff[:, MID_CODE].mean():.5g}")
    return lines


def prefix_of(population):
    return "" if population == "process" else f"{population}_"


def code_error_cost_pct(law, codes, best):
    """How much farther from the target each part's code puts its 27 C cutoff than its best code does, in
    per cent on a log scale; zero where the code is the best one or the part has none."""
    target = production.TARGET_MHZ
    return np.array([0.0 if code is None or code == other else
                     100 * (abs(math.log(row[code] / target)) - abs(math.log(row[other] / target)))
                     for row, code, other in zip(law.cutoff, codes, best)])


def figures(parts, trims, results, best, population, law):
    """Lines that report each set's codes, cutoffs, drift and yield, and the trim's code errors."""
    prefix = prefix_of(population)
    lines = []
    for name, codes in trims.items():
        cutoffs = results[name]
        label = prefix + ("" if name == "trimmed" else f"{name}_")
        kept = ~np.isnan(cutoffs).any(axis=1)
        chosen = [codes[part.index] for part in parts if codes[part.index] is not None]
        lines.append(f"# {prefix}{name} codes: " +
                     ", ".join(f"{code} ({chosen.count(code)})" for code in sorted(set(chosen))))
        if kept.any():
            for column, (temp, vdd) in enumerate(conditions()):
                lines.append(f"# {prefix}{name} at {temp:g} C, {vdd:g} V: {cutoffs[kept, column].min():.4f} to "
                             f"{cutoffs[kept, column].max():.4f} MHz")
            failed = [(part, row) for part, row, good in zip(parts, cutoffs, kept) if good and not passes(row[None])[0]]
            for part, row in failed[:10]:
                lines.append(f"# {prefix}{name} part {part.index} (process {process_of(population, part)}) "
                             f"at code {codes[part.index]} fails: {row.min():.4f} to {row.max():.4f} MHz")
            lines.append(f"{label}cutoff_min_mhz = {cutoffs[kept].min():.6g}")
            lines.append(f"{label}cutoff_max_mhz = {cutoffs[kept].max():.6g}")
        if kept.sum() > 1:
            for temp in (TEMPERATURES[0], TEMPERATURES[-1]):
                for vdd in SUPPLIES:
                    mean, sigma = _statistic(drift_pct(cutoffs[kept], temp, vdd))
                    lines.append(f"# {prefix}{name} drift from {TEST_TEMP:g} to {temp:g} C at {vdd:g} V: mean "
                                 f"{mean:+.3f} %, sigma {sigma:.3f} %")
            for side, temp in (("cold", TEMPERATURES[0]), ("hot", TEMPERATURES[-1])):
                mean, sigma = _statistic(drift_pct(cutoffs[kept], temp))
                lines += [f"{label}drift_{side}_mean_pct = {mean:.4g}", f"{label}drift_{side}_sigma_pct = {sigma:.4g}"]
            at = cutoffs[kept, conditions().index((TEST_TEMP, TEST_VDD))]
            lines.append(f"{label}spread_pct = {100 * at.std(ddof=1) / at.mean():.4g}")
        else:
            lines.append(f"# fewer than two {prefix}{name} parts, so their drift and spread have no sigma")
        lines.append(f"{label}yield_pct = {100 * passes(cutoffs).mean():.4g}")
        lines.append(f"{label}yield_narrow_pct = {100 * passes(cutoffs, NARROW_BAND_MHZ).mean():.4g}")
    trimmed = trims["trimmed"]
    cost = code_error_cost_pct(law, [trimmed[part.index] for part in parts], best)
    wrong = [(part, best[row], cost[row]) for row, part in enumerate(parts)
             if trimmed[part.index] is not None and best[row] != trimmed[part.index]]
    for part, code, extra in wrong[:10]:
        lines.append(f"# {prefix}part {part.index} trimmed to code {trimmed[part.index]}, best code {code}, "
                     f"{extra:.3f} % farther from the target at 27 C")
    lines.append(f"{prefix}code_error_parts = {len(wrong)}")
    lines.append(f"{prefix}code_error_worst_pct = {cost.max():.4g}")
    return lines


# data file

LAW_COLUMNS = ("law_bend", "gain_tilt")
SETS = ("untrimmed", "trimmed", "reference")


def table_rows(parts, trims, refusals, results, law, population):
    rows = []
    for row, part in enumerate(parts):
        refusal = refusals.get(part.index)
        rows.append((part.index, process_of(population, part), trims["trimmed"][part.index],
                     refusal.reason if refusal else "", trims["reference"][part.index], law.bend[row], law.tilt[row],
                     *(results[name][row] for name in SETS)))
    return rows


def columns():
    names = [condition_name(temp, vdd) for temp, vdd in conditions()]
    return (["part", "process", "code", "refused", "reference_code", *LAW_COLUMNS]
            + [f"{kind}_mhz_{name}" for kind in SETS for name in names])


def _fields(values):
    return ["" if math.isnan(value) else f"{value:.6f}" for value in values]


def write_table(path, rows):
    """rows: (part, process, code or None, refusal or '', reference code, law bend, gain tilt, and the
    untrimmed, trimmed and reference cutoffs)."""
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(columns())
        for part, process, code, refused, reference, bend, tilt, untrimmed, trimmed, best in rows:
            writer.writerow([part, process, "" if code is None else code, refused, reference, f"{bend:.6f}",
                             f"{tilt:.6f}", *_fields(untrimmed), *_fields(trimmed), *_fields(best)])


def read_table(path, parts=PARTS, draws=PROCESS_DRAWS):
    """The population's data file, checked: every part once, a code or a refusal, every cutoff a number."""
    try:
        with open(path, newline="") as handle:
            table = list(csv.reader(handle))
    except OSError as error:
        raise PopulationError(f"cannot read {path}: {error}") from None
    if not table or table[0] != columns():
        raise PopulationError(f"{path}: the header is not {','.join(columns())}")
    count = len(conditions())
    first = 7
    rows = []
    for number, row in enumerate(table[1:], 2):
        if len(row) != len(columns()):
            raise PopulationError(f"{path}, line {number}: {len(row)} fields, not {len(columns())}")
        untrimmed, trimmed = row[first:first + count], row[first + count:first + 2 * count]
        best = row[first + 2 * count:]
        try:
            part, process = int(row[0]), int(row[1])
            code = int(row[2]) if row[2] else None
            reference = int(row[4])
            bend, tilt = float(row[5]), float(row[6])
            values = [float(value) for value in untrimmed + best + (trimmed if code is not None else [])]
        except ValueError:
            raise PopulationError(f"{path}, line {number}: a field is not a number") from None
        if (code is None) == (not row[3]):
            raise PopulationError(f"{path}, line {number}: a part has either a code or a refusal")
        if not all(0 <= value < CODES for value in (reference, code if code is not None else 0)):
            raise PopulationError(f"{path}, line {number}: a code lies outside 0 to {CODES - 1}")
        if not 0 <= process <= draws:
            raise PopulationError(f"{path}, line {number}: process {process} is not one of 0 to {draws}")
        if code is None and any(trimmed):
            raise PopulationError(f"{path}, line {number}: a refused part has trimmed cutoffs")
        if not all(math.isfinite(value) and value > 0 for value in values):
            raise PopulationError(f"{path}, line {number}: a cutoff is not a positive number")
        if not (math.isfinite(bend) and math.isfinite(tilt)):
            raise PopulationError(f"{path}, line {number}: the law bend or gain tilt is not a number")
        rows.append((part, process, code, row[3], reference, bend, tilt, [float(value) for value in untrimmed],
                     None if code is None else [float(value) for value in trimmed], [float(value) for value in best]))
    if [row[0] for row in rows] != list(range(1, parts + 1)):
        raise PopulationError(f"{path}: the parts are not 1 to {parts}, each once")
    return rows
