#!/usr/bin/env python3
"""The tester's tone and the .ac cutoff at every code at 27 C and 3.3 V, for the production trim's design shape."""

import json
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from wheeltrim import sim, trim  # noqa: E402
from wheeltrim.dac import CODES  # noqa: E402

# tones from 0.5 to 2.0 MHz in steps of 0.25 MHz
TONES_MHZ = (0.5, 0.75, 1.0, 1.25, 1.5, 1.75, 2.0)
NAMES = [f"{tone:g}".replace(".", "p") for tone in TONES_MHZ]

BODY = f"""
.control
ac lin {len(TONES_MHZ)} {TONES_MHZ[0] * 1e6:g} {TONES_MHZ[-1] * 1e6:g}
let ratio = v(outp)-v(outn)
let gain = db(ratio)
let phase = 180/pi*ph(ratio)
""" + "".join(f"let gain_{name} = gain[{index}]\nlet phase_{name} = phase[{index}]\n"
              for index, name in enumerate(NAMES)) + "print " + " ".join(
    f"gain_{name} phase_{name}" for name in NAMES) + """
ac dec 100 1e3 2e7
let h = db(v(outp)-v(outn))
meas ac gain_1k find h at=1e3
let edge = gain_1k-3
meas ac f3db when h=edge
let cutoff_mhz = f3db/1e6
print cutoff_mhz
.endc
"""


def main():
    corner = sim.Corner()
    codes = []
    for code in range(CODES):
        text = sim.deck(corner, BODY, temp=trim.TEST_TEMP, vdd=trim.TEST_VDD, params={"code": code})
        log = sim.run(corner, f"sweep_code{code}", text)
        names = [f"{kind}_{name}" for name in NAMES for kind in ("gain", "phase")] + ["gain_1k", "cutoff_mhz"]
        values = dict(zip(names, sim.values(log, *names)))
        codes.append({"gain_db": [values[f"gain_{name}"] for name in NAMES],
                      "phase_deg": [values[f"phase_{name}"] for name in NAMES],
                      "gain_1k_db": values["gain_1k"], "cutoff_mhz": values["cutoff_mhz"]})
    record = {"corner": corner.name, "seed": corner.seed, "tones_mhz": list(TONES_MHZ), "codes": codes}
    (corner.folder / "tone_sweep.json").write_text(json.dumps(record, indent=1))
    print(f"cutoff_code16_mhz = {codes[16]['cutoff_mhz']:.6g}")
    print(f"gain_code16_db = {codes[16]['gain_1k_db']:.6g}")


if __name__ == "__main__":
    sim.bench_main(main, "tone_sweep")
