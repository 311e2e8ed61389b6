#!/usr/bin/env python3
"""Records on the model that are too long for CI, one sub-command each."""

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from wheeltrim import blocks, model, production, records, sim, spectrum, trim  # noqa: E402
from wheeltrim.records import DATA, FUNDAMENTAL  # noqa: E402

FULL_SCALE = 0.8  # Vpp differential at the output
AMPLITUDES = tuple(float(vpp) for vpp in np.round(np.arange(0.2, 1.6001, 0.1), 3))
COMPARED = (0.8, 1.0, 1.2, 1.4, 1.6)
LONG_PERIODS = 64
SUPPLIES = (3.0, 3.3, 3.6)
TEMPERATURES = tuple(sorted({*range(-40, 126, 15), 27}))
NOMINAL_MHZ = 2.0


def trimmed(corner):
    code, how = records.model_trim(corner)
    print(f"# trim: {how}")
    print(f"trimmed_code = {code}")
    return code, how


@dataclass
class Card:
    values: dict
    tone_gain: float
    valid_swing: float  # Vpp differential at the output
    passband_db: float
    transfer: blocks.Transfer
    fitted: model.Shape
    vprog: float


def corner_card(corner, code):
    """The corner's model card, as model.characterise makes it, read at a code, with the block sweep kept."""
    transfer = blocks.transfer(corner, model.VPROG_GRID, name="transfer_corner")
    fitted = model.fit_shape(transfer)
    points = model.fit_points(corner, fitted, transfer.rref, tag="_corner")
    values = model.parameters(fitted, points, transfer.rref)
    vprog = model.tuning_vprog(fitted, code, transfer.rref)
    passband, cutoff, tone_gain = records.model_gains(corner, values, code, "corner")
    swing = records.valid_swing(fitted, vprog)
    valid = records.output_swing(swing, passband)
    print(f"vprog_v = {vprog:.6g}")
    print(f"model_cutoff_mhz = {cutoff:.6g}")
    print(f"model_passband_db = {passband:.4g}")
    print(f"valid_swing_input_vpp = {swing:.4g}")
    print(f"valid_swing_output_vpp = {valid:.4g}")
    return Card(values, tone_gain, valid, passband, transfer, fitted, vprog)


def model_point(corner, values, code, tone_gain, vpp, periods=None):
    name = f"model_{vpp * 1000:.0f}mvpp"
    time, vout = records.model_record(corner, values, code, vpp / 2 / tone_gain, name, periods)
    return time, vout


def amplitude(corner):
    code, how = trimmed(corner)
    card = corner_card(corner, code)

    def point(vpp):
        return spectrum.harmonics(*model_point(corner, card.values, code, card.tone_gain, vpp), FUNDAMENTAL)

    results = records.parallel(point, AMPLITUDES)
    print("#  aimed   output    THD      HD3      HD5      HD7")
    rows = []
    for vpp, result in zip(AMPLITUDES, results):
        print(f"# {vpp:5.2f}  {result['vpp']:6.3f}  {result['thd_db']:7.2f}  {result['hd3_db']:7.2f}  "
              f"{result['hd5_db']:7.2f}  {result['hd7_db']:7.2f}")
        rows.append((vpp, result["vpp"], result["thd_db"], result["hd3_db"], result["hd5_db"], result["hd7_db"]))
    full = results[AMPLITUDES.index(FULL_SCALE)]
    print(f"thd_full_scale_db = {full['thd_db']:.6g}")

    notes = records.about("amplitude", corner, "model")
    notes.update(code=code, trim=how, valid_swing_output_vpp=f"{card.valid_swing:.4g}")
    records.write_table(DATA / f"amplitude.{corner.name}.csv", notes,
                        ("aimed_vpp", "vpp", "thd_db", "hd3_db", "hd5_db", "hd7_db"), rows)


