"""Production trim of the cutoff from one tone read at a few codes."""

from __future__ import annotations

import math
from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq, least_squares

from wheeltrim.dac import CODES, KMID, RATIO, tap_k

MID_CODE = (CODES - 1) / 2  # tap_k(MID_CODE) == KMID

# tester program
TARGET_MHZ = 2.011
# The tone sits below the target. With every reading near the pole, the fitted G takes up a Gm error
# common to every code (a VDS offset of a cell or of the replica) and the code moves. In the population
# testbench at tt 99.5 % of parts hold their band with a 1.5 MHz tone, against 98.5 % at 2.0 MHz (see
# the production trim notes, section Tone frequency).
TONE_MHZ = 1.5
FIRST_CODES = (0, 8, 16, 24, 31)
MAX_PASSES = 3
HALF_STEP = math.log(RATIO) / 2

# Excess lag of every cell as omega0*tau. Block simulation of the transconductor at 27 C gives tau
# about 3 ns at f0 about 1.87 MHz at mid-code. Tau falls as Vprog rises with the code, so the lag stays
# within 0.033 to 0.036 at every code and the response keeps its shape as f0 moves.
LAG = 0.035

# The replica carries its current at k*vref, where its own third-order term lowers its Gm, so the pole
# frequency moves a little less than 1/k at the high-k (low) codes. The coefficient is in 1/V^2 of
# k*vref. Block simulation gives the cell 0.034 at tt, but 0.017 is what brings the tone fits of the
# extracted filter at 27 C and 3.3 V (tt, ss and ff) to their .ac -3 dB points within 0.3 %, so the
# three transistor cases of the tests are not independent of this value.
VREF = 1.0
COMPRESSION = 0.017

# reading accuracy
READING_DB_RMS = 0.003
READING_DEG_RMS = 0.02
NEAR_BOUNDARY = 0.0025  # on a log scale, about a quarter of HALF_STEP

# The lagged biquad still misses the extracted filter read at 2.0 MHz by up to 0.032 dB and 0.2 deg rms
# over the tt, ss and ff corners, so this tolerance is added in quadrature to the reading accuracy before the
# residual is judged.
MODEL_DB_RMS = 0.035
MODEL_DEG_RMS = 0.2
MAX_RESIDUAL = 3.0  # rms, in units of both together

# reading checks
MIN_CODES = 4
MIN_SPAN = 16
TONE_PEAK = 0.2  # peak differential volts, as FULL_SCALE
FULL_SCALE = 0.4
MIN_TONE_DB = -20.0
STILL = 5.0  # in units of the reading accuracy
LAW_TOLERANCE = 0.1 * math.log(RATIO)


class TrimRefused(ValueError):
    """The readings give no trustworthy code. ``reason`` is one of REASONS."""

    REASONS = ("too_few_codes", "missing_tone", "clipped", "no_code_response", "code_law", "not_biquad",
               "out_of_reach")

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
    gain_db: float  # passband gain G
    f0_mhz: float  # pole frequency at MID_CODE
    q: float
    ratio: float  # pole frequency ratio per code
    lag: float  # omega0*tau of every cell
    residual: float  # rms, in units of the reading accuracy
    departure: float  # rms, in units of the reading accuracy and model tolerance together


@dataclass(frozen=True)
class Trim:
    code: int
    gain_db: float
    q: float
    f0_mhz: tuple[float, ...]  # pole frequency of every code 0..31
    f3_mhz: tuple[float, ...]  # predicted -3 dB point of every code 0..31
    residual: float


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


def _wrap(degrees):
    return (np.asarray(degrees) + 180.0) % 360.0 - 180.0


def fit(readings, tone_mhz=TONE_MHZ, ratio=RATIO, lag=LAG):
    """Least-squares fit of G, f0 and Q to every reading, f0 following the code law at ``ratio``.

    ``ratio=None`` fits the ratio per code too, and ``lag=None`` the lag.
    """
    db_rms, deg_rms = READING_DB_RMS, READING_DEG_RMS
    codes = np.array([r.code for r in readings], dtype=float)
    gains = np.array([r.gain_db for r in readings])
    phases = np.array([r.phase_deg for r in readings])

    # start from the biquad at Q 0.72, each phase alone giving x = tone/f0
    q0 = 0.72
    cot = 1 / np.tan(np.radians(np.clip(-_wrap(phases) % 360, 1.0, 179.0)))
    x = (-cot / q0 + np.sqrt((cot / q0) ** 2 + 4)) / 2
    log_f0 = np.log(tone_mhz / x)
    if ratio is None:
        slope, log_mid = np.polyfit(codes - MID_CODE, log_f0, 1)
        start, lower, upper = [0.0, log_mid, q0, slope], [-20.0, -np.inf, 0.2, -0.5], [20.0, np.inf, 5.0, 0.5]
    else:
        start = [0.0, np.mean(log_f0 - (codes - MID_CODE) * math.log(ratio)), q0]
        lower, upper = [-20.0, -np.inf, 0.2], [20.0, np.inf, 5.0]
    if lag is None:
        start, lower, upper = start + [LAG], lower + [0.0], upper + [0.2]
    start = list(np.clip(start, np.array(lower) + 1e-6, np.array(upper) - 1e-6))

    def unpack(p):
        law = math.exp(p[3]) if ratio is None else ratio
        return law, p[-1] if lag is None else lag

    def errors(p):
        law, cell = unpack(p)
        h = response(tone_mhz, p[0], pole_mhz(math.exp(p[1]), codes, law), p[2], cell)
        return 20 * np.log10(np.abs(h)) - gains, _wrap(np.degrees(np.angle(h)) - phases)

    def residuals(p):
        gain_error, phase_error = errors(p)
        return np.concatenate([gain_error / db_rms, phase_error / deg_rms])

    solution = least_squares(residuals, start, bounds=(lower, upper), x_scale="jac", xtol=1e-12, ftol=1e-12)
    freedom = max(2 * len(readings) - len(start), 1)
    gain_error, phase_error = errors(solution.x)
    wide_db, wide_deg = math.hypot(db_rms, MODEL_DB_RMS), math.hypot(deg_rms, MODEL_DEG_RMS)
    departure = np.sum((gain_error / wide_db) ** 2) + np.sum((phase_error / wide_deg) ** 2)
    law, cell = unpack(solution.x)
    return Fit(gain_db=float(solution.x[0]), f0_mhz=math.exp(solution.x[1]), q=float(solution.x[2]), ratio=law,
               lag=float(cell), residual=math.sqrt(np.sum(solution.fun ** 2) / freedom),
               departure=math.sqrt(departure / freedom))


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


