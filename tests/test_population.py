"""Tests of the mismatch statistics, the population's parts, cutoffs and data file, on known answers."""

import math

import numpy as np
import pytest

from wheeltrim import mismatch, population
from wheeltrim.mismatch import MismatchError, Statistics
from wheeltrim.population import PopulationError

HEADER = """* tt
.lib /kit/models/cornerMOSlv.lib mos_tt
.lib /kit/models/cornerMOShv.lib mos_tt
.lib /kit/models/cornerRES.lib res_typ
.lib /kit/models/cornerCAP.lib cap_typ
.lib /kit/models/cornerHBT.lib hbt_typ
.lib /kit/models/cornerDIO.lib dio_tt
.option seed=1 reltol=1e-4 method=gear klu
.temp 27
.param vdd=3.3
"""


# statistics

def test_draw_reproduces_sigma_and_correlation():
    sigma = np.array([0.7e-3, 1.9e-3, 0.5e-2])
    correlation = np.array([[1.0, 0.9, -0.3], [0.9, 1.0, 0.0], [-0.3, 0.0, 1.0]])
    covariance = correlation * np.outer(sigma, sigma)
    mean = np.array([0.1e-3, -0.2e-3, 0.0])
    drawn = Statistics(("a", "b", "c"), mean, covariance).draw(np.random.default_rng(5), 200_000)
    measured = Statistics.of(("a", "b", "c"), drawn)
    assert measured.sigma == pytest.approx(sigma, rel=0.01)
    assert measured.mean == pytest.approx(mean, abs=0.01 * sigma.max())
    assert measured.correlation("a", "b") == pytest.approx(0.9, abs=0.005)
    assert measured.correlation("a", "c") == pytest.approx(-0.3, abs=0.01)
    assert abs(measured.correlation("b", "c")) < 0.01


def test_samples_give_their_own_mean_and_sigma():
    samples = np.array([[1.0, 10.0], [2.0, 20.0], [3.0, 30.0], [6.0, 60.0]])
    found = Statistics.of(("x", "y"), samples)
    assert found.mean == pytest.approx([3.0, 30.0])
    assert found.sigma == pytest.approx([np.std(samples[:, 0], ddof=1), np.std(samples[:, 1], ddof=1)])
    assert found.correlation("x", "y") == pytest.approx(1.0)


def test_features_that_move_together_still_draw():
    # one error read at three temperatures, as a capacitor's: a singular covariance
    samples = np.outer(np.random.default_rng(2).normal(0, 2e-4, 40), [1.0, 1.0, 1.0])
    drawn = Statistics.of(("t1", "t2", "t3"), samples).draw(np.random.default_rng(3), 50_000)
    assert drawn[:, 0] == pytest.approx(drawn[:, 2], abs=1e-6 * 2e-4)
    assert drawn[:, 1].std() == pytest.approx(samples[:, 1].std(ddof=1), rel=0.02)


def test_fewer_copies_than_features_still_draw():
    samples = np.random.default_rng(4).normal(0, 1e-3, (10, 32))
    drawn = Statistics.of([f"k{index}" for index in range(32)], samples).draw(np.random.default_rng(6), 20_000)
    assert drawn.std(axis=0) == pytest.approx(samples.std(axis=0, ddof=1), rel=0.05)


@pytest.mark.parametrize("samples", [np.zeros((2, 2)), np.zeros((5, 3)), np.array([[0.0, np.nan]] * 5)])
def test_unusable_samples_fail(samples):
    with pytest.raises(MismatchError):
        Statistics.of(("x", "y"), samples)


# readings of the copies

def test_two_vprog_readings_give_beta_and_vos():
    beta, vos = np.array([2.5e-4, 2.4e-4]), np.array([-3e-3, 1e-3])
    vprog = (0.315, 0.355)
    readings = mismatch.Transconductors(vprog, None, None, None, {})
    values = beta[:, None] * (np.array(vprog)[None, :] + vos[:, None])
    found_beta, found_vos = readings.lines(values)
    assert found_beta == pytest.approx(beta) and found_vos == pytest.approx(vos)


