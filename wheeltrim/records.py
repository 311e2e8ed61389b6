"""Long records on the Verilog-A model, the transistor points they are checked against, and their data files."""

from __future__ import annotations

import copy
import importlib.util
import math
import subprocess
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from . import blocks, model, production, sim, spectrum, trim

DATA = sim.ROOT / "build" / "records" / "data"
CONFIG = "records/records.toml"
WORKERS = 2  # ngspice runs at once, one thread each


class DataError(ValueError):
    """A data file of the records that is missing or cannot be read."""


def _thd_bench():
    # The transistor points must be run exactly as the thd testbench runs them, so its deck and timing
    # are taken from the testbench itself.
    path = sim.ROOT / "benches" / "thd.py"
    loader = importlib.util.spec_from_file_location("thd_bench", path)
    module = importlib.util.module_from_spec(loader)
    loader.loader.exec_module(module)
    return module


THD = _thd_bench()
FUNDAMENTAL = THD.FUNDAMENTAL
PERIOD = THD.PERIOD

# The model decks include no corner header, so the transient takes the sign-off's tolerance and
# method here. A far tighter reltol (1e-7) was tried and left spurs at multiples of half the tone near
# -136 dB, where these options leave every bin between the harmonics below -190 dB.
MODEL_OPTIONS = ".option reltol=1e-4 method=gear"


# runs

def parallel(function, items):
    """function over items on WORKERS threads, results in order; the first failure is raised."""
    with ThreadPoolExecutor(WORKERS) as pool:
        return list(pool.map(function, items))


def subfolder(corner, name):
    """A copy of the corner whose runs go into a folder of their own, so that wrdata files do not clash."""
    moved = copy.copy(corner)
    moved.folder = corner.folder / name
    moved.folder.mkdir(parents=True, exist_ok=True)
    return moved


def model_deck(values, code, body, amplitude=0.0):
    """The model between the testbench's driver and ADC load, driven by a differential sine of this peak."""
    lines = ["* wheeltrim model transient", model.card("wheeltrim", values),
             f"Vcm vcm 0 {blocks.VCM}",
             f"Vip drv_p2 vcm dc 0 sin(0 {amplitude / 2:.10g} {FUNDAMENTAL:g} 0 0 0)",
             f"Vin drv_n2 vcm dc 0 sin(0 {-amplitude / 2:.10g} {FUNDAMENTAL:g} 0 0 0)",
             *model.fixture_lines(),
             f"Nfilter inp inn outp outn vcm wheeltrim code={code}",
             MODEL_OPTIONS, body, ".end", ""]
    return "\n".join(lines)


def timing(periods=None):
    """Step, start and stop of the thd testbench's transient, with its own or another record length."""
    periods = THD.RECORD_PERIODS if periods is None else periods
    step = PERIOD / THD.SAMPLES
    start = THD.SETTLE_PERIODS * PERIOD
    return step, start, start + periods * PERIOD


def model_gains(corner, values, code, name):
    """Passband gain (1 kHz, dB), -3 dB point (MHz) and gain at the tone (linear) of one model card."""
    log = sim.run(corner, f"{name}_ac", model.ac_deck(values, code, trim.AC_BODY))
    passband, cutoff = sim.values(log, "gain_1k", "cutoff_mhz")
    (tone,) = sim.values(sim.run(corner, f"{name}_tone", model.ac_deck(values, code, THD.GAIN_BODY)), "gain_200k")
    return passband, cutoff, tone


def model_record(corner, values, code, amplitude, name, periods=None):
    """A settled transient of the model at this differential input peak: (time, differential output)."""
    run = subfolder(corner, name)
    step, start, stop = timing(periods)
    sim.run(run, "thd", model_deck(values, code, THD.tran_body(step, stop, start), amplitude))
    time, columns = spectrum.read_record(run.folder / "thd.dat")
    return time, columns["vout"]


