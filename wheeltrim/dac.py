"""Tap law of the tuning DAC: k = KMID * RATIO**((CODES - 1)/2 - code), a step of 2.15 % a code."""

KMID = 0.500
RATIO = 1.0215
CODES = 32
BITS = 5


def tap_k(code, kmid=KMID, ratio=RATIO):
    return kmid * ratio ** ((CODES - 1) / 2 - code)
