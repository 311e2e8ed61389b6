"""Tests of the mismatch statistics, the population's parts, cutoffs and data file, on known answers."""

import math

import numpy as np
import pytest

from wheeltrim import blocks, mismatch, population, production, sim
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

def test_two_vprog_readings_give_beta_and_vos_at_each_code():
    beta = np.array([[2.5e-4, 2.45e-4], [2.4e-4, 2.42e-4]])  # [copy, code]
    vos = np.array([[-3e-3, -2e-3], [1e-3, 4e-3]])
    vprog = np.array([[0.22, 0.26], [0.44, 0.48]])  # [code, side]
    readings = mismatch.Transconductors(vprog, None, None, None, {})
    values = beta[..., None] * (vprog[None] + vos[..., None])
    found_beta, found_vos = readings.lines(values)
    assert found_beta == pytest.approx(beta) and found_vos == pytest.approx(vos)


def test_stepped_source_takes_each_value_at_its_step():
    line = mismatch._stepped("vtest", [0.695, 0.586, 0.5])
    assert line == "Bvtest vtest 0 v = pwl(v(step), 0, 0.695, 1, 0.586, 2, 0.5)"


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


def test_drawn_string_drops_its_dummies_and_probes_its_end_units():
    units = [f"X{code} tp{code - 1} tp{code} vss rppd l=4u w=1u b=0" for code in range(1, 32)]
    units += [f"X{40 + code} tn{code} tn{code - 1} vss rppd l=4u w=1u b=0" for code in range(1, 32)]
    netlist = "\n".join([".subckt trim_dac vdd vss vrefp vrefn trim0 vtp vtn vcm", "X90 vrefp vrefp vss rppd l=4u w=1u",
                         "X91 tp0 vrefp vss rppd l=4u w=1u", "X92 tn0 vrefn vss rppd l=4u w=1u", *units, ".ends"])
    assert mismatch._string(netlist).count(" rppd ") == 64
    probes = mismatch._passive_probes(netlist, 2)
    assert "@n.xdac2.x91.nr1[nsmm_rsh]" in probes and "@n.xdac2.x92.nr1[nsmm_rsh]" in probes
    assert not any(".x90." in probe for probe in probes)


# parts

def part(sides, process=3):
    temperatures, codes = len(mismatch.TEMPERATURES), len(mismatch.LAW_CODES)
    cell_vos = np.zeros((4, temperatures, codes))
    cell_vos[:, :, :] = (np.arange(4)[:, None, None] * 1e-4 + np.arange(temperatures)[None, :, None] * 1e-5
                         + np.array([0.0, 1.0, 2.0, 3.0, 5.0])[None, None, :] * 1e-6)
    replica_vos = np.tile([1e-3, 2e-3, 3e-3, 4e-3, 6e-3], (temperatures, 1)) * np.array([1, 2, 3])[:, None]
    sense = np.tile([-0.1, -0.2, -0.3, -0.4, -0.5], (temperatures, 1))
    return population.Part(
        1, process, cell_vos, np.full((4, temperatures, codes), 1e-3), replica_vos, np.zeros((temperatures, codes)),
        np.tile(np.arange(32) * 1e-5, (temperatures, 1)), np.array([0.01, 0.02, 0.03]), sense, sides)


SIDES = {"n1p": np.array([0.3, 0.3, 0.3]), "n1n": np.array([0.1, 0.1, 0.1]),
         "outp": np.array([0.0, 0.2, 0.0]), "outn": np.array([0.0, -0.2, 0.0])}


def test_instance_takes_the_part_at_its_temperature_and_code():
    values = part(SIDES).instance(16, 27.0)
    assert values["code"] == 16 and values["kerr"] == pytest.approx(16e-5)
    assert values["vos_rep"] == pytest.approx(6e-3)
    assert values["drref"] == pytest.approx(0.02) and values["dsense"] == pytest.approx(-0.3)
    assert [values[f"vos{cell}"] for cell in range(1, 5)] == pytest.approx(
        [1.2e-5, 1.12e-4, 2.12e-4, 3.12e-4])
    assert values["dc1_common"] == pytest.approx(0.2) and values["dc1"] == pytest.approx(0.1)
    assert values["dc2_common"] == pytest.approx(0.0) and values["dc2"] == pytest.approx(0.2)
    assert part(SIDES).instance(16, 125.0)["vos_rep"] == pytest.approx(9e-3)


@pytest.mark.parametrize("code, replica, sense", [(0, 1e-3, -0.1), (4, 1.5e-3, -0.15), (20, 3.5e-3, -0.35),
                                                  (27, 4.857142857e-3, -0.442857143), (31, 6e-3, -0.5)])
