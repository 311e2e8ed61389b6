"""Reading the inner-loop testbench's log."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import inner_loops  # noqa: E402
from wheeltrim import sim  # noqa: E402


def state_log(code, peaking=0.25, offset=1e-6, skip=()):
    lines = [f"state code {code} vdd 3.3 temp 27", "No. of Data Rows : 121"]
    lines += [f"offset_{name}_mv = {offset:.10e}" for name in inner_loops.OFFSETS]
    for name in inner_loops.TRANSFERS:
        lines.append(f"{name}_low            =  9.99e-01")
        lines.append(f"{name}_high           =  1.02e+00 at=  6.3e+06")
        if name not in skip:
            lines.append(f"{name}_db = {peaking:.10e}")
    return "\n".join(lines) + "\n"


def test_every_transfer_of_every_state_is_read():
    found = inner_loops.results("Circuit: deck\n" + state_log(0) + state_log(31, peaking=0.5))
    assert list(found) == ["state code 0 vdd 3.3 temp 27", "state code 31 vdd 3.3 temp 27"]
    assert all(found["state code 31 vdd 3.3 temp 27"][f"{name}_db"] == 0.5 for name in inner_loops.TRANSFERS)


def test_state_with_a_missing_figure_counts_as_failed():
    found = inner_loops.results(state_log(0) + state_log(1, skip={"cmff_track"}))
    assert found["state code 0 vdd 3.3 temp 27"] is not None
    assert found["state code 1 vdd 3.3 temp 27"] is None


def test_state_whose_operating_point_failed_counts_as_failed():
    log = state_log(0).replace("No. of Data Rows : 121", "Error: Transient op failed, timestep too small")
    found = inner_loops.results(log + state_log(1))
    assert found["state code 0 vdd 3.3 temp 27"] is None
    assert found["state code 1 vdd 3.3 temp 27"] is not None


def test_nan_figure_counts_as_failed():
    log = state_log(0).replace(f"replica_follower_db = {0.25:.10e}", "replica_follower_db = nan")
    assert inner_loops.results(log)["state code 0 vdd 3.3 temp 27"] is None


def test_copy_off_its_dc_point_raises():
    with pytest.raises(sim.SimulationError, match="mV from"):
        inner_loops.results(state_log(0, offset=2.5))


def test_state_that_fails_every_operating_point_raises(monkeypatch, tmp_path):
    monkeypatch.setattr(inner_loops, "states", lambda corner: [(0, 3.3, 27.0), (1, 3.3, 27.0)])
    monkeypatch.setattr(inner_loops.sim, "Corner", lambda: None)
    tried = []

    def simulate(corner, chosen, operating_point, name):
        tried.append((operating_point, [code for code, _, _ in chosen]))
        good = inner_loops.results(state_log(0))["state code 0 vdd 3.3 temp 27"]
        return [None if code == 1 else good for code, _, _ in chosen]

    monkeypatch.setattr(inner_loops, "simulate", simulate)
    with pytest.raises(sim.SimulationError, match="state code 1 vdd 3.3 temp 27: no operating point"):
        inner_loops.main()
    assert tried == [(inner_loops.OPERATING_POINTS[0], [0, 1])] + [(point, [1]) for point in inner_loops.OPERATING_POINTS[1:]]


def test_ends_keep_lowest_and_highest_code_of_each_condition():
    chosen = [(code, 3.3, 27.0) for code in range(32)] + [(code, 3.0, 125.0) for code in range(20, 29)]
    assert inner_loops.ends(chosen) == [(0, 3.3, 27.0), (31, 3.3, 27.0), (20, 3.0, 125.0), (28, 3.0, 125.0)]
    assert inner_loops.ends([(5, 3.3, 27.0)]) == [(5, 3.3, 27.0)]
