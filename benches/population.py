#!/usr/bin/env python3
"""Yield of a 200-part model population over the kit's process draws after the production trim."""

import sys
from collections import Counter
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from wheeltrim import mismatch, model, population, production, sim  # noqa: E402
from wheeltrim.mismatch import LAW_CODES, MID_CODE, TEMPERATURES, TEST_TEMP, TEST_VDD  # noqa: E402


def main():
    corner = sim.Corner()

    # process draws and their transfer fits at every condition
    processes = population.processes(corner)
    numbers = [process.number for process in processes]
    fits = population.fits(processes)

    # mismatch of the blocks about the typical process's tuning points
    vprogs = []
    for temp in TEMPERATURES:
        shape, rref = fits[0, temp, TEST_VDD]
        vprogs.append([model.tuning_vprog(shape, code, rref) for code in LAW_CODES])
    measured = mismatch.measure(corner, vprogs)
    statistics = measured.statistics()
    for line in mismatch.summary(measured, statistics):
        print(line)
    parts = population.draw_parts(statistics, measured.nominal_capacitance)

    # one card for every code at each condition of every process, and the law at 27 C and 3.3 V
    cards = population.build_cards(processes, fits)
    laws, nominal = population.laws(corner, parts, cards, numbers)
    for line in population.process_lines(processes, fits, cards, nominal):
        print(line)

    # the model's own shape, against which its parts are read
    shape, design = population.model_shape(corner, cards)
    typical = production.DESIGN[1]
    print(f"# model shape at tt: f0 {shape.f0_mhz} MHz, Q {shape.q}, lag {shape.lag}, gain {shape.gain_db} dB, "
          f"law {shape.law}, bias {shape.bias}")
    print(f"# transistors at tt: f0 {typical.f0_mhz} MHz, Q {typical.q}, lag {typical.lag}, gain {typical.gain_db} dB, "
          f"law {typical.law}, bias {typical.bias}")
    print(f"model_shape_q_offset = {shape.q[0] - typical.q[0]:.5f}")
    print(f"model_shape_lag_offset = {shape.lag[0] - typical.lag[0]:.5f}")

    outcomes = {}
    for name in population.POPULATIONS:
        law = laws[name]
        prefix = population.prefix_of(name)
        for line in population.law_lines(law, prefix):
            print(line)

        # production trim from each part's own tone readings
        codes, refusals = population.trim(corner, parts, cards, name, design)
        for reason, count in sorted(Counter(refusal.reason for refusal in refusals.values()).items()):
            first = min(index for index, refusal in refusals.items() if refusal.reason == reason)
            print(f"# {prefix}refused as {reason}: {count} parts, the first (part {first}) with {refusals[first]}")
        print(f"{prefix}refused_parts = {len(refusals)}")

        # judgement over temperature and supply
        trims = {"untrimmed": {part.index: MID_CODE for part in parts}, "trimmed": codes,
                 "reference": {part.index: population.nearest_code(row) for part, row in zip(parts, law.cutoff)}}
        results = population.judge(corner, parts, trims, cards, name)
        best = population.best_codes(law, [codes[part.index] for part in parts])
        for line in population.figures(parts, trims, results, best, name, law):
            print(line)
        outcomes[name] = (trims, refusals, results, law)

    population.check_draws(fits, cards, numbers[1:])

    for name, (trims, refusals, results, law) in outcomes.items():
        table = corner.folder / ("population.csv" if name == "process" else f"population_{name}.csv")
        population.write_table(table, population.table_rows(parts, trims, refusals, results, law, name))
        population.read_table(table)


if __name__ == "__main__":
    sim.bench_main(main, "population", (mismatch.MismatchError, population.PopulationError, model.ModelError))
