"""Tests of the record measurements and data files on synthetic records."""

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from wheeltrim import records, spectrum
from wheeltrim.model import Shape
from scipy.interpolate import CubicSpline

from wheeltrim.records import DataError, bin_levels, noise_floor, read_table, sine_harmonics, write_table

ROOT = Path(__file__).resolve().parents[1]
F0 = 200e3
PER_PERIOD = 256


def record(periods, extra=lambda t: 0.0, settle_tol=spectrum.SETTLE_TOL):
    time = np.arange(periods * PER_PERIOD + 1) / (F0 * PER_PERIOD)
    values = np.sin(2 * np.pi * F0 * time) + 1e-3 * np.sin(2 * np.pi * 3 * F0 * time) + extra(time)
    return spectrum.check_record(time, values, [F0], count=9, settle_tol=settle_tol)


def test_bin_levels_of_known_harmonic():
    result = record(4)
    frequencies, levels = bin_levels(result)
    assert frequencies[0] == pytest.approx(F0 / 4)
    assert levels[3] == pytest.approx(0.0, abs=1e-9)
    assert levels[11] == pytest.approx(-60.0, abs=1e-6)
    assert levels[4] <= -200


def test_floor_of_equal_tones_between_harmonics():
    # every bin between the harmonics holds a tone of 1e-5, so the mean floor is exactly -100 dB
    periods = 4
    rng = np.random.default_rng(7)
    bins = [k for k in range(1, periods * PER_PERIOD // 2) if k % periods]
    phases = rng.uniform(0, 2 * np.pi, len(bins))

    def between(t):
        return sum(1e-5 * np.sin(2 * np.pi * k * F0 / periods * t + phase) for k, phase in zip(bins, phases))

    result = record(periods, between, settle_tol=1.0)
    assert noise_floor(result) == pytest.approx(-100.0, abs=1e-6)


def test_floor_of_white_noise():
    periods = 64
    sigma = 1e-4
    noise = np.random.default_rng(11).normal(0, sigma, periods * PER_PERIOD + 1)
    result = record(periods, lambda t: noise, settle_tol=1.0)
    expected = 10 * math.log10(4 * sigma**2 / (periods * PER_PERIOD))
    assert noise_floor(result) == pytest.approx(expected, abs=0.2)


def test_harmonics_do_not_count_in_the_floor():
    clean = noise_floor(record(4))
    assert clean < -250


@pytest.mark.parametrize("a3, peak", [(0.05, 0.4), (0.1, 0.8)])
def test_sine_harmonics_of_a_cubic(a3, peak):
    expected = 20 * math.log10((a3 * peak**2 / 4) / (1 - 3 * a3 * peak**2 / 4))
    vd = np.arange(-50, 51) * 0.02
    swept = CubicSpline(vd, vd - a3 * vd**3)
    for transfer in (lambda v: v - a3 * v**3, swept):
        hd3, hd5 = sine_harmonics(transfer, peak)
        assert hd3 == pytest.approx(expected, abs=1e-6)
        assert hd5 < -200


def test_valid_swing_takes_the_lower_neighbour():
    shape = Shape(np.array([0.3, 0.35, 0.4]), np.ones(3), np.zeros(3), np.zeros(3), np.zeros(3),
                  np.array([2.0, 1.6, 1.2]))
    assert records.valid_swing(shape, 0.33) == 1.6
    assert records.valid_swing(shape, 0.37) == 1.2
    assert records.valid_swing(shape, 0.3) == 2.0
    assert records.output_swing(1.6, -20 * math.log10(2)) == pytest.approx(0.8)


def test_table_round_trip(tmp_path):
    path = tmp_path / "table.csv"
    write_table(path, {"corner": "tt", "source": "model"}, ("vpp", "thd_db"), [(0.2, -88.0), (0.8, -63.5)])
    notes, columns = read_table(path, ("vpp", "thd_db"))
    assert notes == {"corner": "tt", "source": "model"}
    assert list(columns["vpp"]) == [0.2, 0.8]
    assert list(columns["thd_db"]) == [-88.0, -63.5]


@pytest.mark.parametrize("text, cause", [
    ("", "no column names"),
    ("# corner: tt\n", "no column names"),
    ("vpp,thd_db\n", "no rows"),
    ("vpp,hd3_db\n0.8,-63\n", "no column thd_db"),
    ("vpp,thd_db\n0.8\n", "1 values under 2 names"),
    ("vpp,thd_db\n0.8,-6x3\n", "is not a number"),
    ("vpp,thd_db\n0.8,nan\n", "is not finite"),
    ("vpp,thd_db\n0.8,-63,1\n", "3 values under 2 names"),
])
def test_garbled_table_is_refused(tmp_path, text, cause):
    path = tmp_path / "table.csv"
    path.write_text(text)
    with pytest.raises(DataError, match=cause):
        read_table(path, ("vpp", "thd_db"))


def test_missing_table_is_refused(tmp_path):
    with pytest.raises(DataError, match="no such file"):
        read_table(tmp_path / "absent.csv", ("vpp",))


def test_plots_fail_without_data(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "scripts" / "plot_records.py"), "--data", str(tmp_path),
                           "--out", str(tmp_path / "plots")], capture_output=True, text=True)
    assert done.returncode != 0
    assert "amplitude.tt.csv: no such file" in done.stderr
    assert not list((tmp_path / "plots").glob("*.png"))
