"""Codes captured from the converter's digital outputs."""

from dataclasses import dataclass

import numpy as np


@dataclass(frozen=True)
class Capture:
    time: float
    code: int
    valid: bool


def rising_edges(time, wave, threshold):
    """Times at which wave crosses threshold upwards, interpolated."""
    above = wave > threshold
    index = np.nonzero(~above[:-1] & above[1:])[0]
    slope = (wave[index + 1] - wave[index]) / (time[index + 1] - time[index])
    return time[index] + (threshold - wave[index]) / slope


def falling_edges(time, wave, threshold):
    return rising_edges(time, -wave, -threshold)


def level_at(time, wave, when, threshold):
    return bool(np.interp(when, time, wave) > threshold)


def capture_codes(time, done, valid, bits, threshold):
    """One capture for every high pulse of done, read at the middle of the pulse.

    bits lists the code's bit waveforms from the most significant down.
    """
    starts = rising_edges(time, done, threshold)
    ends = falling_edges(time, done, threshold)
    captures = []
    for start in starts:
        later = ends[ends > start]
        if later.size == 0:
            break
        middle = 0.5 * (start + later[0])
        code = 0
        for wave in bits:
            code = 2 * code + level_at(time, wave, middle, threshold)
        captures.append(Capture(float(middle), code, level_at(time, valid, middle, threshold)))
    return captures
