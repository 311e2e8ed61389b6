"""Production trim of the transistor filter at 27 C and 3.3 V, and its response at a code."""

from __future__ import annotations

import math

import numpy as np

from . import production, sim
from .dac import CODES

TEST_TEMP = 27.0
TEST_VDD = 3.3

# The band is swept at 100 points a decade, so the -3 dB crossing is interpolated to well under 0.1 %.
# The ac analysis finds its own operating point (a 20 us optran transient), so no op comes before it.
AC_BODY = """
.control
ac dec 100 1e3 2e7
let h = db(v(outp)-v(outn))
meas ac gain_1k find h at=1e3
let edge = gain_1k-3
meas ac f3db when h=edge
meas ac band_max max h from=1e3 to=500e3
meas ac band_min min h from=1e3 to=500e3
let cutoff_mhz = f3db/1e6
print cutoff_mhz band_max band_min
.endc
"""


# The tester reads the tone's gain and phase with the source's own level as reference.
TONE_BODY = f"""
.control
ac lin 1 {production.TONE_MHZ * 1e6:g} {production.TONE_MHZ * 1e6:g}
let ratio = v(outp)-v(outn)
let gain_db = db(ratio)
let phase_deg = 180/pi*ph(ratio)
print gain_db phase_deg
.endc
"""
READING_SEED = 2700


def response(corner, code, temp=None, vdd=None, tag="ac", record=None):
    """(cutoff in MHz, lowest and highest gain in dB from 1 kHz to 500 kHz) at one code.

    With a record name the magnitude response is written there too, for the datasheet's plot.
    """
    body = AC_BODY
    if record:
        body = body.replace(".endc", f"wrdata {record} h\n.endc")
    text = sim.deck(corner, body, temp=temp, vdd=vdd, params={"code": code})
    log = sim.run(corner, f"{tag}_code{code}", text)
    cutoff, band_max, band_min = sim.values(log, "cutoff_mhz", "band_max", "band_min")
    return cutoff, band_min, band_max


def tone_reading(corner, code):
    """The tester's reading of its tone at one code, without reading noise.

    A single-frequency ac analysis stands for the tester's measurement of the tone's gain and phase.
    """
    text = sim.deck(corner, TONE_BODY, temp=TEST_TEMP, vdd=TEST_VDD, params={"code": code})
    gain, phase = sim.values(sim.run(corner, f"tone_code{code}", text), "gain_db", "phase_deg")
    return production.Reading(code, gain, phase, production.TONE_PEAK * 10 ** (gain / 20))


def search(corner, report=print):
    """The code that the production trim picks from this part's tone readings, and the Trim.

    Reading noise of the stated accuracy is added from one generator a mismatch sample, seeded from the
    sample, so that every bench reads a part with the same noise.
    """
    rng = np.random.default_rng(READING_SEED + int(corner.seed or 0))

    def read(codes):
        readings = production.add_noise([tone_reading(corner, code) for code in codes], rng)
        for reading in readings:
            report(f"tone: code {reading.code} {reading.gain_db:.4f} dB {reading.phase_deg:.3f} deg")
        return readings

    result = production.trim(read)
    report(f"fit: gain {result.gain_db:.4f} dB, Q {result.q:.4f}, residual {result.residual:.2f}, "
           f"predicted cutoff {result.f3_mhz[result.code]:.4f} MHz at code {result.code}")
    return result.code, result


def neighbours(code):
    """The code and its two neighbours, inside the DAC's range."""
    return [c for c in (code - 1, code, code + 1) if 0 <= c < CODES]


def nearest_code(cutoffs, target_mhz):
    """The code whose cutoff lies nearest the target on a log scale, from {code: cutoff in MHz}."""
    if not cutoffs:
        raise ValueError("no cutoff to choose from")
    return min(sorted(cutoffs), key=lambda code: abs(math.log(cutoffs[code] / target_mhz)))
