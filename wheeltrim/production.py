"""Production trim of the cutoff from one tone read at the codes that the procedure asks for."""

from __future__ import annotations

import math
from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq, least_squares

from wheeltrim.dac import CODES, KMID, RATIO, tap_k

MID_CODE = (CODES - 1) / 2  # tap_k(MID_CODE) == KMID
DB = 20 / math.log(10)

# tester program
TARGET_MHZ = 2.008
TONE_MHZ = 0.5
FIRST_CODES = (0, 8, 16, 24, 31)
MAX_PASSES = 3
HALF_STEP = math.log(RATIO) / 2

# The replica carries its current at k*vref, where its own third-order term lowers its Gm, so the pole
# frequency moves a little less than 1/k at the high-k (low) codes. The coefficient is in 1/V^2 of
# k*vref. What the replica's compression leaves of the design's law is in Nominal.law.
VREF = 1.0
COMPRESSION = 0.017

# reading accuracy
READING_DB_RMS = 0.003
READING_DEG_RMS = 0.02


@dataclass(frozen=True)
class Nominal:
    """The design's own response at one process corner at 27 C and 3.3 V.

    Each quantity is a line in kappa = k(code)/KMID - 1, from the lagged biquad fitted to every code's own
    .ac response with the gain held at the 1 kHz gain: the pole frequency at MID_CODE, Q, the lag, the 1 kHz
    gain in dB, the bend of ln f0 beyond pole_mhz, and the log error of the lagged biquad's -3 dB point.
    """

    f0_mhz: float
    q: tuple[float, float]
    lag: tuple[float, float]
    gain_db: tuple[float, float]
    law: float
    bias: float


# Nominal extracted filter at ss with slow passives, tt, and ff with fast passives (see the production trim
# notes, section Design shape). A part is placed between them by its own pole frequency.
DESIGN = (
    Nominal(1.58108, (0.70694, 0.00064), (0.0298, 0.00236), (-0.03708, -0.01135), 0.00292, 0.00118),
    Nominal(1.86827, (0.71666, 0.00079), (0.03338, 0.00228), (-0.03881, -0.0102), 0.00052, 0.00111),
    Nominal(2.24238, (0.7283, 0.00102), (0.0377, 0.0022), (-0.04067, -0.00918), -0.00218, 0.00097),
)

# A part's own offsets move its gain, Q and pole frequency about the nominal by an amount that scales as
# 1/Vprog, which goes as k. Sigmas of each deviation at mid-code, from transistor mismatch samples at tt.
GAIN_DEVIATION = 0.0034  # relative, of the passband gain (G1 against G2)
Q_DEVIATION = 0.0028  # relative, of Q (G2 and G3 against G4)
LAW_DEVIATION = 0.0084  # of ln f0 per unit kappa (cells against the replica)
# What the offsets leave of the nominal gain and Q (the cells' beta mismatch, the nominal's own error)
NOMINAL_GAIN_DB = 0.006
NOMINAL_Q = 0.0006

# residual limit, in units of the reading accuracy and model tolerance together
MODEL_DB_RMS = 0.01
MODEL_DEG_RMS = 0.06
MAX_RESIDUAL = 3.0
MAX_PULL = 4.0  # largest prior term, in sigmas, of a part that still looks like the design

# reading checks
MIN_CODES = 4
MIN_SPAN = 16
TONE_PEAK = 0.2  # peak differential volts, as FULL_SCALE
FULL_SCALE = 0.4
MIN_TONE_DB = -20.0
STILL = 5.0  # in units of the reading accuracy
LAW_TOLERANCE = 0.4 * math.log(RATIO)
LAG = 0.0334  # design lag at tt, for the law check's plain fit


class TrimRefused(ValueError):
    """The readings give no trustworthy code. ``reason`` is one of REASONS."""

    REASONS = ("too_few_codes", "missing_tone", "clipped", "no_code_response", "code_law", "not_biquad",
               "unlike_design", "out_of_reach")

    def __init__(self, reason, message):
        assert reason in self.REASONS, reason
        super().__init__(f"{reason}: {message}")
        self.reason = reason


@dataclass(frozen=True)
class Reading:
    """One code's reading of the tone: output over input as gain and phase, and the output's peak level."""

    code: int
    gain_db: float
    phase_deg: float
    peak: float  # output tone, peak differential volts


