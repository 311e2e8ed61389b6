"""Reading the inner-loop testbench's log."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import inner_loops  # noqa: E402
from wheeltrim import sim  # noqa: E402


def state_log(code, peaking=0.25, s_offset=1e-9, drive_offset=1e-4, skip=()):
    lines = [f"state code {code} vdd 3.3 temp 27", "No. of Data Rows : 121",
             f"s_offset_mv = {s_offset:.10e}", f"drive_offset_mv = {drive_offset:.10e}"]
    for name in inner_loops.TRANSFERS:
        lines.append(f"{name}_low            =  9.99e-01")
        lines.append(f"{name}_high           =  1.02e+00 at=  6.3e+06")
        if name not in skip:
            lines.append(f"{name}_db = {peaking:.10e}")
    return "\n".join(lines) + "\n"


def test_every_transfer_of_every_state_is_read():
    found = inner_loops.results("Circuit: deck\n" + state_log(0) + state_log(31, peaking=0.5))
    assert [state for state, _ in found] == ["state code 0 vdd 3.3 temp 27", "state code 31 vdd 3.3 temp 27"]
    assert all(found[1][1][f"{name}_db"] == 0.5 for name in inner_loops.TRANSFERS)


def test_missing_figure_raises():
    with pytest.raises(sim.SimulationError, match="cmff_track_db"):
        inner_loops.results(state_log(0) + state_log(1, skip={"cmff_track"}))


def test_failed_measure_raises():
    log = state_log(0).replace("cmff_cascode_held_high           =  1.02e+00 at=  6.3e+06",
                               "meas ac cmff_cascode_held_high max cmff_cascode_held failed!")
    with pytest.raises(sim.SimulationError, match="failed"):
        inner_loops.results(log)


def test_nan_figure_raises():
    log = state_log(0).replace(f"replica_follower_db = {0.25:.10e}", "replica_follower_db = nan")
    with pytest.raises(sim.SimulationError, match="replica_follower_db"):
        inner_loops.results(log)


def test_copy_off_its_dc_point_raises():
    with pytest.raises(sim.SimulationError, match="s_offset_mv"):
        inner_loops.results(state_log(0, s_offset=2.5))
