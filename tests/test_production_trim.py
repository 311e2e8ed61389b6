"""Tests of the production trim on synthetic and transistor readings."""

import json
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import least_squares

from wheeltrim import dac, production
from wheeltrim.production import (FIRST_CODES, HALF_STEP, MAX_PASSES, RATIO, TARGET_MHZ, Reading, TrimRefused,
                                  add_noise, choose, f3_over_f0, next_codes)

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from scripts import trim_cases, trim_design  # noqa: E402

CASES = ROOT / "tests" / "cases" / "trim" / "cases.json"
DATA = json.loads(CASES.read_text())
BY_NAME = {item["name"]: item for item in DATA["cases"]}
TRANSISTOR = json.loads((ROOT / "tests" / "cases" / "trim" / "transistor.json").read_text())
ACCURACY = trim_cases.ACCURACY

# known misses, each with its reason
FIXED_POLE = ("wrong code: a cell pole at {pole} MHz that stays put while the code moves f0 lies within the model "
              "tolerance, and the -3 dB point is read {error} % low")
LAG = ("wrong code: the MOS corner moves the lag {lag} from the design's at this pole frequency, the -3 dB point is "
       "read {error} % {side} and the target lies 0.3 step from the code")
MISSES = {
    "excess_400MHz_code02": FIXED_POLE.format(pole=400, error=0.7),
    "excess_200MHz_code02": FIXED_POLE.format(pole=200, error=1.3),
    "excess_200MHz_code16": FIXED_POLE.format(pole=200, error=1.4),
    **{f"lag_-0.004_code{code:02d}_high": LAG.format(lag="-0.004", error=0.57, side="high") for code in (6, 16, 25)},
    **{f"lag_+0.004_code{code:02d}_low": LAG.format(lag="+0.004", error=0.57, side="low") for code in (6, 16, 25)},
}


def marked(name):
    if name not in MISSES:
        return name
    return pytest.param(name, marks=pytest.mark.xfail(reason=MISSES[name], raises=AssertionError, strict=True))


def names(*families):
    return [marked(item["name"]) for item in DATA["cases"] if item["family"] in families]


def readings(rows):
    return trim_cases.to_readings(rows)


def run(item, **options):
    return production.trim(trim_cases.reader(item["readings"]), tone_mhz=item["tone_mhz"], **options)


def distance(f3, code):
    return abs(math.log(f3[code] / TARGET_MHZ))


def acceptable(expect, code):
    """The best code, or its neighbour when the target lies within ACCURACY of their half-step boundary."""
    return code == expect["code"] or trim_cases.near_boundary(expect, code)


def f3_error(item, result):
    best = item["expect"]["code"]
    return math.log(result.f3_mhz[best] / item["expect"]["f3_mhz"][best])


# --- The cases file ----------------------------------------------------------------------------


def test_cases_say_they_are_generated():
    first_key, first_value = next(iter(DATA.items()))
    assert first_key == "generated"
    assert "scripts/trim_cases.py" in first_value


def test_cases_are_what_the_generator_writes(tmp_path):
    out = tmp_path / "cases.json"
    subprocess.run([sys.executable, str(ROOT / "scripts" / "trim_cases.py"), "--out", str(out)], check=True)
    assert out.read_text() == CASES.read_text()


def test_cases_use_the_reads_constants():
    assert DATA["target_mhz"] == TARGET_MHZ
    assert DATA["tone_mhz"] == production.TONE_MHZ == 0.5
    assert DATA["reading_db_rms"] == production.READING_DB_RMS
    assert DATA["reading_deg_rms"] == production.READING_DEG_RMS
    assert DATA["ratio"] == RATIO
    assert DATA["tone_peak"] == production.TONE_PEAK and DATA["full_scale"] == production.FULL_SCALE


# --- Design facts ------------------------------------------------------------------------------


def test_code_law_is_the_dacs():
    assert production.RATIO == dac.RATIO == 1.0215
    assert [float(production.kappa(code)) for code in range(32)] == pytest.approx(
        [dac.tap_k(code) / dac.KMID - 1 for code in range(32)], abs=1e-15)
    # f0 rises with the code, a little under 2.15 % a step at the low codes
    assert production.pole_mhz(1.0, 1) / production.pole_mhz(1.0, 0) == pytest.approx(1.021148, rel=1e-6)
    assert production.pole_mhz(1.0, 31) / production.pole_mhz(1.0, 30) == pytest.approx(1.021402, rel=1e-6)
    assert HALF_STEP == pytest.approx(0.010637, rel=1e-4)