def test_instance_interpolates_between_the_law_codes(code, replica, sense):
    values = part(SIDES).instance(code, -40.0)
    assert values["vos_rep"] == pytest.approx(replica, rel=1e-6)
    assert values["dsense"] == pytest.approx(sense, rel=1e-6)
    assert values["kerr"] == pytest.approx(code * 1e-5)


def statistics_for(count=40):
    rng = np.random.default_rng(11)
    temperatures, codes = len(mismatch.TEMPERATURES), len(mismatch.LAW_CODES)
    transconductor = mismatch._names("vos", mismatch.LAW_CODES) + mismatch._names("dbeta", mismatch.LAW_CODES)
    groups = {
        "cell": Statistics.of(transconductor, rng.normal(0, 1e-3, (count, 2 * temperatures * codes))),
        "replica": Statistics.of(transconductor, rng.normal(0, 2e-3, (count, 2 * temperatures * codes))),
        "kerr": Statistics.of(mismatch._names("kerr", range(32)), rng.normal(0, 1e-3, (count, temperatures * 32))),
        "rref": Statistics.of(mismatch._names("rref"), rng.normal(0, 1e-3, (count, temperatures))),
        "sense": Statistics.of(mismatch._names("sense", mismatch.LAW_CODES),
                               rng.normal(0, 1e-2, (count, temperatures * codes))),
    }
    units = sorted({unit for units in blocks.integrator_units().values() for unit in units})
    for unit in units:
        groups[unit] = Statistics.of(mismatch._names("cap"), np.outer(rng.normal(0, 2e-4, count), np.ones(temperatures)))
    return groups, {unit: 4e-12 for unit in units}


def test_parts_fill_the_process_draws_in_equal_blocks():
    groups, capacitance = statistics_for()
    parts = population.draw_parts(groups, capacitance, count=20, draws=4)
    assert [drawn.process for drawn in parts] == [1] * 5 + [2] * 5 + [3] * 5 + [4] * 5
    assert [drawn.index for drawn in parts] == list(range(1, 21))
    assert parts[0].cell_vos.shape == (4, 3, 5) and parts[0].sense.shape == (3, 5)
    assert population.process_of("typical", parts[7]) == 0 and population.process_of("process", parts[7]) == 2


def test_guess_groups_span_at_most_twice_the_width():
    assert population.guess_groups([16, 3, 0, 8, 9, 31, 24, 17], width=4) == [[0, 3, 8], [9, 16, 17], [24, 31]]
    assert population.guess_groups([5], width=4) == [[5]]
    assert population.guess_groups([], width=4) == []


# process draws

def test_process_header_takes_the_statistical_sections_and_the_seed():
    text = population.process_header(HEADER, 4003)
    for section in ("mos_tt_stat", "res_typ_stat", "cap_typ_stat"):
        assert section in text
    assert "cornerMOSlv.lib mos_tt\n" in text and "hbt_typ\n" in text and "dio_tt\n" in text
    assert ".option seed=4003 reltol=1e-4" in text


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("cornerMOShv.lib mos_tt", "cornerMOShv.lib mos_ss"),
    lambda text: text.replace("cornerRES.lib res_typ", "cornerRES.lib res_wcs"),
    lambda text: text.replace(".lib /kit/models/cornerCAP.lib cap_typ\n", ""),
    lambda text: text.replace("cornerCAP.lib cap_typ", "cornerCAP.lib cap_typ_mismatch"),
    lambda text: text.replace("seed=1 ", ""),
])
def test_process_header_of_another_corner_or_without_a_seed_fails(edit):
    with pytest.raises(PopulationError):
        population.process_header(edit(HEADER), 4003)


def test_draws_that_move_between_conditions_fail():
    conditions = population.conditions()
    fitted = {(number, temp, vdd): (None, 1e5 * (1 + 0.03 * number) * (1 + 0.001 * temp))
              for number in (0, 1) for temp, vdd in conditions}
    cards = {(number, temp, vdd): {"c1": 8.9e-12 * (1 - 0.02 * number) * (1 + 1e-5 * temp)}
             for number in (0, 1) for temp, vdd in conditions}
    population.check_draws(fitted, cards, [1])
    moved = dict(fitted)
    moved[1, 125.0, 3.6] = (None, fitted[1, 125.0, 3.6][1] * 1.01)
    with pytest.raises(PopulationError):
        population.check_draws(moved, cards, [1])
    moved = dict(cards)
    moved[1, -40.0, 3.0] = {"c1": cards[1, -40.0, 3.0]["c1"] * 0.99}
    with pytest.raises(PopulationError):
        population.check_draws(fitted, moved, [1])
    with pytest.raises(PopulationError):
        population.check_draws(fitted, {key: value for key, value in cards.items() if key[1] == 27.0 and key[2] == 3.3},
                               [1])


