"""Code shifts of the supply-step bench from the two raw files that its deck writes.

supply_step_steps.raw holds back-to-back conversions: one after reset, then a steady one and one
with VDD stepped 0.1 V inwards inside the bit cycles (twice, both ways, at 1.8 V).
supply_step_ripple.raw holds two conversions under a 20 mV ripple. Each stepped conversion is
read against the steady one before it, and each rippled one against the conversion in the same
place of the steady run, so that the first after reset is compared with the first.
"""

import os
import sys
from pathlib import Path

import numpy as np

from .capture import capture_codes, rising_edges
from .chain import BITS, SAMPLE, ChainError, check_log
from .raw import RawFileError, read_raw

STEPS = "supply_step_steps.raw"
RIPPLE = "supply_step_ripple.raw"
STEP = 0.1
RIPPLE_AMPLITUDE = 0.02
STEADY = 0.005  # largest VDD excursion of a steady conversion
NOMINAL = 1.8


class SupplyStepError(RuntimeError):
    pass


def conversions(path):
    """(code, VDD excursion over its twelve cycles as (lowest, highest)) for every conversion of a run."""
    traces = read_raw(path, ["v(vdd)", "v(done)", "v(valid)", SAMPLE, *BITS])
    time, vdd = traces["time"], traces["v(vdd)"]
    start_vdd = float(vdd[0])
    threshold = 0.5 * start_vdd
    captures = capture_codes(time, traces["v(done)"], traces["v(valid)"], [traces[name] for name in BITS], threshold)
    if len(captures) < 2:
        raise SupplyStepError(f"{path.name}: {len(captures)} conversions finished, at least 2 expected")
    if not all(capture.valid for capture in captures):
        raise SupplyStepError(f"{path.name}: done rose while valid was low")

    done = rising_edges(time, traces["v(done)"], threshold)[: len(captures)]
    period = float(np.median(np.diff(done))) / 12
    if not np.any(traces[SAMPLE][time < done[0] - 10 * period] > threshold):
        raise SupplyStepError(f"{path.name}: the array never tracked before the first conversion (sample stayed low)")

    found = []
    for capture, end in zip(captures, done):
        window = (time > end - 12 * period) & (time < end)
        excursion = vdd[window] - start_vdd
        found.append((capture.code, (float(excursion.min()), float(excursion.max()))))
    return start_vdd, found


def kind(excursion):
    """'steady', 'up', 'down' or 'ripple' from a conversion's VDD excursion."""
    low, high = excursion
    if max(-low, high) < STEADY:
        return "steady"
    if abs(high - STEP) < 0.2 * STEP and -low < STEADY:
        return "up"
    if abs(low + STEP) < 0.2 * STEP and high < STEADY:
        return "down"
    if abs(high - RIPPLE_AMPLITUDE) < 0.25 * RIPPLE_AMPLITUDE and abs(low + RIPPLE_AMPLITUDE) < 0.25 * RIPPLE_AMPLITUDE:
        return "ripple"
    return f"VDD from {low * 1e3:+.1f} to {high * 1e3:+.1f} mV"


def figures(folder):
    folder = Path(folder)
    check_log(folder)
    supply, steps = conversions(folder / STEPS)
    directions = ["up"] if supply < NOMINAL - 0.01 else ["down"] if supply > NOMINAL + 0.01 else ["up", "down"]
    kinds = [kind(excursion) for _, excursion in steps]
    expected = ["steady"] + [entry for direction in directions for entry in ("steady", direction)]
    if kinds != expected:
        raise SupplyStepError(f"{STEPS}: conversions read {', '.join(kinds)}, expected {', '.join(expected)} at {supply:.2f} V")

    result = {"code_steady": steps[1][0]}
    for index, direction in enumerate(directions):
        stepped = 2 * index + 2
        result[f"code_step_{direction}"] = steps[stepped][0]
        result[f"shift_step_{direction}"] = steps[stepped][0] - steps[stepped - 1][0]

    ripple_supply, rippled = conversions(folder / RIPPLE)
    if abs(ripple_supply - supply) > 0.001:
        raise SupplyStepError(f"{RIPPLE}: starts at {ripple_supply:.3f} V, the steps at {supply:.3f} V")
    kinds = [kind(excursion) for _, excursion in rippled]
    if kinds != ["ripple", "ripple"]:
        raise SupplyStepError(f"{RIPPLE}: conversions read {', '.join(kinds)}, expected two under ripple")
    for index, ((code, _), (steady, _)) in enumerate(zip(rippled, steps), start=1):
        result[f"code_ripple_{index}"] = code
        result[f"shift_ripple_{index}"] = code - steady

    result["code_shift_max"] = max(abs(value) for name, value in result.items() if name.startswith("shift_"))
    return result


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR", ".")
    try:
        found = figures(folder)
    except (SupplyStepError, ChainError, RawFileError) as error:
        print(f"supply_step: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