@pytest.mark.parametrize("q", [0.5, 0.68, 1 / math.sqrt(2), 0.733, 0.78, 1.5])
def test_f3_over_f0_without_lag_is_the_closed_form(q):
    a = 1 - 1 / (2 * q * q)
    assert f3_over_f0(q, lag=0.0) == pytest.approx(math.sqrt(a + math.sqrt(a * a + 1)), rel=1e-12)


def test_lag_moves_f3_by_several_percent():
    assert f3_over_f0(1 / math.sqrt(2), lag=0.0) == pytest.approx(1.0, abs=1e-12)
    assert f3_over_f0(1 / math.sqrt(2), lag=0.035) == pytest.approx(1.0512, abs=1e-4)


def test_nominal_is_each_corner_between_them_and_the_end_beyond():
    slow, typical, fast = production.DESIGN
    assert production.nominal(typical.f0_mhz) == typical
    assert production.nominal(0.5 * slow.f0_mhz).q == slow.q
    assert production.nominal(2 * fast.f0_mhz).lag == fast.lag
    middle = math.sqrt(typical.f0_mhz * fast.f0_mhz)
    between = production.nominal(middle)
    assert between.q[0] == pytest.approx((typical.q[0] + fast.q[0]) / 2, abs=1e-12)
    assert between.bias == pytest.approx((typical.bias + fast.bias) / 2, abs=1e-12)
    # slow to fast: Q and the lag rise with the pole frequency
    assert slow.f0_mhz < typical.f0_mhz < fast.f0_mhz
    assert slow.q[0] < typical.q[0] < fast.q[0] and slow.lag[0] < typical.lag[0] < fast.lag[0]


def test_tone_level_floor_and_full_scale_clear_every_response_in_reach():
    rows = [r for item in DATA["cases"] if item["family"] in ("design", "mismatch", "noisy") for r in item["readings"]]
    assert min(r["gain_db"] for r in rows) > production.MIN_TONE_DB + 10
    assert max(r["peak"] for r in rows) < 0.6 * production.FULL_SCALE


# --- Passes ------------------------------------------------------------------------------------


class Reads:
    """Reads a case's stored readings and keeps the passes that the procedure asked for."""

    def __init__(self, item):
        self.read_one = trim_cases.reader(item["readings"])
        self.passes = []

    def __call__(self, codes):
        self.passes.append(tuple(codes))
        return self.read_one(codes)


def test_first_pass_reads_the_first_codes():
    assert next_codes([]) == FIRST_CODES == (0, 8, 16, 24, 31)


def test_later_passes_read_the_candidate_and_its_neighbours():
    item = BY_NAME["design_code13"]
    reads = Reads(item)
    result = production.trim(reads)
    assert result.code == 13
    assert reads.passes == [FIRST_CODES, (12, 13, 14)]
    assert set(result.codes) == set(FIRST_CODES) | {12, 13, 14}


def test_a_read_code_is_not_read_again():
    reads = Reads(BY_NAME["design_code16"])
    assert production.trim(reads).code == 16
    assert reads.passes == [FIRST_CODES, (15, 17)]


def test_end_code_has_one_neighbour():
    reads = Reads(BY_NAME["design_code00"])
    assert production.trim(reads).code == 0
    assert reads.passes == [FIRST_CODES, (1,)]


def test_passes_stop_at_the_limit():
    for item in DATA["cases"]:
        if item["family"] in ("noisy", "mismatch"):
            reads = Reads(item)
            try:
                production.trim(reads)
            except TrimRefused:
                continue
            assert 2 <= len(reads.passes) <= MAX_PASSES


def test_choose_waits_for_every_pass():
    item = BY_NAME["design_code13"]
    first = readings(item["readings"])
    first = [r for r in first if r.code in FIRST_CODES]
    with pytest.raises(TrimRefused, match="too_few_codes"):
        choose(first)
    assert next_codes(first) == (12, 13, 14)
    more = [r for r in readings(item["readings"]) if r.code in (12, 13, 14)]
    assert choose(first + more).code == 13


# --- Exact readings ----------------------------------------------------------------------------


