"""Tests of the model card's fits on synthetic block results."""

import math
import re
from pathlib import Path

import numpy as np
import pytest

from wheeltrim import blocks, model
from wheeltrim.model import ModelError, Shape

ROOT = Path(__file__).resolve().parents[1]
RREF = 100e3
OMEGA = 2 * math.pi * model.TONE


def law(vprog):
    return 2.5e-4 * (vprog - 0.004) - 1.5e-4 * (vprog - 0.3) ** 2


def lag(vprog):
    return 1.0e-9 / vprog


def sweep(gm=law):
    grid = model.VPROG_GRID
    return Shape(grid, gm(grid), 0.03 + 0.05 * (grid - 0.3), 0.003 + 0.02 * (grid - 0.3) ** 2,
                 np.zeros_like(grid), np.full_like(grid, 1.8))


def small(vprog):
    phase = -math.atan(OMEGA * lag(vprog))
    return blocks.SmallSignal(
        model.TONE, law(vprog) * complex(math.cos(phase), math.sin(phase)),
        1j * OMEGA * (4.6e-13 - 1e-13 * vprog), (1.5e-7 + 3e-7 * vprog) + 1j * OMEGA * 9.5e-14,
        8.9e-12, 3.3e-12, 1j * OMEGA * (8.9e-12 + 1.3e-13), 1j * OMEGA * (3.3e-12 + 1.3e-13))


def points(fitted, codes=model.FIT_CODES):
    result = {}
    for code in codes:
        vprog = model.tuning_vprog(fitted, code, RREF)
        result[code] = vprog, small(vprog)
    return result


def test_one_card_follows_every_code():
    fitted = sweep()
    assert model.fit_codes(fitted, RREF) == list(model.FIT_CODES)
    values = model.parameters(fitted, points(fitted), RREF)
    assert values["vmid"] == pytest.approx(model.tuning_vprog(fitted, model.MID_CODE, RREF))
    for code in range(32):
        vprog = model.tuning_vprog(fitted, code, RREF)
        assert model.covers(values, code)
        assert model.card_vprog(values, code) == pytest.approx(vprog, abs=2e-4)
        assert model.evaluate(values, "gm", vprog) == pytest.approx(law(vprog), rel=1e-4)
        assert model.evaluate(values, "tau", vprog) == pytest.approx(lag(vprog), rel=0.005)
        assert model.evaluate(values, "go", vprog) == pytest.approx(1.5e-7 + 3e-7 * vprog, rel=1e-6)
        assert model.evaluate(values, "cin", vprog) == pytest.approx(4.6e-13 - 1e-13 * vprog, rel=1e-6)
    assert values["cload1"] == pytest.approx(1.3e-13)
    assert values["c2"] == pytest.approx(3.3e-12)


def test_card_needs_the_mid_code_and_four_points():
    fitted = sweep()
    with pytest.raises(ModelError):
        model.parameters(fitted, points(fitted, (0, 8, 24, 31)), RREF)
    with pytest.raises(ModelError):
        model.parameters(fitted, points(fitted, (0, 8, 16)), RREF)


def test_card_stops_where_the_sweep_does():
    # a Gm law that flattens leaves the top codes' tuning points beyond the sweep
    fitted = sweep(lambda vprog: 1.05e-4 * np.tanh(vprog / 0.4))
    codes = model.fit_codes(fitted, RREF)
    assert codes[:4] == [0, 8, 16, 24] and codes[-1] < 31
    values = model.parameters(fitted, points(fitted, codes), RREF)
    assert model.covers(values, codes[-1]) and not model.covers(values, 31)


def test_card_refuses_a_falling_gm_law():
    fitted = sweep(lambda vprog: 2.5e-4 * vprog - 8e-4 * (vprog - 0.3) ** 2)
    with pytest.raises(ModelError):
        model.parameters(fitted, points(sweep()), RREF)


def test_card_names_only_parameters_of_the_model():
    text = (ROOT / "model" / "wheeltrim.va").read_text()
    declared = set(re.findall(r"(?m)^\s*parameter real (\w+)", text))
    instance = set(re.findall(r'(?m)^\s*\(\* type="instance" \*\) parameter real (\w+)', text))
    fitted = sweep()
    values = model.parameters(fitted, points(fitted), RREF)
    assert set(values) <= declared
    assert not set(values) & instance
