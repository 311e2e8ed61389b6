"""Code search of the tuning DAC, as a tester runs it at 27 C and 3.3 V."""

from __future__ import annotations

import math

from . import sim

TARGET_MHZ = 2.011
CODES = range(32)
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


class TrimError(RuntimeError):
    """The search cannot bracket its target with the codes there are."""


def response(corner, code, temp=None, vdd=None, tag="ac"):
    """(cutoff in MHz, lowest and highest gain in dB from 1 kHz to 500 kHz) at one code."""
    text = sim.deck(corner, AC_BODY, temp=temp, vdd=vdd, params={"code": code})
    log = sim.run(corner, f"{tag}_code{code}", text)
    cutoff, band_max, band_min = sim.values(log, "cutoff_mhz", "band_max", "band_min")
    return cutoff, band_min, band_max


def search(corner, target=TARGET_MHZ, report=print):
    """The code whose cutoff at the tester's conditions lies nearest the target, on a log scale.

    Cutoff rises with the code, so the bracket between the end codes is narrowed by false position on
    the log of the cutoff, which finds the same pair of codes as a bisection in fewer runs. The search
    refuses to guess when the target lies outside the reach of both end codes.
    """
    measured = {}

    def cutoff(code):
        if code not in measured:
            measured[code] = response(corner, code, TEST_TEMP, TEST_VDD, tag="search")[0]
            report(f"search: code {code} cutoff {measured[code]:.4f} MHz")
        return measured[code]

    low, high = CODES[0], CODES[-1]
    if cutoff(low) > target or cutoff(high) < target:
        raise TrimError(f"target {target} MHz lies outside the reach {measured[low]:.4f} to {measured[high]:.4f} MHz "
                        f"of codes {low} and {high}")
    if cutoff(low) >= cutoff(high):
        raise TrimError(f"cutoff does not rise with the code ({measured[low]:.4f} MHz at {low}, "
                        f"{measured[high]:.4f} MHz at {high})")
    while high - low > 1:
        span = math.log(cutoff(high) / cutoff(low))
        guess = low + (high - low) * math.log(target / cutoff(low)) / span
        middle = min(max(round(guess), low + 1), high - 1)
        if cutoff(middle) < target:
            low = middle
        else:
            high = middle
    best = min((low, high), key=lambda code: abs(math.log(cutoff(code) / target)))
    return best, measured