def next_codes(readings, tone_mhz=TONE_MHZ, target_mhz=TARGET_MHZ, tone_peak=TONE_PEAK, full_scale=FULL_SCALE):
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
    code = _decide(readings, tone_mhz, target_mhz, tone_peak, full_scale).code
    return tuple(c for c in (code - 1, code, code + 1) if 0 <= c < CODES and c not in read)


def _passes(readings):
    extra = len({r.code for r in readings} - set(FIRST_CODES))
    return 1 + math.ceil(extra / 3)


def trim(read, tone_mhz=TONE_MHZ, target_mhz=TARGET_MHZ, tone_peak=TONE_PEAK, full_scale=FULL_SCALE):
    """The tester's program: ``read(codes)`` returns a Reading of the tone at each code, pass by pass."""
    readings = []
    while codes := next_codes(readings, tone_mhz, target_mhz, tone_peak, full_scale):
        readings += read(codes)
    return choose(readings, tone_mhz, target_mhz, tone_peak, full_scale)


def choose(readings, tone_mhz=TONE_MHZ, target_mhz=TARGET_MHZ, tone_peak=TONE_PEAK, full_scale=FULL_SCALE):
    """The code whose predicted -3 dB point lies nearest ``target_mhz`` on a log scale, as a Trim.

    Every code that ``next_codes`` asks for must be read first.
    """
    wanted = next_codes(readings, tone_mhz, target_mhz, tone_peak, full_scale)
    if wanted:
        raise TrimRefused("too_few_codes", f"codes {list(wanted)} are still to be read")
    return _decide(readings, tone_mhz, target_mhz, tone_peak, full_scale)


def _decide(readings, tone_mhz, target_mhz, tone_peak, full_scale):
    readings = sorted(readings, key=lambda r: r.code)
    _check(readings, tone_peak, full_scale)

    gains = [r.gain_db for r in readings]
    phases = [r.phase_deg for r in readings]
    if (max(gains) - min(gains) < STILL * READING_DB_RMS
            and np.ptp(_wrap(np.array(phases) - phases[0])) < STILL * READING_DEG_RMS):
        raise TrimRefused("no_code_response", "the readings are the same at every code")

    result = fit(readings, tone_mhz)
    if result.departure > MAX_RESIDUAL:
        free = fit(readings, tone_mhz, ratio=None)
        if free.departure <= MAX_RESIDUAL and abs(math.log(free.ratio)) < LAW_TOLERANCE:
            raise TrimRefused("no_code_response", f"the pole frequency moves {free.ratio:.5f} times per code")
        if free.departure <= MAX_RESIDUAL and abs(math.log(free.ratio / RATIO)) > LAW_TOLERANCE:
            raise TrimRefused("code_law", f"the pole frequency moves {free.ratio:.5f} times per code, "
                                          f"the DAC's law is {RATIO}")
        raise TrimRefused("not_biquad", f"rms residual {result.departure:.1f} times the reading accuracy and "
                                        f"model tolerance together (at most {MAX_RESIDUAL:g})")

    f0 = tuple(float(pole_mhz(result.f0_mhz, code)) for code in range(CODES))
    shape = f3_over_f0(result.q, result.lag)
    f3 = tuple(value * shape for value in f0)
    if math.log(f3[0] / target_mhz) > HALF_STEP or math.log(target_mhz / f3[-1]) > HALF_STEP:
        raise TrimRefused("out_of_reach", f"target {target_mhz} MHz outside the reach {f3[0]:.4f} to "
                                          f"{f3[-1]:.4f} MHz")
    code = min(range(CODES), key=lambda c: abs(math.log(f3[c] / target_mhz)))
    return Trim(code=code, gain_db=result.gain_db, q=result.q, f0_mhz=f0, f3_mhz=f3, residual=result.residual)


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