@dataclass(frozen=True)
class Fit:
    nominal_gain_db: float  # the part's nominal passband gain, at kappa = 0 without its offsets
    nominal_q: float
    f0_mhz: float  # pole frequency at MID_CODE
    gain_deviation: float
    q_deviation: float
    law_deviation: float
    residual: float  # rms of the readings' errors, in units of the reading accuracy
    departure: float  # the same, in units of the reading accuracy and model tolerance together
    pull: float  # largest prior term, in sigmas


@dataclass(frozen=True)
class Trim:
    code: int
    gain_db: float  # passband gain at the code
    q: float
    f0_mhz: tuple[float, ...]  # pole frequency of every code 0..31
    f3_mhz: tuple[float, ...]  # predicted -3 dB point of every code 0..31
    residual: float
    codes: tuple[int, ...]  # the codes read


def kappa(code):
    return tap_k(np.asarray(code, dtype=float), KMID, RATIO) / KMID - 1


def pole_mhz(f0_mid_mhz, code, ratio=RATIO, compression=COMPRESSION):
    """Pole frequency at a code: Gm, and so f0, is proportional to 1/k(code), less the replica's compression."""
    k = tap_k(np.asarray(code, dtype=float), KMID, ratio)
    mid = KMID * (1 - compression * (KMID * VREF) ** 2)
    return f0_mid_mhz * mid / (k * (1 - compression * (k * VREF) ** 2))


def response(tone_mhz, gain_db, f0_mhz, q, lag=LAG):
    """Complex ratio at the tone of the biquad whose four cells each lag by ``lag`` at f0."""
    x = tone_mhz / np.asarray(f0_mhz, dtype=float)
    cell = 1 / (1 + 1j * x * lag)
    return 10 ** (gain_db / 20) * cell * cell / (cell * cell - x * x + 1j * x * cell / q)


def f3_over_f0(q, lag=LAG):
    """-3 dB point over the pole frequency, found on the lagged response."""
    def excess(x):
        return abs(complex(response(x, 0.0, 1.0, q, lag))) ** 2 - 0.5
    return brentq(excess, 0.05, 20.0, xtol=1e-14, rtol=1e-15)


def nominal(f0_mhz, design=DESIGN):
    """The design's nominal at a pole frequency, interpolated on log f0 between the corners and held beyond."""
    at = math.log(f0_mhz)
    corners = [math.log(item.f0_mhz) for item in design]

    def line(values):
        return tuple(float(np.interp(at, corners, [value[index] for value in values])) for index in range(2))

    return Nominal(f0_mhz, line([item.q for item in design]), line([item.lag for item in design]),
                   line([item.gain_db for item in design]),
                   float(np.interp(at, corners, [item.law for item in design])),
                   float(np.interp(at, corners, [item.bias for item in design])))