def test_every_copy_starts_from_the_nominal_copy():
    nodes = {"xcell1.da": 0.33, "vcmfb1": 2.2, "nbias": 1.07, "xbias.x1": 1.0, "n.xcell1.xj3.nsg13_hv_nmos#di": 0.3,
             "xcell1.x57.dt": 0.0, "vop1#branch": 1e-6}
    lines = mismatch._nodesets(nodes, 3, ("xcell", "vcmfb")).splitlines()
    assert sorted(lines) == sorted([".nodeset v(xcell1.da)=0.33", ".nodeset v(xcell2.da)=0.33",
                                    ".nodeset v(xcell3.da)=0.33", ".nodeset v(vcmfb1)=2.2", ".nodeset v(vcmfb2)=2.2",
                                    ".nodeset v(vcmfb3)=2.2", ".nodeset v(nbias)=1.07", ".nodeset v(xbias.x1)=1.0"])


# mismatch header

def test_header_takes_the_mismatch_sections_and_the_seed():
    text = mismatch.mismatch_header(HEADER, 7)
    for section in ("mos_tt_mismatch", "res_typ_mismatch", "cap_typ_mismatch", "hbt_typ_mismatch"):
        assert section in text
    assert text.count("mos_tt_mismatch") == 2
    assert "dio_tt\n" in text and "dio_tt_mismatch" not in text
    assert ".option seed=7 reltol=1e-4" in text
    assert mismatch.mismatch_header(text, 7) == text


def test_header_without_a_section_or_seed_fails():
    with pytest.raises(MismatchError):
        mismatch.mismatch_header(HEADER.replace(".lib /kit/models/cornerCAP.lib cap_typ\n", ""), 7)
    with pytest.raises(MismatchError):
        mismatch.mismatch_header(HEADER.replace("seed=1 ", ""), 7)


def test_string_is_taken_from_the_dac_netlist():
    units = [f"XRP{code} tp{code - 1} tp{code} vss rppd w=1u l=4u b=0 $ unit" for code in range(1, 32)]
    units += [f"XRN{code} tn{code} tn{code - 1} vss rppd w=1u l=4u b=0" for code in range(1, 32)]
    netlist = "\n".join([".subckt trim_dac vdd vss vrefp vrefn trim0 vtp vtn vcm", "XRP0 vrefp tp0 vss rppd w=1u l=4u",
                         "XRN0 tn0 vrefn vss rppd w=1u l=4u", *units, "XM1 tp0 trim0 vtp vdd sg13_hv_pmos w=1u l=0.4u",
                         ".ends"])
    string = mismatch._string(netlist)
    assert string.startswith(".subckt trim_dac_string vss vrefp vrefn")
    assert "sg13_hv_pmos" not in string and "$" not in string
    assert string.count(" rppd ") == 64
    with pytest.raises(MismatchError):
        mismatch._string(netlist.replace("XRN31 tn31 tn30", "XRN31 tx tn30"))


# parts

def part(sides):
    temperatures = len(mismatch.TEMPERATURES)
    return population.Part(
        1, np.arange(4 * temperatures).reshape(4, temperatures) * 1e-4, np.full((4, temperatures), 1e-3),
        np.array([1e-3, 2e-3, 3e-3]), np.zeros(temperatures), np.tile(np.arange(32) * 1e-5, (temperatures, 1)),
        np.array([0.01, 0.02, 0.03]), np.array([-0.1, -0.2, -0.3]), sides)