def transistors(corner):
    model_code, how = trimmed(corner)
    try:
        code, _ = trim.search(corner, report=lambda line: print(f"# transistor {line}"))
        how = "production trim on the transistors' tone readings"
    except production.TrimRefused as refusal:
        print(f"# transistor production trim refused: {refusal}")
        print("# both filters run at the model's code")
        how = f"the model's code, {how}; the transistors' production trim refused too ({refusal.reason})"
        code = model_code
    print(f"transistor_trimmed_code = {code}")
    cutoff, _, _ = trim.response(corner, code, trim.TEST_TEMP, trim.TEST_VDD, tag="transistor_test")
    print(f"transistor_test_cutoff_mhz = {cutoff:.6g}")
    card = corner_card(corner, code)
    tone_gain = records.transistor_tone_gain(corner, code)

    def transistor(vpp):
        try:
            name = f"transistors_{vpp * 1000:.0f}mvpp"
            time, vout = records.transistor_record(corner, code, vpp / 2 / tone_gain, name)
            return spectrum.harmonics(time, vout, FUNDAMENTAL), None
        except (sim.SimulationError, spectrum.RecordError) as error:
            return None, str(error)

    def modelled(vpp):
        return spectrum.harmonics(*model_point(corner, card.values, code, card.tone_gain, vpp), FUNDAMENTAL)

    measured = records.parallel(transistor, COMPARED)
    predicted = records.parallel(modelled, COMPARED)

    rows, failures = [], []
    print(f"# valid swing of the model at the output: {card.valid_swing:.3g} Vpp")
    print("#  aimed   model THD  transistor THD  difference  (dB; output Vpp of the model and the transistors)")
    for vpp, prediction, (result, error) in zip(COMPARED, predicted, measured):
        if result is None:
            failures.append(f"{vpp:g} Vpp: {error}")
            print(f"# {vpp:5.2f}  {prediction['thd_db']:9.2f}  transistor run failed")
            continue
        difference = prediction["thd_db"] - result["thd_db"]
        print(f"# {vpp:5.2f}  {prediction['thd_db']:9.2f}  {result['thd_db']:14.2f}  {difference:10.2f}  "
              f"({prediction['vpp']:.3f}, {result['vpp']:.3f})")
        rows.append((vpp, prediction["vpp"], prediction["thd_db"], prediction["hd3_db"], prediction["hd5_db"],
                     result["vpp"], result["thd_db"], result["hd2_db"], result["hd3_db"], result["hd5_db"]))
    for vpp, prediction, (result, _) in zip(COMPARED, predicted, measured):
        print(f"# {vpp:g} Vpp")
        print(f"model_thd_db = {prediction['thd_db']:.6g}")
        if result is not None:
            print(f"transistor_thd_db = {result['thd_db']:.6g}")
            print(f"transistor_hd2_db = {result['hd2_db']:.6g}")
            print(f"transistor_hd3_db = {result['hd3_db']:.6g}")
            print(f"transistor_hd5_db = {result['hd5_db']:.6g}")
            print(f"model_minus_transistor_db = {prediction['thd_db'] - result['thd_db']:.4g}")

    notes = records.about("transistors", corner, "model, and the extracted core for the transistor points")
    notes.update(code=code, trim=how, model_trimmed_code=model_code, transistor_test_cutoff_mhz=f"{cutoff:.5g}",
                 valid_swing_output_vpp=f"{card.valid_swing:.4g}")
    for index, failure in enumerate(failures, start=1):
        notes[f"failed {index}"] = failure
    records.write_table(DATA / f"transistors.{corner.name}.csv", notes,
                        ("aimed_vpp", "model_vpp", "model_thd_db", "model_hd3_db", "model_hd5_db", "transistor_vpp",
                         "transistor_thd_db", "transistor_hd2_db", "transistor_hd3_db", "transistor_hd5_db"), rows)
    held_cell(card)
    if failures:
        raise sim.SimulationError("transistor run failed at " + "; ".join(failures))


def held_cell(card):
    """The block sweep of one held cell against its shape fit, under a sine at the cell's input."""
    upper = int(np.searchsorted(card.fitted.vprog, card.vprog))
    print("# held cell, sine at its input for each output swing: DC sweep against the shape fit")
    print("#  Vprog   aimed   sweep HD3  fit HD3   sweep HD5  fit HD5")
    for index in (upper - 1, upper):
        swept = CubicSpline(card.transfer.vd, card.transfer.current[index])
        fitted = card.fitted

        def shape(v):
            return model.shape(v, fitted.a3[index], fitted.a5[index], fitted.a7[index])

        for vpp in COMPARED:
            peak = vpp / 2 / 10 ** (card.passband_db / 20)
            sweep3, sweep5 = records.sine_harmonics(swept, peak)
            fit3, fit5 = records.sine_harmonics(shape, peak)
            print(f"# {fitted.vprog[index]:5.2f}  {vpp:5.2f}  {sweep3:9.2f}  {fit3:7.2f}  {sweep5:9.2f}  {fit5:7.2f}")