@pytest.mark.parametrize("name", names("design", "boundary"))
def test_the_designs_own_shape_is_read_exactly(name):
    item = BY_NAME[name]
    expect = item["expect"]
    result = run(item)
    assert result.code == expect["code"]
    for code in range(32):
        assert result.f3_mhz[code] == pytest.approx(expect["f3_mhz"][code], rel=1e-7)
    gain, pole, q, lag = trim_cases.terms(item["part"], result.code)
    assert result.gain_db == pytest.approx(gain, abs=1e-6)
    assert result.q == pytest.approx(q, abs=1e-7)
    assert result.residual < 1e-3


def test_boundary_pairs_pick_each_side():
    """Unequal distances in both orders: the lower code wins once and the higher once."""
    for low in (3, 15, 27):
        lower, upper = BY_NAME[f"boundary_{low}_{low + 1}_low"], BY_NAME[f"boundary_{low}_{low + 1}_high"]
        assert (lower["expect"]["code"], upper["expect"]["code"]) == (low, low + 1)
        assert (run(lower).code, run(upper).code) == (low, low + 1)


def test_every_code_is_an_answer():
    codes = sorted(run(BY_NAME[f"design_code{code:02d}"]).code for code in range(32))
    assert codes == list(range(32))
    assert run(BY_NAME["design_fast_edge"]).code == 0
    assert run(BY_NAME["design_slow_edge"]).code == 31


@pytest.mark.parametrize("name", names("mismatch", "counter", "process", "excess"))
def test_parts_with_offsets_give_the_best_code(name):
    item = BY_NAME[name]
    result = run(item)
    assert acceptable(item["expect"], result.code)


@pytest.mark.parametrize("name", names("mismatch", "counter"))
def test_parts_with_offsets_are_read_within_the_accuracy(name):
    item = BY_NAME[name]
    assert abs(f3_error(item, run(item))) < ACCURACY


# --- Counter-examples ----------------------------------------------------------------------------


def one_gain_code(item):
    """A lagged biquad with one gain and one Q for every code and f0 on the design's law, as a fit that imposes
    the law and the gain would read the first pass."""
    rows = [r for r in readings(item["readings"]) if r.code in FIRST_CODES]
    codes = np.array([r.code for r in rows])
    gains, phases = np.array([r.gain_db for r in rows]), np.array([r.phase_deg for r in rows])
    design = production.nominal(1.87)

    def residuals(p):
        h = production.response(item["tone_mhz"], p[0], production.pole_mhz(math.exp(p[1]), codes), p[2],
                                design.lag[0])
        return np.concatenate([(20 * np.log10(abs(h)) - gains) / production.READING_DB_RMS,
                               (np.degrees(np.angle(h)) - phases) / production.READING_DEG_RMS])

    p = least_squares(residuals, [0.0, math.log(1.9), 0.72], x_scale="jac").x
    f3 = [production.pole_mhz(math.exp(p[1]), code) * f3_over_f0(p[2], design.lag[0]) for code in range(32)]
    return min(range(32), key=lambda code: abs(math.log(f3[code] / TARGET_MHZ)))


@pytest.mark.parametrize("name", ["counter_bent_law_fast", "counter_bent_law_slow", "counter_gain_tilt"])
def test_one_gain_and_the_designs_law_miss_a_code_the_procedure_does_not(name):
    """A part whose law bends and whose gain tilts over the codes, as a mismatched part's do, is a code off
    when one gain and the design's law are imposed; the procedure gives it the best code."""
    item = BY_NAME[name]
    best = item["expect"]["code"]
    assert abs(one_gain_code(item) - best) >= 1
    assert run(item).code == best


# --- Noisy readings -------------------------------------------------------------------------------


@pytest.mark.parametrize("name", names("noisy"))
def test_noisy_readings_give_the_best_code_or_its_near_neighbour(name):
    item = BY_NAME[name]
    expect = item["expect"]
    try:
        result = run(item)
    except TrimRefused as error:
        assert error.reason == "out_of_reach" and trim_cases.near_reach(expect)
        return
    assert acceptable(expect, result.code)
    assert abs(f3_error(item, result)) < ACCURACY


def test_noisy_readings_count():
    noisy = [item for item in DATA["cases"] if item["family"] == "noisy"]
    exact = sum(trim_cases.outcome(item) == "exact" for item in noisy)
    assert len(noisy) == 200
    assert exact >= 185  # 189; the others are near-boundary neighbours and one part at the end of the reach