def test_instance_takes_the_part_at_its_temperature_and_code():
    sides = {"n1p": np.array([0.3, 0.3, 0.3]), "n1n": np.array([0.1, 0.1, 0.1]),
             "outp": np.array([0.0, 0.2, 0.0]), "outn": np.array([0.0, -0.2, 0.0])}
    values = part(sides).instance(20, 27.0)
    assert values["code"] == 20 and values["kerr"] == pytest.approx(20e-5)
    assert values["vos_rep"] == pytest.approx(2e-3)
    assert values["drref"] == pytest.approx(0.02) and values["dsense"] == pytest.approx(-0.2)
    assert [values[f"vos{cell}"] for cell in range(1, 5)] == pytest.approx([1e-4, 4e-4, 7e-4, 10e-4])
    assert values["dc1_common"] == pytest.approx(0.2) and values["dc1"] == pytest.approx(0.1)
    assert values["dc2_common"] == pytest.approx(0.0) and values["dc2"] == pytest.approx(0.2)
    assert part(sides).instance(20, 125.0)["vos_rep"] == pytest.approx(3e-3)


# cutoff

def test_cutoff_of_a_butterworth_response():
    frequency = np.logspace(3, 7, 801)
    poles = np.array([1.9, 2.0, 2.08])
    s = 1j * frequency[None, :] / (poles[:, None] * 1e6)
    response = 0.97 / (s * s + math.sqrt(2) * s + 1)
    # 3 dB down exactly, a little below the half-power point
    expected = poles * (10 ** 0.3 - 1) ** 0.25
    assert population.cutoff_mhz(frequency, response) == pytest.approx(expected, rel=1e-4)


def test_response_without_a_cutoff_fails():
    frequency = np.logspace(3, 7, 801)
    with pytest.raises(PopulationError):
        population.cutoff_mhz(frequency, np.ones((1, 801), dtype=complex))


def test_pass_needs_every_condition_within_the_band():
    cutoffs = np.array([[1.95, 2.05], [1.91, 2.0], [2.0, np.nan], [1.92, 2.08]])
    assert list(population.passes(cutoffs)) == [True, False, False, True]


# data file

def rows():
    count = len(population.conditions())
    result = []
    for index in range(1, population.PARTS + 1):
        cutoffs = np.linspace(1.95, 2.05, count) + index * 1e-4
        if index % 50 == 0:
            result.append((index, None, "not_biquad", 16, cutoffs, np.full(count, np.nan), cutoffs))
        else:
            result.append((index, 15, "", 16, cutoffs, cutoffs, cutoffs))
    return result


def test_table_reads_back(tmp_path):
    path = tmp_path / "population.csv"
    population.write_table(path, rows())
    read = population.read_table(path)
    assert len(read) == population.PARTS
    assert read[49][1] is None and read[49][2] == "not_biquad" and read[49][5] is None
    assert read[0][1] == 15 and read[0][4] == pytest.approx(rows()[0][4], abs=1e-6)


def test_missing_table_fails(tmp_path):
    with pytest.raises(PopulationError):
        population.read_table(tmp_path / "population.csv")


@pytest.mark.parametrize("garble", [
    lambda lines: lines[:-1],
    lambda lines: [lines[0].replace("part,", "parts,")] + lines[1:],
    lambda lines: lines[:5] + [lines[5].replace("1.9", "x.9", 1)] + lines[6:],
    lambda lines: lines[:5] + [lines[5].rsplit(",", 1)[0]] + lines[6:],
    lambda lines: lines[:3] + [lines[3].replace(",15,,", ",,,", 1)] + lines[4:],
    lambda lines: lines[:3] + [lines[3].replace(",15,,", ",40,,", 1)] + lines[4:],
    lambda lines: lines[:50] + [lines[50].replace(",,not_biquad,", ",15,not_biquad,", 1)] + lines[51:],
    lambda lines: lines[:50] + [lines[50].replace(",,,,,", ",,1.0,,,", 1)] + lines[51:],
    lambda lines: [lines[0], lines[2], lines[1]] + lines[3:],
])
def test_garbled_table_fails(tmp_path, garble):
    path = tmp_path / "population.csv"
    population.write_table(path, rows())
    lines = path.read_text().splitlines()
    path.write_text("\n".join(garble(lines)) + "\n")
    with pytest.raises(PopulationError):
        population.read_table(path)
