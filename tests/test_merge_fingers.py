"""Tests of scripts/merge_fingers.py on a small hand-written cell (tests/cases/merge/pair.spice)."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "merge" / "pair.spice"


@pytest.fixture(scope="module")
def merged(tmp_path_factory):
    out = tmp_path_factory.mktemp("merge") / "pair.spice"
    subprocess.run([sys.executable, str(ROOT / "scripts" / "merge_fingers.py"), str(CASE), str(out)], check=True)
    return out.read_text().splitlines()


def devices(lines, model):
    return [line.split() for line in lines if line.startswith("Xj") and line.split()[5] == model]


def value(words, key):
    return float(next(word for word in words if word.startswith(key + "=")).split("=")[1])


def test_fingers_of_one_device_join(merged):
    nmos = [words for words in devices(merged, "sg13_hv_nmos") if words[2] == "inp"]
    assert len(nmos) == 1
    words = nmos[0]
    assert words[1:5] == ["out", "inp", "vss", "vss"]
    assert value(words, "ng") == 3
    assert value(words, "w") == pytest.approx(3e-6)


def test_reversed_finger_keeps_areas_on_their_nets(merged):
    words = next(words for words in devices(merged, "sg13_hv_nmos") if words[2] == "inp")
    # drain areas on out: 0.3 + 0.3 (X0, X2) + 0.3 (X1's source); source areas on vss: 0.2 + 0.2 + 0.4
    assert value(words, "ad") == pytest.approx(0.9e-12)
    assert value(words, "as") == pytest.approx(0.8e-12)
    assert value(words, "pd") == pytest.approx(6e-6)
    assert value(words, "ps") == pytest.approx(6e-6)


def test_other_devices_stay_apart(merged):
    assert len(devices(merged, "sg13_hv_pmos")) == 1
    assert len([words for words in devices(merged, "sg13_hv_nmos") if words[2] == "vss"]) == 1


def test_wiring_and_capacitors_copied(merged):
    for line in ("X5 out vss cap_cmim l=10u w=10u", "Cw0 inp out 1e-15", "Cw1 out vss 2e-15"):
        assert line in merged
    assert merged[-1] == ".ends pair"
