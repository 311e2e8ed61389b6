"""The production trim's design shape (a production.Nominal) from a part's tones and cutoff at every code."""

from __future__ import annotations

import math

import numpy as np
from scipy.optimize import least_squares

from . import production
from .dac import CODES


def code_fit(sweep, code):
    """Pole frequency, Q and lag of the lagged biquad fitted to one code's tones, with the gain held at the
    1 kHz gain.

    ``sweep`` holds tones_mhz, and gain_db and phase_deg [code][tone], gain_1k_db and f3_mhz [code].
    """
    gain = sweep["gain_1k_db"][code]
    tones = np.array(sweep["tones_mhz"])
    gains, phases = np.array(sweep["gain_db"][code]), np.array(sweep["phase_deg"][code])

    def residuals(values):
        h = production.response(tones, gain, math.exp(values[0]), values[1], values[2])
        return np.concatenate([(20 * np.log10(np.abs(h)) - gains) / production.READING_DB_RMS,
                               production._wrap(np.degrees(np.angle(h)) - phases) / production.READING_DEG_RMS])

    start = [math.log(sweep["f3_mhz"][code] / 1.05), 0.72, 0.035]
    solution = least_squares(residuals, start, x_scale="jac", xtol=1e-12, ftol=1e-12)
    return math.exp(solution.x[0]), float(solution.x[1]), float(solution.x[2])


def nominal_of(sweep):
    """The part's shape as a production.Nominal: each quantity a straight line in kappa over the 32 codes."""
    codes = np.arange(CODES)
    bend = production.kappa(codes)
    poles, qs, lags = np.array([code_fit(sweep, code) for code in codes]).T
    f3 = np.array(sweep["f3_mhz"])
    bias = np.log(poles * np.array([production.f3_over_f0(q, lag) for q, lag in zip(qs, lags)]) / f3)
    law = np.polyfit(bend, np.log(poles / production.pole_mhz(1.0, codes)), 1)

    def line(values):
        slope, intercept = np.polyfit(bend, values, 1)
        return (round(float(intercept), 5), round(float(slope), 5))

    return production.Nominal(round(math.exp(law[1]), 5), line(qs), line(lags), line(np.array(sweep["gain_1k_db"])),
                              round(float(law[0]), 5), round(float(np.mean(bias)), 5))