def moved(by, design=DESIGN):
    """The design shape with every corner moved by ``by``, another part's Nominal less the typical corner's.

    A model of the filter whose own typical shape differs from the transistors' is read with this.
    """
    typical = design[len(design) // 2]

    def shift(pair, mine, theirs):
        return tuple(value + new - old for value, new, old in zip(pair, mine, theirs))

    return tuple(Nominal(item.f0_mhz * by.f0_mhz / typical.f0_mhz, shift(item.q, by.q, typical.q),
                         shift(item.lag, by.lag, typical.lag), shift(item.gain_db, by.gain_db, typical.gain_db),
                         item.law + by.law - typical.law, item.bias + by.bias - typical.bias) for item in design)


def _wrap(degrees):
    return (np.asarray(degrees) + 180.0) % 360.0 - 180.0


def shape(parameters, codes, design=DESIGN):
    """(gain in dB, pole frequency, Q, lag) at each code, and the nominal there, for fit parameters
    (nominal gain, nominal Q, log f0 at MID_CODE, gain, Q and law deviations)."""
    gain, q, log_f0, gain_deviation, q_deviation, law_deviation = parameters
    here = nominal(math.exp(log_f0), design)
    bend = kappa(codes)
    scale = 1 + bend  # 1/Vprog, relative to mid-code
    gains = gain + here.gain_db[1] * bend + DB * gain_deviation * scale
    qs = q + here.q[1] * bend + q * q_deviation * scale
    poles = pole_mhz(math.exp(log_f0), codes) * np.exp((here.law + law_deviation) * bend)
    lags = here.lag[0] + here.lag[1] * bend
    return gains, poles, qs, lags, here


def fit(readings, tone_mhz=TONE_MHZ, design=DESIGN):
    """The part's nominal gain, Q, pole frequency and its three deviations, by least squares on every reading
    with the design's spread as prior."""
    codes = np.array([r.code for r in readings], dtype=float)
    gains = np.array([r.gain_db for r in readings])
    phases = np.array([r.phase_deg for r in readings])

    # Start at the nominal whose pole frequency the phase of the middle reading gives, or at the end of
    # the search range nearest it; the residual and prior gates judge a part that lies beyond.
    middle = int(np.argmin(np.abs(codes - MID_CODE)))

    def excess(f0):
        here = nominal(f0, design)
        h = response(tone_mhz, 0.0, pole_mhz(f0, codes[middle]), here.q[0], here.lag[0])
        return math.degrees(np.angle(h)) - _wrap(phases[middle])

    low, high = tone_mhz / 1.8, tone_mhz / 0.15
    if excess(low) > 0:
        start_f0 = low
    elif excess(high) < 0:
        start_f0 = high
    else:
        start_f0 = brentq(excess, low, high)
    start_design = nominal(start_f0, design)
    start = [start_design.gain_db[0], start_design.q[0], math.log(start_f0), 0.0, 0.0, 0.0]

    def errors(parameters):
        gain, pole, q, lag, _ = shape(parameters, codes, design)
        h = response(tone_mhz, gain, pole, q, lag)
        return 20 * np.log10(np.abs(h)) - gains, _wrap(np.degrees(np.angle(h)) - phases)

    def priors(parameters):
        gain, q, log_f0, gain_deviation, q_deviation, law_deviation = parameters
        here = nominal(math.exp(log_f0), design)
        return np.array([(gain - here.gain_db[0]) / NOMINAL_GAIN_DB, (q - here.q[0]) / NOMINAL_Q,
                         gain_deviation / GAIN_DEVIATION, q_deviation / Q_DEVIATION, law_deviation / LAW_DEVIATION])

    def residuals(parameters):
        gain_error, phase_error = errors(parameters)
        return np.concatenate([gain_error / READING_DB_RMS, phase_error / READING_DEG_RMS, priors(parameters)])

    solution = least_squares(residuals, start, x_scale="jac", xtol=1e-12, ftol=1e-12)
    if not solution.success or not np.all(np.isfinite(solution.x)):
        raise TrimRefused("not_biquad", f"the fit did not converge: {solution.message}")
    gain_error, phase_error = errors(solution.x)
    count = 2 * len(readings)
    wide_db, wide_deg = math.hypot(READING_DB_RMS, MODEL_DB_RMS), math.hypot(READING_DEG_RMS, MODEL_DEG_RMS)
    departure = np.sum((gain_error / wide_db) ** 2) + np.sum((phase_error / wide_deg) ** 2)
    plain = np.sum((gain_error / READING_DB_RMS) ** 2) + np.sum((phase_error / READING_DEG_RMS) ** 2)
    values = [float(value) for value in solution.x]
    return Fit(nominal_gain_db=values[0], nominal_q=values[1], f0_mhz=math.exp(values[2]),
               gain_deviation=values[3], q_deviation=values[4], law_deviation=values[5],
               residual=math.sqrt(plain / count), departure=math.sqrt(departure / count),
               pull=float(np.max(np.abs(priors(solution.x)))))


def predict(result, design=DESIGN):
    """Pole frequency, -3 dB point, gain and Q of every code from a Fit."""
    parameters = (result.nominal_gain_db, result.nominal_q, math.log(result.f0_mhz), result.gain_deviation,
                  result.q_deviation, result.law_deviation)
    codes = np.arange(CODES)
    gains, poles, qs, lags, here = shape(parameters, codes, design)
    f3 = np.array([pole * f3_over_f0(q, lag) for pole, q, lag in zip(poles, qs, lags)]) * math.exp(-here.bias)
    return poles, f3, gains, qs


def law_fit(readings, tone_mhz=TONE_MHZ):
    """Plain lagged biquad with the ratio per code left free: (ratio, rms departure), for the law checks."""
    codes = np.array([r.code for r in readings], dtype=float)
    gains = np.array([r.gain_db for r in readings])
    phases = np.array([r.phase_deg for r in readings])
    cot = 1 / np.tan(np.radians(np.clip(-_wrap(phases) % 360, 1.0, 179.0)))
    x = (-cot / 0.72 + np.sqrt((cot / 0.72) ** 2 + 4)) / 2
    slope, log_mid = np.polyfit(codes - MID_CODE, np.log(tone_mhz / x), 1)
    start = [0.0, log_mid, 0.72, float(np.clip(slope, -0.49, 0.49))]

    def errors(p):
        h = response(tone_mhz, p[0], np.exp(p[1] + (codes - MID_CODE) * p[3]), p[2])
        return 20 * np.log10(np.abs(h)) - gains, _wrap(np.degrees(np.angle(h)) - phases)

    def residuals(p):
        gain_error, phase_error = errors(p)
        return np.concatenate([gain_error / READING_DB_RMS, phase_error / READING_DEG_RMS])

    solution = least_squares(residuals, start, bounds=([-20.0, -np.inf, 0.2, -0.5], [20.0, np.inf, 5.0, 0.5]),
                             x_scale="jac")
    if not solution.success or not np.all(np.isfinite(solution.x)):
        raise TrimRefused("not_biquad", f"the law check's fit did not converge: {solution.message}")
    gain_error, phase_error = errors(solution.x)
    wide_db, wide_deg = math.hypot(READING_DB_RMS, MODEL_DB_RMS), math.hypot(READING_DEG_RMS, MODEL_DEG_RMS)
    departure = np.sum((gain_error / wide_db) ** 2) + np.sum((phase_error / wide_deg) ** 2)
    return math.exp(solution.x[3]), math.sqrt(departure / max(2 * len(readings) - 4, 1))


def _check(readings, tone_peak, full_scale):
    codes = [r.code for r in readings]
    if len(set(codes)) != len(codes):
        raise TrimRefused("too_few_codes", f"a code is read twice: {codes}")
    if len(codes) < MIN_CODES or max(codes) - min(codes) < MIN_SPAN:
        raise TrimRefused("too_few_codes", f"codes {codes}: need {MIN_CODES} or more spread over "
                                           f"{MIN_SPAN} codes or more")
    if any(code not in range(CODES) for code in codes):
        raise TrimRefused("too_few_codes", f"codes {codes} are not all within 0 to {CODES - 1}")
    floor = tone_peak * 10 ** (MIN_TONE_DB / 20)
    for r in readings:
        values = (r.gain_db, r.phase_deg, r.peak)
        if any(v is None or not math.isfinite(v) for v in values):
            raise TrimRefused("missing_tone", f"no reading at code {r.code}: {values}")
        if r.peak < floor or r.gain_db < MIN_TONE_DB:
            raise TrimRefused("missing_tone", f"tone at code {r.code} read at {r.peak:.4g} V peak, "
                                              f"{r.gain_db:.2f} dB, below {MIN_TONE_DB:g} dB of the input")
        if r.peak >= full_scale:
            raise TrimRefused("clipped", f"tone at code {r.code} peaks at {r.peak:.4g} V, full scale "
                                         f"is {full_scale:g} V")


def next_codes(readings, tone_mhz=TONE_MHZ, target_mhz=TARGET_MHZ, tone_peak=TONE_PEAK, full_scale=FULL_SCALE,
               design=DESIGN):
    """The codes the tester must still read before ``choose`` decides; empty when the readings suffice.

    The first pass reads FIRST_CODES. Each later pass reads the candidate code and its two neighbours,
    until the code chosen from every reading so far has both neighbours read, or MAX_PASSES passes are done.
    """
    read = {r.code for r in readings}
    missing = tuple(code for code in FIRST_CODES if code not in read)
    if missing:
        return missing
    if _passes(readings) >= MAX_PASSES:
        return ()
    code = _decide(readings, tone_mhz, target_mhz, tone_peak, full_scale, design).code
    return tuple(c for c in (code - 1, code, code + 1) if 0 <= c < CODES and c not in read)


def _passes(readings):
    extra = len({r.code for r in readings} - set(FIRST_CODES))
    return 1 + math.ceil(extra / 3)


def trim(read, tone_mhz=TONE_MHZ, target_mhz=TARGET_MHZ, tone_peak=TONE_PEAK, full_scale=FULL_SCALE, design=DESIGN):
    """The tester's program: ``read(codes)`` returns a Reading of the tone at each code, pass by pass."""
    readings = []
    while codes := next_codes(readings, tone_mhz, target_mhz, tone_peak, full_scale, design):
        readings += read(codes)
    return choose(readings, tone_mhz, target_mhz, tone_peak, full_scale, design)


def choose(readings, tone_mhz=TONE_MHZ, target_mhz=TARGET_MHZ, tone_peak=TONE_PEAK, full_scale=FULL_SCALE,
           design=DESIGN):
    """The code whose predicted -3 dB point lies nearest ``target_mhz`` on a log scale, as a Trim.

    Every code that ``next_codes`` asks for must be read first.
    """
    wanted = next_codes(readings, tone_mhz, target_mhz, tone_peak, full_scale, design)
    if wanted:
        raise TrimRefused("too_few_codes", f"codes {list(wanted)} are still to be read")
    return _decide(readings, tone_mhz, target_mhz, tone_peak, full_scale, design)


def _decide(readings, tone_mhz, target_mhz, tone_peak, full_scale, design):
    readings = sorted(readings, key=lambda r: r.code)
    _check(readings, tone_peak, full_scale)

    gains = [r.gain_db for r in readings]
    phases = [r.phase_deg for r in readings]
    if (max(gains) - min(gains) < STILL * READING_DB_RMS
            and np.ptp(_wrap(np.array(phases) - phases[0])) < STILL * READING_DEG_RMS):
        raise TrimRefused("no_code_response", "the readings are the same at every code")

    result = fit(readings, tone_mhz, design)
    if result.departure > MAX_RESIDUAL or result.pull > MAX_PULL:
        # A plain fit with a free ratio tells a wrong law of the DAC from a wrong shape of the part.
        ratio, plain = law_fit(readings, tone_mhz)
        if plain <= MAX_RESIDUAL and abs(math.log(ratio)) < LAW_TOLERANCE:
            raise TrimRefused("no_code_response", f"the pole frequency moves {ratio:.5f} times per code")
        if plain <= MAX_RESIDUAL and abs(math.log(ratio / RATIO)) > LAW_TOLERANCE:
            raise TrimRefused("code_law", f"the pole frequency moves {ratio:.5f} times per code, "
                                          f"the DAC's law is {RATIO}")
        if result.departure > MAX_RESIDUAL:
            raise TrimRefused("not_biquad", f"rms residual {result.departure:.1f} times the reading accuracy and "
                                            f"model tolerance together (at most {MAX_RESIDUAL:g})")
        raise TrimRefused("unlike_design", f"the part's gain, Q or code law lies {result.pull:.1f} sigma from "
                                           f"the design's (at most {MAX_PULL:g})")

    poles, f3, gains, qs = predict(result, design)
    if math.log(f3[0] / target_mhz) > HALF_STEP or math.log(target_mhz / f3[-1]) > HALF_STEP:
        raise TrimRefused("out_of_reach", f"target {target_mhz} MHz outside the reach {f3[0]:.4f} to "
                                          f"{f3[-1]:.4f} MHz")
    code = min(range(CODES), key=lambda c: abs(math.log(f3[c] / target_mhz)))
    return Trim(code=code, gain_db=float(gains[code]), q=float(qs[code]), f0_mhz=tuple(float(v) for v in poles),
                f3_mhz=tuple(float(v) for v in f3), residual=result.residual,
                codes=tuple(r.code for r in readings))


def add_noise(readings, rng, db_rms=None, deg_rms=None):
    """The readings with Gaussian reading noise added, from a numpy Generator or a seed.

    The gain error also scales the output peak, as it would on a tester.
    """
    rng = np.random.default_rng(rng)
    db_rms = READING_DB_RMS if db_rms is None else db_rms
    deg_rms = READING_DEG_RMS if deg_rms is None else deg_rms
    noisy = []
    for r in readings:
        db, deg = rng.normal(0.0, db_rms), rng.normal(0.0, deg_rms)
        noisy.append(Reading(r.code, r.gain_db + db, r.phase_deg + deg, r.peak * 10 ** (db / 20)))
    return noisy
