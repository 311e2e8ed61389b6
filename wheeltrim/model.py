"""Parameters of the Verilog-A model (model/wheeltrim.va) from block simulations, and its decks."""

from __future__ import annotations

import math
import re
from dataclasses import dataclass

import numpy as np
from scipy.interpolate import CubicSpline
from scipy.optimize import brentq

from . import blocks, sim
from .dac import CODES, KMID, RATIO

# tuning law of the design: the replica is a quarter of a cell and carries vref/R at k*vref
WIDTH_RATIO = 4.0
VPROG_GRID = np.round(np.arange(0.15, 0.8501, 0.05), 3)  # code 31 at ff_hot sits near 0.76 V
FIT_SWING = 0.9  # largest |vd| of the shape fit, 1.8 Vpp at a cell's input
VALID_ERROR = 0.01  # the fit holds where it is within 1 % of the cell's current
TONE = 2.0e6  # the admittances are read near the cutoff, where they set Q

# One card covers every code: its terms are cubics in vprog - vmid, with vmid the Vprog of MID_CODE
FIT_CODES = (0, 8, 16, 24, 31)
MID_CODE = 16
DEGREE = 3
LAW_POINTS = 41
# The law fit reaches this far beyond the Vprog of the end codes, where the sweep allows, so that a
# part's offsets stay inside it.
LAW_MARGIN = 0.02
# the card's terms that move with Vprog, and those that do not
LAW_TERMS = ("gm", "a3", "a5", "a7")
ADMITTANCE_TERMS = ("tau", "go", "cin", "cout", "cload1", "cload2")
FIXED_TERMS = ("c1", "c2")


class ModelError(RuntimeError):
    """The block simulations cannot give the model its parameters."""


@dataclass
class Shape:
    """Gm and the odd terms of one cell's transfer at each Vprog of the sweep."""

    vprog: np.ndarray
    gm: np.ndarray
    a3: np.ndarray
    a5: np.ndarray
    a7: np.ndarray
    valid_swing: np.ndarray  # Vpp differential at the cell's input

    def at(self, vprog):
        """Gm, its slope and the three shape terms at a Vprog between the swept ones."""
        splines = [CubicSpline(self.vprog, values) for values in (self.gm, self.a3, self.a5, self.a7)]
        gm, a3, a5, a7 = (float(spline(vprog)) for spline in splines)
        return gm, float(splines[0](vprog, 1)), a3, a5, a7


def shape(v, a3, a5, a7):
    return v * (1 - a3 * v**2 - a5 * v**4 - a7 * v**6)


def fit_shape(transfer):
    """Odd fit of each swept Vprog's differential current over +-FIT_SWING."""
    vd = transfer.vd
    inside = np.abs(vd) <= FIT_SWING + 1e-9
    basis = np.vstack([vd, vd**3, vd**5, vd**7]).T
    rows = []
    for current in transfer.current:
        current = current - np.interp(0.0, vd, current)
        terms = np.linalg.lstsq(basis[inside], current[inside], rcond=None)[0]
        gm = terms[0]
        if not gm > 0:
            raise ModelError("the cell's current does not rise with its input")
        error = np.abs(basis @ terms - current) / np.maximum(np.abs(current), gm * 0.05)
        bad = np.abs(vd[error > VALID_ERROR])
        swing = 2 * (bad.min() - (vd[1] - vd[0]) if bad.size else np.abs(vd).max())
        rows.append((gm, -terms[1] / gm, -terms[2] / gm, -terms[3] / gm, swing))
    gm, a3, a5, a7, swing = (np.array(column) for column in zip(*rows))
    return Shape(transfer.vprog, gm, a3, a5, a7, swing)


def tuning_vprog(fitted, code, rref, vref=blocks.VREF, kerr=0.0):
    """The Vprog at which the replica, a WIDTH_RATIO-th of a cell, carries vref/rref at k*vref."""
    vtest = KMID * RATIO ** (15.5 - code) * (1 + kerr) * vref

    def excess(vprog):
        gm, _, a3, a5, a7 = fitted.at(vprog)
        return gm * shape(vtest, a3, a5, a7) / WIDTH_RATIO - vref / rref

    low, high = fitted.vprog[0], fitted.vprog[-1]
    if excess(low) > 0 or excess(high) < 0:
        raise ModelError(f"code {code}: the tuning point lies outside the swept Vprog {low:g} to {high:g} V")
    return brentq(excess, low, high, xtol=1e-7)