def long_spectrum(corner):
    code, how = trimmed(corner)
    card = corner_card(corner, code)
    time, vout = model_point(corner, card.values, code, card.tone_gain, FULL_SCALE, LONG_PERIODS)
    record = spectrum.check_record(time, vout, [FUNDAMENTAL], count=9)
    result = spectrum.harmonics(time, vout, FUNDAMENTAL)
    floor = records.noise_floor(record)
    median = 10 * np.log10(np.median(records.between_harmonics(record)))
    frequencies, levels = records.bin_levels(record)

    print(f"periods = {record.cycles[0]}")
    print(f"bin_khz = {frequencies[0] / 1e3:.6g}")
    print(f"vout_vpp = {result['vpp']:.6g}")
    print(f"hd2_db = {result['hd2_db']:.6g}")
    print(f"hd3_db = {result['hd3_db']:.6g}")
    print(f"thd_db = {result['thd_db']:.6g}")
    print(f"noise_floor_db = {floor:.6g}")
    print(f"median_bin_db = {median:.6g}")

    notes = records.about("spectrum", corner, "model")
    notes.update(code=code, trim=how, periods=record.cycles[0], vout_vpp=f"{result['vpp']:.4g}",
                 hd2_db=f"{result['hd2_db']:.4g}", hd3_db=f"{result['hd3_db']:.4g}",
                 thd_db=f"{result['thd_db']:.4g}", noise_floor_db=f"{floor:.4g}",
                 median_bin_db=f"{median:.4g}")
    records.write_table(DATA / f"spectrum.{corner.name}.csv", notes, ("frequency_hz", "level_db"),
                        zip(frequencies, levels))


def temperature(corner):
    code, how = trimmed(corner)
    conditions = [(vdd, temp) for vdd in SUPPLIES for temp in TEMPERATURES]

    def point(condition):
        vdd, temp = condition
        tag = f"_{vdd:g}V_{temp:g}C"
        values, fitted, rref = model.characterise(corner, temp, vdd, tag=tag)
        vprog = model.tuning_vprog(fitted, code, rref)
        log = sim.run(corner, f"cutoff{tag}", model.ac_deck(values, code, trim.AC_BODY))
        cutoff, band_max, band_min = sim.values(log, "cutoff_mhz", "band_max", "band_min")
        return vprog, cutoff, band_min, band_max

    results = records.parallel(point, conditions)
    print("#  supply  temp    Vprog    cutoff   error   passband gain")
    rows = []
    for (vdd, temp), (vprog, cutoff, band_min, band_max) in zip(conditions, results):
        error = 100 * (cutoff / NOMINAL_MHZ - 1)
        print(f"# {vdd:5.1f} V {temp:5.0f} C  {vprog:.4f} V  {cutoff:.4f}  {error:+6.2f} %  "
              f"{band_min:+.3f} to {band_max:+.3f} dB")
        rows.append((vdd, temp, vprog, cutoff, error, band_min, band_max))
    for _, (_, cutoff, band_min, band_max) in zip(conditions, results):
        print(f"cutoff_mhz = {cutoff:.6g}")
        print(f"passband_gain_db = {band_min:.6g}")
        print(f"passband_gain_db = {band_max:.6g}")

    worst = max(rows, key=lambda row: abs(row[4]))
    print(f"# worst: {worst[3]:.4f} MHz ({worst[4]:+.2f} %) at {worst[0]:g} V, {worst[1]:g} C")
    print(f"worst_cutoff_mhz = {worst[3]:.6g}")
    print(f"worst_error_pct = {worst[4]:.4g}")

    notes = records.about("temperature", corner, "model")
    notes.update(code=code, trim=how)
    records.write_table(DATA / f"temperature.{corner.name}.csv", notes,
                        ("vdd", "temp", "vprog", "cutoff_mhz", "error_pct", "band_min_db", "band_max_db"), rows)


RECORDS = {"amplitude": amplitude, "transistors": transistors, "spectrum": long_spectrum,
           "temperature": temperature}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", choices=RECORDS)
    record = RECORDS[parser.parse_args().record]
    sim.bench_main(lambda: record(sim.Corner()), "records",
                   (model.ModelError, production.TrimRefused, spectrum.RecordError, records.DataError))


if __name__ == "__main__":
    main()
