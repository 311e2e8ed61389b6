#!/usr/bin/env python3
"""Trim at the tester's conditions, then a settled 200 kHz transient at the corner and its coherent spectrum."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from wheeltrim import production, sim, spectrum, trim  # noqa: E402

FUNDAMENTAL = 200e3
PERIOD = 1 / FUNDAMENTAL
SAMPLES = 256  # per period, 2^n so that the step is exact in binary
SETTLE_PERIODS = 6
RECORD_PERIODS = 4
TARGET_VPP = 0.8

# The passband gain is within a few tenths of a dB of one, so the drive is set once from an .ac gain at 200 kHz
# and the printed vout_vpp shows what the output really swung.
GAIN_BODY = """
.control
ac lin 1 200e3 200e3
let gain_200k = mag(v(outp)-v(outn))
print gain_200k
.endc
"""


def tran_body(step, stop, start):
    return f"""
.control
set wr_singlescale
set wr_vecnames
option numdgt=10
tran {step:.10g} {stop:.10g} {start:.10g} {step / 4:.10g}
linearize v(outp) v(outn)
let vout = v(outp)-v(outn)
wrdata thd.dat vout
.endc
"""


def main():
    corner = sim.Corner()
    code, _ = trim.search(corner)
    print(f"trimmed_code = {code}")

    (gain,) = sim.values(sim.run(corner, "gain", sim.deck(corner, GAIN_BODY, params={"code": code})), "gain_200k")
    amplitude = TARGET_VPP / 2 / gain
    step = PERIOD / SAMPLES
    start = SETTLE_PERIODS * PERIOD
    stop = start + RECORD_PERIODS * PERIOD
    deck = sim.deck(corner, tran_body(step, stop, start), params={"code": code, "amp1": f"{amplitude:.8g}", "freq1": FUNDAMENTAL})
    sim.run(corner, "thd", deck, minutes=40)

    time, columns = spectrum.read_record(corner.folder / "thd.dat")
    result = spectrum.harmonics(time, columns["vout"], FUNDAMENTAL)
    print(f"vout_vpp = {result['vpp']:.6g}")
    print(f"hd2_db = {result['hd2_db']:.6g}")
    print(f"hd3_db = {result['hd3_db']:.6g}")
    print(f"thd_db = {result['thd_db']:.6g}")


if __name__ == "__main__":
    sim.bench_main(main, "thd", (production.TrimRefused, spectrum.RecordError))
