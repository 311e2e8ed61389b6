"""Production trim of the cutoff from one tone read at a few codes, as the tester runs it.

The tester holds the part at 27 C and 3.3 V, applies one sine tone at ``TONE_MHZ`` and, at each
code of ``TRIM_CODES``, reads the complex ratio of the output tone to the input tone (gain in dB
and phase in degrees) and the output tone's peak level. The filter is a biquad,

    H(s) = G w0^2 / (s^2 + s w0 / Q + w0^2),

whose pole frequency follows the DAC's tap law, f0(code) = f0(15.5) * KMID / tap_k(code), that
is RATIO per code. ``fit`` solves for G, f0 and Q together by least squares on the gain and phase
of every reading, each weighed by the reading accuracy. ``choose`` returns the code whose -3 dB
point (not f0: Q is not 0.707) lies nearest the target on a log scale, or refuses with
``TrimRefused`` when the readings cannot be trusted.

No simulator is called here; benches hand in the readings.
"""

from __future__ import annotations

import importlib.util
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares


def _dac_script():
    path = Path(__file__).resolve().parent.parent / "scripts" / "trim_dac_netlist.py"
    spec = importlib.util.spec_from_file_location("trim_dac_netlist", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


_DAC = _dac_script()
tap_k, KMID, RATIO, CODES = _DAC.tap_k, _DAC.KMID, _DAC.RATIO, _DAC.CODES  # CODES is the count, 32
MID_CODE = (CODES - 1) / 2  # tap_k(MID_CODE) == KMID

TARGET_MHZ = 2.011
# The tone sits at the target, so the part is read where its code is decided: a part that is not quite a
# biquad (cells with excess phase of their own) shows in the fit's residual and is refused, where a
# 1.0 MHz tone would read it without complaint and pick a code too high. On a perfect biquad 1.0 MHz
# would scatter a little less (0.04 % against 0.055 % rms). Codes spread over the whole range.
TONE_MHZ = 2.0
TRIM_CODES = (0, 8, 16, 24, 31)
# Half a code step on a log scale, about 1.07 %: the trim error of a perfect reading.
HALF_STEP = math.log(RATIO) / 2

# Reading accuracy the procedure needs, rms of each reading of the output-to-input ratio. At this
# accuracy the predicted -3 dB point scatters by about 0.055 % rms (at most 0.23 % in 1000 draws), so the
# code is the best one unless the target lies within NEAR_BOUNDARY of the half-step boundary between two
# codes, where it may be the neighbour. At twice these figures the -3 dB point errs by up to 0.43 %, and
# codes fall outside that band. The transistor testbench adds noise of this size with a fixed seed
# (add_noise).
READING_DB_RMS = 0.003
READING_DEG_RMS = 0.02
NEAR_BOUNDARY = 0.0025  # on a log scale, about a quarter of HALF_STEP

# Fewest codes read, and their least spread, so that G, f0 and Q are found with degrees of freedom left
# for the residual check.
MIN_CODES = 4
MIN_SPAN = 16
# Input tone and full scale, peak differential volts (full scale is 0.8 Vpp differential). The response
# at the tone is at most about +0.7 dB, so the output stays near half of full scale.
TONE_PEAK = 0.2
FULL_SCALE = 0.4
# Lowest gain the response can have at the tone anywhere in its reach is about -13 dB (a slow part at
# code 0, Q 0.68, G -0.5 dB); a tone read much lower than this is missing.
MIN_TONE_DB = -20.0
# Largest rms residual of the fit in units of the reading accuracy. Readings of a biquad at the stated
# accuracy give about 1; chi-square makes 3 rarer than one in a million with four or more codes.
MAX_RESIDUAL = 3.0
# Readings that move less than this many times the reading accuracy across all codes do not move.
STILL = 5.0
# Largest departure of a free fit's per-code ratio from RATIO, on a log scale, still taken as the law.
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
    ratio: float  # pole frequency ratio per code (RATIO unless fitted free)
    residual: float  # rms residual in units of the reading accuracy


@dataclass(frozen=True)
class Trim:
    code: int
    gain_db: float
    q: float
    f0_mhz: tuple[float, ...]  # pole frequency of every code 0..31
    f3_mhz: tuple[float, ...]  # predicted -3 dB point of every code 0..31
    residual: float


def f3_over_f0(q):
    """-3 dB point of the biquad over its pole frequency (1 at Q = 0.707 only)."""
    a = 1 - 1 / (2 * q * q)
    return math.sqrt(a + math.sqrt(a * a + 1))


def pole_mhz(f0_mid_mhz, code, ratio=RATIO):
    """Pole frequency at a code: Gm, and so f0, is proportional to 1/k(code)."""
    return f0_mid_mhz * KMID / tap_k(code, KMID, ratio)


def response(tone_mhz, gain_db, f0_mhz, q):
    """Complex ratio of the biquad at the tone, for one pole frequency or an array of them."""
    x = tone_mhz / np.asarray(f0_mhz, dtype=float)
    return 10 ** (gain_db / 20) / (1 - x * x + 1j * x / q)


def _wrap(degrees):
    return (np.asarray(degrees) + 180.0) % 360.0 - 180.0


def fit(readings, tone_mhz=TONE_MHZ, ratio=RATIO):
    """Least-squares fit of G, f0 and Q to every reading, f0 following the code law at ``ratio``.

    Each gain and phase error is weighed by READING_DB_RMS and READING_DEG_RMS. ``ratio=None`` fits
    the ratio per code too (used only to tell why a fit failed).
    """
    db_rms, deg_rms = READING_DB_RMS, READING_DEG_RMS
    codes = np.array([r.code for r in readings], dtype=float)
    gains = np.array([r.gain_db for r in readings])
    phases = np.array([r.phase_deg for r in readings])

    # Start: with Q near 0.72, each phase alone gives x = tone/f0 from x^2 + (c/Q) x - 1 = 0, c = cot(-phase).
    q0 = 0.72
    cot = 1 / np.tan(np.radians(np.clip(-_wrap(phases) % 360, 1.0, 179.0)))
    x = (-cot / q0 + np.sqrt((cot / q0) ** 2 + 4)) / 2
    log_f0 = np.log(tone_mhz / x)
    if ratio is None:
        slope, log_mid = np.polyfit(codes - MID_CODE, log_f0, 1)
        start = [0.0, log_mid, q0, slope]
    else:
        start = [0.0, np.mean(log_f0 - (codes - MID_CODE) * math.log(ratio)), q0]

    def residuals(p):
        law = math.exp(p[3]) if ratio is None else ratio
        f0 = pole_mhz(math.exp(p[1]), codes, law)
        h = response(tone_mhz, p[0], f0, p[2])
        return np.concatenate([(20 * np.log10(np.abs(h)) - gains) / db_rms,
                               _wrap(np.degrees(np.angle(h)) - phases) / deg_rms])

    lower = [-20.0, -np.inf, 0.2] + ([-0.5] if ratio is None else [])
    upper = [20.0, np.inf, 5.0] + ([0.5] if ratio is None else [])
    start[2] = min(max(start[2], lower[2]), upper[2])
    if ratio is None:
        start[3] = min(max(start[3], lower[3] + 1e-6), upper[3] - 1e-6)
    solution = least_squares(residuals, start, bounds=(lower, upper), x_scale="jac", xtol=1e-12, ftol=1e-12)
    freedom = max(2 * len(readings) - len(start), 1)
    return Fit(gain_db=float(solution.x[0]), f0_mhz=math.exp(solution.x[1]), q=float(solution.x[2]),
               ratio=math.exp(solution.x[3]) if ratio is None else ratio,
               residual=math.sqrt(np.sum(solution.fun ** 2) / freedom))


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


def choose(readings, tone_mhz=TONE_MHZ, target_mhz=TARGET_MHZ, tone_peak=TONE_PEAK, full_scale=FULL_SCALE):
    """The code whose predicted -3 dB point lies nearest ``target_mhz`` on a log scale, as a Trim.

    Raises TrimRefused, naming the reason, when the readings are too few, a tone is missing or
    clipped, the response does not move with the code or not by its law, the fit's residual is far
    above the reading accuracy (the part is not a biquad), or the target lies outside the reach by
    more than half a step.
    """
    readings = sorted(readings, key=lambda r: r.code)
    _check(readings, tone_peak, full_scale)

    gains = [r.gain_db for r in readings]
    phases = [r.phase_deg for r in readings]
    if (max(gains) - min(gains) < STILL * READING_DB_RMS
            and np.ptp(_wrap(np.array(phases) - phases[0])) < STILL * READING_DEG_RMS):
        raise TrimRefused("no_code_response", "the readings are the same at every code")

    result = fit(readings, tone_mhz)
    if result.residual > MAX_RESIDUAL:
        free = fit(readings, tone_mhz, ratio=None)
        if free.residual <= MAX_RESIDUAL and abs(math.log(free.ratio)) < LAW_TOLERANCE:
            raise TrimRefused("no_code_response", f"the pole frequency moves {free.ratio:.5f} times per code")
        if free.residual <= MAX_RESIDUAL and abs(math.log(free.ratio / RATIO)) > LAW_TOLERANCE:
            raise TrimRefused("code_law", f"the pole frequency moves {free.ratio:.5f} times per code, "
                                          f"the DAC's law is {RATIO}")
        raise TrimRefused("not_biquad", f"rms residual {result.residual:.1f} times the reading accuracy "
                                        f"(at most {MAX_RESIDUAL:g})")

    f0 = tuple(float(pole_mhz(result.f0_mhz, code)) for code in range(CODES))
    f3 = tuple(value * f3_over_f0(result.q) for value in f0)
    if math.log(f3[0] / target_mhz) > HALF_STEP or math.log(target_mhz / f3[-1]) > HALF_STEP:
        raise TrimRefused("out_of_reach", f"target {target_mhz} MHz outside the reach {f3[0]:.4f} to "
                                          f"{f3[-1]:.4f} MHz")
    code = min(range(CODES), key=lambda c: abs(math.log(f3[c] / target_mhz)))
    return Trim(code=code, gain_db=result.gain_db, q=result.q, f0_mhz=f0, f3_mhz=f3, residual=result.residual)


def add_noise(readings, rng, db_rms=None, deg_rms=None):
    """The readings with Gaussian reading noise added, from a numpy Generator or a seed.

    The noise is READING_DB_RMS and READING_DEG_RMS unless given. The gain error also scales the
    output peak, as it would on a tester.
    """
    rng = np.random.default_rng(rng)
    db_rms = READING_DB_RMS if db_rms is None else db_rms
    deg_rms = READING_DEG_RMS if deg_rms is None else deg_rms
    noisy = []
    for r in readings:
        db, deg = rng.normal(0.0, db_rms), rng.normal(0.0, deg_rms)
        noisy.append(Reading(r.code, r.gain_db + db, r.phase_deg + deg, r.peak * 10 ** (db / 20)))
    return noisy