# cutoff

def butterworth_db(frequency, poles, gain=0.97):
    s = 1j * frequency[None, :] / (np.asarray(poles)[:, None] * 1e6)
    return 20 * np.log10(np.abs(gain / (s * s + math.sqrt(2) * s + 1)))


def test_cutoff_of_a_butterworth_response():
    frequency = np.logspace(3, 7, 801)
    poles = np.array([1.9, 2.0, 2.08])
    # 3 dB down exactly, a little below the half-power point
    expected = poles * (10 ** 0.3 - 1) ** 0.25
    assert population.cutoff_mhz(frequency, butterworth_db(frequency, poles)) == pytest.approx(expected, rel=1e-4)


def test_cutoff_over_a_band_against_a_separate_reference():
    poles = np.array([1.5, 2.0, 2.9])
    band = 6e5 * 10 ** (np.arange(201) / 200)
    reference = butterworth_db(np.array([1e3]), poles)[:, 0]
    expected = poles * (10 ** 0.3 - 1) ** 0.25
    found = population.cutoff_mhz(band, butterworth_db(band, poles), reference)
    assert found == pytest.approx(expected, rel=1e-4)
    # a reference 1 dB lower moves the point up, a factor of 2 or a swapped sign would show
    assert (population.cutoff_mhz(band, butterworth_db(band, poles), reference - 1) > found * 1.05).all()


def test_response_without_a_cutoff_fails():
    frequency = np.logspace(3, 7, 801)
    with pytest.raises(PopulationError):
        population.cutoff_mhz(frequency, np.zeros((1, 801)))


def test_band_that_starts_above_the_cutoff_fails():
    band = 6e5 * 10 ** (np.arange(201) / 200)
    with pytest.raises(PopulationError):
        population.cutoff_mhz(band, butterworth_db(band, [0.4]), butterworth_db(np.array([1e3]), [0.4])[:, 0])


def test_pass_needs_every_condition_within_the_band():
    cutoffs = np.array([[1.95, 2.05], [1.91, 2.0], [2.0, np.nan], [1.92, 2.08]])
    assert list(population.passes(cutoffs)) == [True, False, False, True]
    assert list(population.passes(cutoffs, population.NARROW_BAND_MHZ)) == [True, False, False, False]
    assert list(population.passes(np.array([[1.94, 2.06], [1.9399, 2.0]]), population.NARROW_BAND_MHZ)) == [True, False]


def test_drift_from_the_test_condition():
    conditions = population.conditions()
    cutoffs = np.full((2, len(conditions)), 2.0)
    cutoffs[0, conditions.index((-40.0, 3.3))] = 2.03
    cutoffs[1, conditions.index((125.0, 3.3))] = 1.95
    assert population.drift_pct(cutoffs) == pytest.approx([1.5, 0.0])
    assert population.drift_pct(cutoffs, 125.0) == pytest.approx([0.0, -2.5])


# code law

def test_kappa_follows_the_tap_law():
    kappa = population.kappa()
    assert kappa[0] == pytest.approx(1.0215 ** 15.5 - 1) and kappa[31] == pytest.approx(1.0215 ** -15.5 - 1)
    assert kappa[15] == pytest.approx(1.0215 ** 0.5 - 1) and kappa[16] == pytest.approx(1.0215 ** -0.5 - 1)


def test_law_bend_and_gain_tilt_of_known_parts():
    codes = np.arange(32)
    kappa = population.kappa()
    bends = np.array([0.012, -0.004])
    cutoffs = production.pole_mhz(2.0, codes)[None, :] * np.exp(0.003 + bends[:, None] * kappa[None, :])
    assert population.law_bend(cutoffs) == pytest.approx(bends, abs=1e-9)
    tilts = np.array([-0.003, 0.002])
    gains = -0.03 + 20 / math.log(10) * tilts[:, None] * kappa[None, :]
    assert population.gain_tilt(gains) == pytest.approx(tilts, abs=1e-9)
    # a law that follows the fit's own code law has no bend, whatever its mid-code cutoff
    assert population.law_bend(production.pole_mhz(np.array([[1.9], [2.1]]), codes)) == pytest.approx([0, 0], abs=1e-12)
    law = population.Law(cutoffs, gains)
    assert law.bend == pytest.approx(bends, abs=1e-9) and law.tilt == pytest.approx(tilts, abs=1e-9)


@pytest.mark.parametrize("values", [np.full((2, 31), 2.0), np.full(32, 2.0), np.array([[2.0] * 31 + [np.nan]]),
                                    np.array([[2.0] * 31 + [-1.0]])])
