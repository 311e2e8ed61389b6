#!/usr/bin/env python3
"""Yield of a 200-part model population after the production trim, with mismatch measured on the blocks."""

import sys
from collections import Counter
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from wheeltrim import mismatch, model, population, production, sim  # noqa: E402
from wheeltrim.mismatch import MID_CODE, TEMPERATURES, TEST_TEMP, TEST_VDD  # noqa: E402


def main():
    corner = sim.Corner()

    # nominal transfer fits, and the tuning point at each temperature
    fits = {(temp, vdd): population.fit(corner, temp, vdd) for temp, vdd in population.conditions()}
    vprogs = []
    for temp in TEMPERATURES:
        shape, rref = fits[temp, TEST_VDD]
        vprogs.append(model.tuning_vprog(shape, MID_CODE, rref))

    # mismatch of the blocks
    measured = mismatch.measure(corner, vprogs)
    statistics = measured.statistics()
    for line in mismatch.summary(measured, statistics):
        print(line)

    parts = population.draw_parts(statistics, measured.nominal_capacitance)

    # production trim from each part's own tone readings
    trim_cards = {}
    codes, refusals = population.trim(corner, parts, fits[TEST_TEMP, TEST_VDD], trim_cards)
    for reason, count in sorted(Counter(refusal.reason for refusal in refusals.values()).items()):
        first = min(index for index, refusal in refusals.items() if refusal.reason == reason)
        print(f"# refused as {reason}: {count} parts, the first (part {first}) with {refusals[first]}")
    print(f"refused_parts = {len(refusals)}")

    # judgement over temperature and supply
    trims = {"untrimmed": {part.index: MID_CODE for part in parts}, "trimmed": codes,
             "reference": population.reference_codes(corner, parts, trim_cards[MID_CODE])}
    results = population.judge(corner, parts, trims, fits, trim_cards)
    for line in population.figures(parts, trims, results):
        print(line)

    table = corner.folder / "population.csv"
    population.write_table(table, population.table_rows(parts, trims, refusals, results))
    population.read_table(table)


if __name__ == "__main__":
    sim.bench_main(main, "population", (mismatch.MismatchError, population.PopulationError, model.ModelError))