def admittances(small):
    """The cell's lag, admittances and the node loads at one ac point."""
    omega = 2 * math.pi * small.frequency
    phase = math.atan2(small.gm.imag, small.gm.real)
    if not -math.pi / 4 < phase <= 0:
        raise ModelError(f"the cell's Gm has {math.degrees(phase):.2f} deg of phase at {small.frequency:g} Hz")
    return {
        "tau": -math.tan(phase) / omega,
        "go": small.output_admittance.real, "cin": small.input_admittance.imag / omega,
        "cout": small.output_admittance.imag / omega,
        "c1": small.integrator1, "c2": small.integrator2,
        "cload1": small.load1.imag / omega - small.integrator1,
        "cload2": small.load2.imag / omega - small.integrator2,
    }


def polynomial(name, offsets, values, degree):
    """Least-squares polynomial in vprog - vmid, as the card names its coefficients."""
    coefficients = np.polynomial.polynomial.polyfit(offsets, values, degree)
    return {name if power == 0 else f"{name}_{power}": float(value) for power, value in enumerate(coefficients)}


def evaluate(values, name, vprog):
    """A card's term at a Vprog, as the model evaluates it."""
    offset = vprog - values["vmid"]
    return sum(values.get(name if power == 0 else f"{name}_{power}", 0.0) * offset**power
               for power in range(DEGREE + 1))


def fit_codes(fitted, rref):
    """FIT_CODES, with an end code whose tuning point lies beyond the sweep moved in to the last code
    that the sweep reaches."""
    reached = []
    for code in range(CODES):
        try:
            tuning_vprog(fitted, code, rref)
        except ModelError:
            continue
        reached.append(code)
    if MID_CODE not in reached:
        raise ModelError(f"the sweep does not reach the tuning point of code {MID_CODE}")
    return sorted({min(max(code, reached[0]), reached[-1]) for code in FIT_CODES})


def parameters(fitted, points, rref):
    """One card for every code, from the sweep's fits and an ac point at each code of fit_codes.

    ``points`` maps each of those codes to its (Vprog, SmallSignal).
    """
    codes = sorted(points)
    if MID_CODE not in codes or len(codes) <= DEGREE:
        raise ModelError(f"the card needs code {MID_CODE} among at least {DEGREE + 1} ac points, "
                         f"not codes {codes}")
    vmid = points[MID_CODE][0]
    vprogs = np.array([points[code][0] for code in codes])

    # Gm and shape over the codes' Vprog range, and a margin inside the sweep
    if vprogs.min() < fitted.vprog[0] or vprogs.max() > fitted.vprog[-1]:
        raise ModelError(f"the codes need Vprog {vprogs.min():.3f} to {vprogs.max():.3f} V, beyond the swept "
                         f"{fitted.vprog[0]:g} to {fitted.vprog[-1]:g} V")
    low = max(vprogs.min() - LAW_MARGIN, fitted.vprog[0])
    high = min(vprogs.max() + LAW_MARGIN, fitted.vprog[-1])
    span = np.linspace(low, high, LAW_POINTS)
    samples = np.array([fitted.at(vprog) for vprog in span])
    values = {"kmid": KMID, "kstep": RATIO, "vref": blocks.VREF, "rref": rref, "width_ratio": WIDTH_RATIO,
              "vmid": vmid, "vprog_min": low, "vprog_max": high}
    for column, name in zip((0, 2, 3, 4), LAW_TERMS):
        values.update(polynomial(name, span - vmid, samples[:, column], DEGREE))
    slope = np.polynomial.polynomial.polyder([values["gm"], values["gm_1"], values["gm_2"], values["gm_3"]])
    if not (np.polynomial.polynomial.polyval(span - vmid, slope) > 0).all():
        raise ModelError(f"the fitted Gm law does not rise over Vprog {low:.3f} to {high:.3f} V")

    # admittances at the ac points
    rows = [admittances(points[code][1]) for code in codes]
    for name in ADMITTANCE_TERMS:
        values.update(polynomial(name, vprogs - vmid, [row[name] for row in rows], DEGREE))
    middle = rows[codes.index(MID_CODE)]
    values.update({name: middle[name] for name in FIXED_TERMS})
    return values