def test_law_of_missing_or_garbled_codes_fails(values):
    with pytest.raises(PopulationError):
        population.law_bend(values)


@pytest.mark.parametrize("values", [np.zeros((2, 31)), np.array([[0.0] * 31 + [np.inf]])])
def test_tilt_of_missing_or_garbled_codes_fails(values):
    with pytest.raises(PopulationError):
        population.gain_tilt(values)


def test_nearest_code_in_both_orders():
    target = production.TARGET_MHZ
    rising = target * 1.0215 ** (np.arange(32) - 15.3)  # code 15 lies 0.3 steps low, code 16 0.7 steps high
    assert population.nearest_code(rising) == 15
    falling_side = target * 1.0215 ** (np.arange(32) - 15.7)
    assert population.nearest_code(falling_side) == 16
    assert population.nearest_code(rising, [16, 17]) == 16
    assert population.nearest_code(rising, [14, 13]) == 14


def test_best_codes_look_at_the_chosen_code_and_its_neighbours():
    target = production.TARGET_MHZ
    cutoffs = np.array([target * 1.0215 ** (np.arange(32) - offset) for offset in (15.3, 15.7, -0.2, 31.4, 15.0)])
    law = population.Law(cutoffs, np.zeros_like(cutoffs))
    # below the best, above it, at both ends of the codes, a refused part, one far off
    assert population.best_codes(law, [16, 15, 0, 31, None]) == [15, 16, 0, 31, None]
    assert population.best_codes(law, [14, 17, 1, 30, 10]) == [15, 16, 0, 31, 11]


def test_code_error_cost_in_both_orders():
    target = production.TARGET_MHZ
    # code 15 lies 0.3 steps below the target and code 16 0.7 steps above, so code 16 costs 0.4 steps
    cutoffs = np.array([target * 1.0215 ** (np.arange(32) - 15.3), target * 1.0215 ** (np.arange(32) - 15.7)])
    law = population.Law(cutoffs, np.zeros_like(cutoffs))
    step = 100 * math.log(1.0215)
    cost = population.code_error_cost_pct(law, [16, 15], [15, 16])
    assert cost == pytest.approx([0.4 * step, 0.4 * step])
    assert population.code_error_cost_pct(law, [15, None], [15, 16]) == pytest.approx([0.0, 0.0])


# data file

def rows():
    count = len(population.conditions())
    result = []
    for index in range(1, population.PARTS + 1):
        cutoffs = np.linspace(1.95, 2.05, count) + index * 1e-4
        process = 1 + (index - 1) // 20
        if index % 50 == 0:
            result.append((index, process, None, "not_biquad", 16, 0.004, -0.001, cutoffs, np.full(count, np.nan),
                           cutoffs))
        else:
            result.append((index, process, 15, "", 16, 0.004, -0.001, cutoffs, cutoffs, cutoffs))
    return result


def test_table_reads_back(tmp_path):
    path = tmp_path / "population.csv"
    population.write_table(path, rows())
    read = population.read_table(path)
    assert len(read) == population.PARTS
    assert read[49][2] is None and read[49][3] == "not_biquad" and read[49][8] is None
    assert read[0][1] == 1 and read[199][1] == 10
    assert read[0][2] == 15 and read[0][5] == pytest.approx(0.004) and read[0][6] == pytest.approx(-0.001)
    assert read[0][7] == pytest.approx(rows()[0][7], abs=1e-6)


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
    lambda lines: lines[:3] + [lines[3].replace("3,1,15,", "3,11,15,", 1)] + lines[4:],
    lambda lines: lines[:3] + [lines[3].replace("0.004000", "nan", 1)] + lines[4:],
    lambda lines: lines[:3] + [lines[3].replace("-0.001000", "", 1)] + lines[4:],
])
def test_garbled_table_fails(tmp_path, garble):
    path = tmp_path / "population.csv"
    population.write_table(path, rows())
    lines = path.read_text().splitlines()
    path.write_text("\n".join(garble(lines)) + "\n")
    with pytest.raises(PopulationError):
        population.read_table(path)


# runs side by side

def test_parallel_keeps_the_order_of_the_jobs():
    assert sim.parallel(lambda job: job * job, [5, 1, 4, 2], workers=3) == [25, 1, 16, 4]
    assert sim.parallel(lambda job: -job, [7], workers=3) == [-7]


def test_parallel_raises_the_first_failure():
    def job(number):
        if number == 2:
            raise sim.SimulationError("run 2 failed")
        return number

    with pytest.raises(sim.SimulationError, match="run 2 failed"):
        sim.parallel(job, range(6), workers=2)
