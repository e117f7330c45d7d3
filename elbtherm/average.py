"""Figures of one averaged reading on the transistors from the raw file of the averaging deck.

The reading's sixteen conversions are read from the DAC's bit lines in B0 and the comparator's
decision at the end of B0. CODE with CODE_FINE must equal their sum shifted right by two.
"""

import os
import sys
from pathlib import Path

import numpy as np

from .capture import capture_codes, level_at, rising_edges
from .chain import BITS, SAMPLE, ChainError, check_log
from .raw import RawFileError, read_raw

RAW = "chain_average_35c.raw"
CONVERSIONS = 16
CYCLES = 12
FIRST_B0 = 14  # B0 of the first conversion after the reset release, in clock periods
CLOCK_PERIOD_S = 1 / 120e3
FINE = ["v(code_fine1)", "v(code_fine0)"]
COMPARATOR = "v(xdut.xcore.cmp_out)"
DAC_BITS = [f"v(xdut.xcore.d{bit}_d)" for bit in range(9, 0, -1)]


class AverageError(RuntimeError):
    pass


def conversion_codes(time, traces, threshold):
    """The code of each conversion: bits 9 to 1 from the DAC lines in B0, bit 0 from the decision."""
    codes = []
    for index in range(CONVERSIONS):
        b0 = (FIRST_B0 + CYCLES * index) * CLOCK_PERIOD_S
        code = 0
        for name in DAC_BITS:
            code = 2 * code + level_at(time, traces[name], b0 + 0.25 * CLOCK_PERIOD_S, threshold)
        code = 2 * code + level_at(time, traces[COMPARATOR], b0 + 0.95 * CLOCK_PERIOD_S, threshold)
        codes.append(code)
    return codes


def figures(folder):
    folder = Path(folder)
    check_log(folder)
    path = folder / RAW
    traces = read_raw(path, ["v(vdd)", "v(done)", "v(valid)", "v(average)", SAMPLE, COMPARATOR, *BITS, *FINE, *DAC_BITS])
    time = traces["time"]
    threshold = 0.5 * float(np.median(traces["v(vdd)"]))
    if not np.all(traces["v(average)"] > threshold):
        raise AverageError(f"{path.name}: AVERAGE is not held high")

    captures = capture_codes(time, traces["v(done)"], traces["v(valid)"], [traces[name] for name in BITS], threshold)
    if len(captures) != 1:
        raise AverageError(f"{path.name}: {len(captures)} readings finished, 1 expected")
    reading = captures[0]
    if not reading.valid:
        raise AverageError(f"{path.name}: done rose while valid was low")
    expected_done = (FIRST_B0 + 1 + CYCLES * (CONVERSIONS - 1)) * CLOCK_PERIOD_S
    done_rise = rising_edges(time, traces["v(done)"], threshold)[0]
    if abs(done_rise - expected_done) > 0.25 * CLOCK_PERIOD_S:
        raise AverageError(f"{path.name}: done rose at {1e6 * done_rise:.2f} us, not at {1e6 * expected_done:.2f} us")
    fine = 0
    for name in FINE:
        fine = 2 * fine + level_at(time, traces[name], reading.time, threshold)

    codes = conversion_codes(time, traces, threshold)
    quarters = sum(codes) >> 2
    if 4 * reading.code + fine != quarters:
        raise AverageError(f"{path.name}: CODE {reading.code} and CODE_FINE {fine} against conversions {codes}, "
                           f"whose sum {sum(codes)} gives {quarters >> 2} and {quarters & 3}")
    return {
        "average_code": reading.code + fine / 4,
        "average_code_integer": reading.code,
        "average_code_fine": fine,
        "conversion_code_first": codes[0],
        "conversion_code_min": min(codes),
        "conversion_code_max": max(codes),
        **{f"conversion_code_{index}": code for index, code in enumerate(codes)},
    }


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR", ".")
    try:
        found = figures(folder)
    except (AverageError, ChainError, RawFileError) as error:
        print(f"average: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        if isinstance(value, float):
            print(f"{name} = {value:.6g}")
        else:
            print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