def card_vprog(values, code, steps=40):
    """The card's own tuning point at a code without mismatch, by the model's own Newton steps."""
    vtest = values["kmid"] * values["kstep"] ** (15.5 - code) * values["vref"]
    target = values["width_ratio"] * values["vref"] / values["rref"]
    vprog = values["vmid"]
    for _ in range(steps):
        offset = vprog - values["vmid"]
        factor = shape(vtest, *(evaluate(values, name, vprog) for name in ("a3", "a5", "a7")))
        slope = values["gm_1"] + offset * (2 * values["gm_2"] + 3 * values["gm_3"] * offset)
        vprog -= (evaluate(values, "gm", vprog) * factor - target) / (slope * factor)
    return vprog


def covers(values, code):
    """Whether the card's tuning point at a code lies within the Vprog range of its fits."""
    return values["vprog_min"] <= card_vprog(values, code) <= values["vprog_max"]


def fit_points(corner, fitted, rref, temp=None, vdd=None, tag=""):
    """{code: (Vprog, SmallSignal)} at each code of fit_codes, one run after another."""
    points = {}
    for code in fit_codes(fitted, rref):
        vprog = tuning_vprog(fitted, code, rref)
        points[code] = vprog, blocks.small_signal(corner, vprog, TONE, temp, vdd, name=f"small_signal{tag}_code{code}")
    return points


def characterise(corner, temp=None, vdd=None, tag=""):
    """Block simulations at one condition, and the model card there for every code.

    Returns the card, the sweep's fits and the reference resistance.
    """
    transfer = blocks.transfer(corner, VPROG_GRID, temp, vdd, name=f"transfer{tag}")
    fitted = fit_shape(transfer)
    points = fit_points(corner, fitted, transfer.rref, temp, vdd, tag)
    return parameters(fitted, points, transfer.rref), fitted, transfer.rref


def card(name, values):
    text = " ".join(f"{key}={value:.10g}" for key, value in values.items())
    return f".model {name} wheeltrim_model {text}"


def fixture_lines():
    """The driver's source resistors and the ADC load, as the transistor testbenches have them."""
    text = (sim.ROOT / "benches" / "fixture.sp").read_text()
    lines = re.findall(r"(?m)^(?:Rip|Rin|Cadcp|Cadcn)\s.*$", text)
    if len(lines) != 4:
        raise ModelError("benches/fixture.sp lacks the driver resistors or the ADC load")
    return lines


def ac_deck(values, code, body, instances=None):
    """The model between the testbench's driver and ADC load, with a control body."""
    lines = ["* wheeltrim model", card("wheeltrim", values),
             f"Vcm vcm 0 {blocks.VCM}",
             "Vip drv_p2 vcm dc 0 ac 0.5",
             "Vin drv_n2 vcm dc 0 ac -0.5",
             *fixture_lines(),
             f"Nfilter inp inn outp outn vcm wheeltrim code={code}",
             *(instances or []), body, ".end", ""]
    return "\n".join(lines)


def sweep_deck(values, codes, body):
    """One model a code, each between its own driver and load, for a sweep of the code in one run."""
    lines = ["* wheeltrim model over the codes", card("wheeltrim", values), f"Vcm vcm 0 {blocks.VCM}"]
    fixture = fixture_lines()
    for code in codes:
        lines += [f"Vip{code} drv_p2_{code} vcm dc 0 ac 0.5", f"Vin{code} drv_n2_{code} vcm dc 0 ac -0.5"]
        for line in fixture:
            line = re.sub(r"\b(drv_p2|drv_n2|inp|inn|outp|outn)\b", rf"\g<1>_{code}", line)
            lines.append(re.sub(r"^(\S+)", rf"\g<1>_{code}", line))
        lines.append(f"Nfilter{code} inp_{code} inn_{code} outp_{code} outn_{code} vcm wheeltrim code={code}")
    return "\n".join(lines + [body, ".end", ""])