def transistor_record(corner, code, amplitude, name):
    """The same transient on the whole transistor filter, with the thd testbench's deck."""
    run = subfolder(corner, name)
    step, start, stop = timing()
    params = {"code": code, "amp1": f"{amplitude:.8g}", "freq1": FUNDAMENTAL}
    sim.run(run, "thd", sim.deck(run, THD.tran_body(step, stop, start), params=params), minutes=40)
    time, columns = spectrum.read_record(run.folder / "thd.dat")
    return time, columns["vout"]


def transistor_tone_gain(corner, code):
    log = sim.run(corner, "transistor_tone", sim.deck(corner, THD.GAIN_BODY, params={"code": code}))
    (gain,) = sim.values(log, "gain_200k")
    return gain


# trim on the model

def model_trim(corner, report=print):
    """(code, how it was found) at 27 C and 3.3 V: the production trim on the model's tone readings.

    One card at 27 C and 3.3 V serves every code read, and the readings get the same reading noise and
    seed as the transistor testbench's. Where the production procedure
    refuses the readings, the refusal is reported and the code is the one whose -3 dB point on the
    model lies nearest the production target, found as the sign-off's search found it before the
    production procedure.
    """
    card, _, _ = model.characterise(corner, trim.TEST_TEMP, trim.TEST_VDD, tag="_test")

    def reading(code):
        log = sim.run(corner, f"tone_code{code}", model.ac_deck(card, code, trim.TONE_BODY))
        gain, phase = sim.values(log, "gain_db", "phase_deg")
        return production.Reading(code, gain, phase, production.TONE_PEAK * 10 ** (gain / 20))

    rng = np.random.default_rng(trim.READING_SEED + int(corner.seed or 0))

    def read(codes):
        readings = production.add_noise(parallel(reading, codes), rng)
        for item in readings:
            report(f"# model tone: code {item.code} {item.gain_db:.4f} dB {item.phase_deg:.3f} deg")
        return readings

    try:
        result = production.trim(read)
    except production.TrimRefused as refusal:
        report(f"# model production trim refused: {refusal}")
        reason = refusal.reason
    else:
        report(f"# model fit: gain {result.gain_db:.4f} dB, Q {result.q:.4f}, residual {result.residual:.2f}, "
               f"predicted cutoff {result.f3_mhz[result.code]:.4f} MHz at code {result.code}")
        return result.code, "production trim on the model's tone readings"

    cutoffs = {}

    def cutoff(code):
        if code not in cutoffs:
            log = sim.run(corner, f"search_code{code}", model.ac_deck(card, code, trim.AC_BODY))
            (cutoffs[code],) = sim.values(log, "cutoff_mhz")
            report(f"# model search: code {code} cutoff {cutoffs[code]:.4f} MHz")
        return cutoffs[code]

    target = production.TARGET_MHZ
    low, high = 0, production.CODES - 1
    if not cutoff(low) < target < cutoff(high):
        raise model.ModelError(f"target {target} MHz outside the model's reach {cutoff(low):.4f} to "
                               f"{cutoff(high):.4f} MHz")
    while high - low > 1:
        guess = low + (high - low) * math.log(target / cutoff(low)) / math.log(cutoff(high) / cutoff(low))
        middle = min(max(round(guess), low + 1), high - 1)
        if cutoff(middle) < target:
            low = middle
        else:
            high = middle
    code = min((low, high), key=lambda item: abs(math.log(cutoff(item) / target)))
    return code, f"model's -3 dB point nearest {target} MHz (production trim refused: {reason})"


# measurements

def valid_swing(fitted, vprog):
    """The shape fit's valid swing at a Vprog, Vpp at a cell's input: the lower of the swept Vprog either side."""
    index = int(np.searchsorted(fitted.vprog, vprog))
    around = fitted.valid_swing[max(index - 1, 0):index + 1]
    return float(around.min())


def output_swing(input_swing, passband_db):
    """A swing at the first cell's input as the output swing that goes with it in the passband."""
    return input_swing * 10 ** (passband_db / 20)


def sine_harmonics(transfer, peak, orders=(3, 5), points=1024):
    """Harmonics of a static transfer (a callable) driven by a sine of this peak, dB relative to the fundamental."""
    phase = np.arange(points) * 2 * np.pi / points
    levels = np.abs(np.fft.rfft(transfer(peak * np.sin(phase))))
    return [20 * math.log10(max(levels[order], 1e-300) / levels[1]) for order in orders]