def test_accuracy_on_parts_of_the_designs_spread():
    """The -3 dB point at the best code over the mismatch and noisy families: about 0.08 % rms, and within
    ACCURACY at most."""
    errors = []
    for item in DATA["cases"]:
        if item["family"] in ("mismatch", "noisy"):
            try:
                errors.append(f3_error(item, run(item)))
            except TrimRefused:
                continue
    errors = np.array(errors)
    assert len(errors) >= 255
    assert 0.0005 < np.std(errors) < 0.0011
    assert np.max(np.abs(errors)) < ACCURACY
    assert abs(np.mean(errors)) < 0.0002


# --- Refusals ------------------------------------------------------------------------------------


@pytest.mark.parametrize("name", names("refusal"))
def test_refusals(name):
    item = BY_NAME[name]
    with pytest.raises(TrimRefused) as caught:
        run(item)
    assert caught.value.reason == item["expect"]["refused"]
    assert isinstance(caught.value, ValueError)


def test_an_extra_pole_is_blamed_on_the_part_not_the_dac():
    for name in ("refuse_output_pole", "refuse_output_pole_20MHz", "refuse_zero"):
        with pytest.raises(TrimRefused) as caught:
            run(BY_NAME[name])
        assert caught.value.reason in ("not_biquad", "unlike_design")


def typical():
    return readings(BY_NAME["design_code16"]["readings"])


def wanted(rows):
    """The first pass and the passes that the typical part asks for, from every code's readings."""
    by_code = {r.code: r for r in rows}
    return production.trim(lambda codes: [by_code[code] for code in codes])


@pytest.mark.parametrize("field, value", [("gain_db", float("nan")), ("phase_deg", float("inf")),
                                          ("peak", None), ("peak", float("nan"))])
def test_missing_values_refused(field, value):
    rows = typical()
    rows[8] = Reading(**{**vars(rows[8]), field: value})
    with pytest.raises(TrimRefused, match="missing_tone"):
        wanted(rows)


def test_clip_limit_is_the_given_full_scale():
    rows = typical()
    by_code = {r.code: r for r in rows}
    highest = max(r.peak for r in rows)
    assert production.trim(lambda codes: [by_code[code] for code in codes], full_scale=highest * 1.001).code == 16
    with pytest.raises(TrimRefused, match="clipped"):
        production.trim(lambda codes: [by_code[code] for code in codes], full_scale=highest)


def test_target_outside_the_reach_refused():
    by_code = {r.code: r for r in typical()}
    assert production.trim(lambda codes: [by_code[code] for code in codes]).code == 16
    with pytest.raises(TrimRefused, match="out_of_reach"):
        production.trim(lambda codes: [by_code[code] for code in codes], target_mhz=1.30)
    with pytest.raises(TrimRefused, match="out_of_reach"):
        production.trim(lambda codes: [by_code[code] for code in codes], target_mhz=3.2)


def test_a_phase_beyond_any_pole_is_refused_not_raised():
    rows = typical()
    rows = [Reading(r.code, r.gain_db, r.phase_deg + 60.0, r.peak) for r in rows]
    with pytest.raises(TrimRefused):
        wanted(rows)
    rows = [Reading(r.code, r.gain_db, r.phase_deg - 150.0, r.peak) for r in typical()]
    with pytest.raises(TrimRefused):
        wanted(rows)


def test_a_fit_that_does_not_converge_is_refused(monkeypatch):
    real = production.least_squares

    def stalled(*args, **kwargs):
        solution = real(*args, **{**kwargs, "max_nfev": 1})
        solution.success = False
        return solution

    monkeypatch.setattr(production, "least_squares", stalled)
    with pytest.raises(TrimRefused, match="not_biquad"):
        wanted(typical())


def test_a_repeated_or_a_missing_code_is_refused():
    rows = [r for r in typical() if r.code in FIRST_CODES]
    with pytest.raises(TrimRefused, match="too_few_codes"):
        choose(rows + rows[:1])
    with pytest.raises(TrimRefused, match="too_few_codes"):
        choose(rows[:4])
    with pytest.raises(TrimRefused, match="too_few_codes"):
        choose([])


# --- Noise helper -------------------------------------------------------------------------------


