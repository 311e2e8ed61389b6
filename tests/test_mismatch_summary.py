"""Tests of the mismatch summary on hand-written trim testbench logs."""

import importlib.util
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "mismatch"
SCRIPT = ROOT / "scripts" / "mismatch_summary.py"

spec = importlib.util.spec_from_file_location("mismatch_summary", SCRIPT)
summary = importlib.util.module_from_spec(spec)
spec.loader.exec_module(summary)


def copy_parts(tmp_path, names=None):
    """The hand-written set, with its sample folders renamed by {old number: new number}."""
    folder = tmp_path / "run"
    shutil.copytree(CASES / "parts", folder)
    if names:
        trim = folder / "spec" / "trim"
        for old, new in names.items():
            (trim / f"tt_sample_{old}").rename(trim / f"tt_sample_{new}.moved")
        for path in trim.glob("*.moved"):
            path.rename(path.with_suffix(""))
    return folder


def with_part(tmp_path, log):
    folder = copy_parts(tmp_path)
    shutil.copy(CASES / "broken" / log, folder / "spec" / "trim" / "tt_sample_2" / "command.log")
    return folder


def test_known_answer():
    result = summary.summarise(summary.read_set(CASES / "parts", 3))
    assert result["lowest"] == {"sample": 2, "vdd": 3.0, "temp": 125.0, "mhz": 1.8915}
    assert result["highest"] == {"sample": 3, "vdd": 3.6, "temp": -40.0, "mhz": 2.1012}
    assert [part["lowest"] for part in result["parts"]] == [1.96, 1.8915, 1.9788]
    assert [part["highest"] for part in result["parts"]] == [2.05, 2.0085, 2.1012]

    assert result["low"]["mean"] == pytest.approx(1.943433, abs=1e-6)
    assert result["low"]["sigma"] == pytest.approx(0.045947, abs=1e-6)
    assert result["low"]["3sigma"] == pytest.approx(1.805591, abs=1e-6)
    assert result["low"]["margin_pct"] == pytest.approx(-5.9588, abs=1e-4)
    assert result["high"]["mean"] == pytest.approx(2.053233, abs=1e-6)
    assert result["high"]["sigma"] == pytest.approx(0.046435, abs=1e-6)
    assert result["high"]["3sigma"] == pytest.approx(2.192537, abs=1e-6)
    assert result["high"]["margin_pct"] == pytest.approx(-5.4104, abs=1e-4)


def test_drift_from_27C_at_the_same_supply():
    drift = summary.summarise(summary.read_set(CASES / "parts", 3))["drift"]
    assert drift[(3.0, -40.0)] == pytest.approx((2.0, 1.0), abs=1e-9)
    assert drift[(3.0, 125.0)] == pytest.approx((-7 / 3, 0.57735), abs=1e-5)
    assert drift[(3.6, -40.0)] == pytest.approx((2.5, 0.5), abs=1e-9)
    assert drift[(3.6, 125.0)] == pytest.approx((-13 / 6, 0.763763), abs=1e-5)


def test_code_errors_named():
    result = summary.summarise(summary.read_set(CASES / "parts", 3))
    assert result["code_errors"] == [2, 3]
    assert [part["code_error"] for part in result["parts"]] == [0, -1, 1]
    assert result["parts"][1]["test"] == {14: 1.93, 15: 1.97, 16: 2.01}


def test_worst_in_the_other_order(tmp_path):
    folder = copy_parts(tmp_path, {1: 3, 3: 1})
    result = summary.summarise(summary.read_set(folder, 3))
    assert result["lowest"]["sample"] == 2 and result["lowest"]["mhz"] == 1.8915
    assert result["highest"] == {"sample": 1, "vdd": 3.6, "temp": -40.0, "mhz": 2.1012}
    assert result["code_errors"] == [1, 2]
    assert result["low"]["mean"] == pytest.approx(1.943433, abs=1e-6)


def test_other_seed_numbers(tmp_path):
    folder = copy_parts(tmp_path, {1: 770001, 2: 770002, 3: 770003})
    assert sorted(summary.read_set(folder, 3)) == [770001, 770002, 770003]


def test_script_prints_each_set(tmp_path):
    done = subprocess.run([sys.executable, SCRIPT, "--samples", "3", f"first={CASES / 'parts'}",
                           f"second={copy_parts(tmp_path, {1: 3, 3: 1})}"], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert done.stdout.count("lowest trimmed cutoff 1.8915 MHz, sample 2 at 3 V, 125 C") == 2
    assert "mean - 3 sigma 1.8056 MHz, margin -5.96 % against 1.92 MHz" in done.stdout
    assert "code error on 2 of 3 parts" in done.stdout


@pytest.mark.parametrize("log, words", [
    ("garbled_number.log", "'1.9O6' is not a number"),
    ("garbled_line.log", "cannot read"),
    ("garbled_condition.log", "cannot read '# 3 V 27 C'"),
    ("no_code_error.log", "no code_error"),
    ("no_condition.log", "no cutoff_mhz at 3.6 V, 125 C"),
    ("no_neighbour.log", "for code 17"),
    ("failed.log", "cannot read 'trim bench failed"),
])
def test_broken_part_fails(tmp_path, log, words):
    with pytest.raises(summary.SummaryError, match=words):
        summary.read_set(with_part(tmp_path, log), 3)


def test_missing_sample_fails(tmp_path):
    folder = copy_parts(tmp_path)
    shutil.rmtree(folder / "spec" / "trim" / "tt_sample_2")
    with pytest.raises(summary.SummaryError, match=r"2 samples where 3 are expected, samples \[2\] are missing"):
        summary.read_set(folder, 3)


def test_missing_log_fails(tmp_path):
    folder = copy_parts(tmp_path)
    (folder / "spec" / "trim" / "tt_sample_3" / "command.log").unlink()
    with pytest.raises(summary.SummaryError, match="tt_sample_3/command.log"):
        summary.read_set(folder, 3)


def test_too_many_samples_fail():
    with pytest.raises(summary.SummaryError, match="3 samples where 2 are expected"):
        summary.read_set(CASES / "parts", 2)


def test_script_fails_on_a_broken_set(tmp_path):
    done = subprocess.run([sys.executable, SCRIPT, "--samples", "3", f"good={CASES / 'parts'}",
                           f"broken={with_part(tmp_path, 'no_code_error.log')}"], capture_output=True, text=True)
    assert done.returncode == 1
    assert "mismatch summary failed" in done.stderr and "no code_error" in done.stderr
    assert done.stdout == ""


def test_script_fails_on_no_run(tmp_path):
    done = subprocess.run([sys.executable, SCRIPT, "--samples", "3", f"none={tmp_path}"], capture_output=True, text=True)
    assert done.returncode == 1
    assert "no spec/trim folder" in done.stderr