def bin_levels(record):
    """Frequency of each DFT bin above DC and its level in dB relative to the fundamental."""
    fundamental = record.amplitude(record.cycles[0])
    count = record.spectrum.size
    bins = np.arange(1, count)
    amplitudes = 2 * np.abs(record.spectrum[1:]) / record.values.size
    # A bin exactly at Nyquist holds a real amplitude, not half of one.
    if record.values.size % 2 == 0:
        amplitudes[-1] /= 2
    frequencies = bins / (record.values.size * record.step)
    # an empty bin is written as -300 dB, so that every level in a data file is finite
    levels = 20 * np.log10(np.maximum(amplitudes / fundamental, 1e-15))
    return frequencies, levels


def between_harmonics(record):
    """Power of each bin that holds neither DC nor a harmonic, relative to the fundamental's."""
    fundamental = record.amplitude(record.cycles[0])
    powers = (2 * np.abs(record.spectrum) / record.values.size) ** 2
    bins = np.arange(powers.size)
    keep = (bins > 0) & (bins % record.cycles[0] != 0)
    if record.values.size % 2 == 0:
        keep[-1] = False
    if not keep.any():
        raise spectrum.RecordError("the record has no bin between its harmonics")
    return powers[keep] / fundamental**2


def noise_floor(record):
    """Mean level of the bins between the harmonics, dB relative to the fundamental, a bin."""
    return 10 * math.log10(between_harmonics(record).mean())


# data files

def commit():
    """The commit of the working tree, marked when it has changes of its own."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=sim.ROOT, capture_output=True,
                              text=True, check=True).stdout.strip()
        changes = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=sim.ROOT,
                                 capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise DataError(f"cannot read the commit: {error}") from None
    return head + (" with local changes" if changes else "")


def about(bench, corner, source):
    return {"run": f"signoff sim {CONFIG} {bench} --corner {corner.name}", "corner": corner.name,
            "commit": commit(), "source": source}


def write_table(path, notes, names, rows):
    """A data file: '# key: value' lines, a line of column names and one line of numbers a row."""
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = [f"# {key}: {value}" for key, value in notes.items()]
    lines.append(",".join(names))
    for row in rows:
        if len(row) != len(names):
            raise DataError(f"{path}: a row of {len(row)} values under {len(names)} names")
        lines.append(",".join(f"{float(value):.10g}" for value in row))
    path.write_text("\n".join(lines) + "\n")


def read_table(path, names):
    """(notes, columns) of a data file, holding at least the named columns. Anything amiss raises DataError."""
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise DataError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise DataError(f"{path}: cannot read it ({error})") from None

    notes, lines = {}, []
    for number, line in enumerate(text.splitlines(), start=1):
        if line.startswith("#"):
            key, colon, value = line[1:].partition(":")
            if colon:
                notes[key.strip()] = value.strip()
        elif line.strip():
            lines.append((number, line.split(",")))
    if not lines:
        raise DataError(f"{path}: no column names")
    header = [name.strip() for name in lines[0][1]]
    missing = [name for name in names if name not in header]
    if missing:
        raise DataError(f"{path}: no column {', '.join(missing)}")
    if len(lines) < 2:
        raise DataError(f"{path}: column names but no rows")

    data = np.empty((len(lines) - 1, len(header)))
    for row, (number, fields) in enumerate(lines[1:]):
        if len(fields) != len(header):
            raise DataError(f"{path}: line {number} has {len(fields)} values under {len(header)} names")
        for column, field in enumerate(fields):
            try:
                value = float(field)
            except ValueError:
                raise DataError(f"{path}: line {number}: {field.strip()!r} is not a number") from None
            if not math.isfinite(value):
                raise DataError(f"{path}: line {number}: {field.strip()} is not finite")
            data[row, column] = value
    return notes, {name: data[:, header.index(name)] for name in header}