def test_add_noise_size_and_seed():
    rows = typical() * 500
    noisy = add_noise(rows, 5)
    assert noisy == add_noise(rows, np.random.default_rng(5))
    assert noisy != add_noise(rows, 6)
    db = np.array([n.gain_db - r.gain_db for n, r in zip(noisy, rows)])
    deg = np.array([n.phase_deg - r.phase_deg for n, r in zip(noisy, rows)])
    assert np.std(db) == pytest.approx(production.READING_DB_RMS, rel=0.03)
    assert np.std(deg) == pytest.approx(production.READING_DEG_RMS, rel=0.03)
    assert abs(np.mean(db)) < 1e-4 and abs(np.mean(deg)) < 1e-3
    assert all(n.peak == pytest.approx(r.peak * 10 ** ((n.gain_db - r.gain_db) / 20), rel=1e-12)
               for n, r in zip(noisy[:50], rows))
    assert [r.code for r in noisy] == [r.code for r in rows]


# --- The tests catch the wrong procedure ----------------------------------------------------------


def wrong_codes():
    wrong = 0
    for item in DATA["cases"]:
        if item["family"] in ("design", "boundary", "mismatch"):
            try:
                wrong += run(item).code != item["expect"]["code"]
            except TrimRefused:
                wrong += 1
    return wrong


def test_f0_in_place_of_f3_is_caught(monkeypatch):
    monkeypatch.setattr(production, "f3_over_f0", lambda q, lag=0.0: 1.0)
    assert wrong_codes() > 80  # of 100


def test_code_law_of_the_wrong_sign_is_caught(monkeypatch):
    law = production.pole_mhz
    monkeypatch.setattr(production, "pole_mhz", lambda f0_mid, code, ratio=RATIO, compression=production.COMPRESSION:
                        law(f0_mid, code, 1 / ratio, compression))
    assert wrong_codes() > 80


# --- Transistor parts ----------------------------------------------------------------------------


def transistor_reader(part):
    tone = part["tones_mhz"].index(production.TONE_MHZ)
    rows = {code: Reading(code, gains[tone], phases[tone], production.TONE_PEAK * 10 ** (gains[tone] / 20))
            for code, (gains, phases) in enumerate(zip(part["gain_db"], part["phase_deg"]))}
    return lambda codes: [rows[code] for code in codes]


TRANSISTOR_MISSES = {}


def transistor_names():
    names = []
    for part in TRANSISTOR["parts"]:
        name = part["name"]
        reason = TRANSISTOR_MISSES.get(name)
        names.append(pytest.param(name, marks=pytest.mark.xfail(reason=reason, raises=AssertionError, strict=True))
                     if reason else name)
    return names


def test_transistor_parts_say_they_are_generated():
    assert "scripts/trim_design.py" in TRANSISTOR["generated"]
    corners = {part["corner"] for part in TRANSISTOR["parts"]}
    assert {"tt", "ss", "ff"} <= corners


def test_design_shape_is_the_nominal_transistor_parts():
    parts = {part["name"]: part for part in TRANSISTOR["parts"]}
    assert trim_design.design(parts) == production.DESIGN


@pytest.mark.parametrize("name", transistor_names())
def test_transistor_parts_give_their_best_code(name):
    part = next(part for part in TRANSISTOR["parts"] if part["name"] == name)
    f3 = part["f3_mhz"]
    best = min(range(32), key=lambda code: abs(math.log(f3[code] / TARGET_MHZ)))
    result = production.trim(transistor_reader(part))
    gap = distance(f3, result.code) - distance(f3, best)
    assert result.code == best or gap < 2 * ACCURACY
    if part["corner"] in ("tt", "ss", "ff"):
        assert abs(math.log(result.f3_mhz[best] / f3[best])) < ACCURACY


def test_sweep_reader_refuses_a_garbled_sweep(tmp_path):
    folder = tmp_path / "spec" / "tone_sweep" / "tt"
    folder.mkdir(parents=True)
    (folder / "tone_sweep.json").write_text('{"corner": "tt", "seed": "", "tones_mhz": [0.5], "codes": []}')
    with pytest.raises(trim_design.SweepError):
        trim_design.read_sweeps(tmp_path)
    (folder / "tone_sweep.json").write_text("{not json")
    with pytest.raises(trim_design.SweepError):
        trim_design.read_sweeps(tmp_path)
    with pytest.raises(trim_design.SweepError):
        trim_design.read_sweeps(tmp_path / "empty")
