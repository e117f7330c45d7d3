"""Figures of the chain bench from the raw files that its deck writes, one per temperature and supply."""

import os
import re
import sys
from pathlib import Path

import numpy as np

from .capture import capture_codes, rising_edges
from .raw import RawFileError, read_raw
from .trim import TrimError, falling_steps, resolution, trimmed_errors, worst

BITS = [f"v(code{bit})" for bit in range(9, -1, -1)]
TRIM_TEMPS = (0.0, 70.0)
NAME = re.compile(r"chain_(\d+)c(?:_(low|high))?\.raw$")


class ChainError(RuntimeError):
    pass


def run_code(path):
    """The first code converted after the reset inside B9, checked against the code after it."""
    traces = read_raw(path, ["v(vdd)", "v(done)", "v(valid)", *BITS])
    time = traces["time"]
    threshold = 0.5 * float(np.median(traces["v(vdd)"]))
    captures = capture_codes(time, traces["v(done)"], traces["v(valid)"], [traces[name] for name in BITS], threshold)
    if len(captures) < 2:
        raise ChainError(f"{path.name}: {len(captures)} conversions finished, two were expected")
    if not all(capture.valid for capture in captures):
        raise ChainError(f"{path.name}: done rose while valid was low")

    first_done = rising_edges(time, traces["v(done)"], threshold)[0]
    before = np.interp(first_done - 1e-6, time, traces["v(valid)"])
    if before > threshold:
        raise ChainError(f"{path.name}: valid was already high before the first done after reset")

    first, second = captures[-2].code, captures[-1].code
    if abs(first - second) > 1:
        raise ChainError(f"{path.name}: codes {first} and {second} at one temperature differ by more than one")
    return first


def figures(folder):
    """Codes by (temperature, supply), then the chain's figures."""
    runs = {}
    for path in sorted(Path(folder).glob("chain_*.raw")):
        match = NAME.search(path.name)
        if not match:
            raise ChainError(f"{path.name}: not a chain run name")
        runs[(float(match[1]), match[2] or "nominal")] = run_code(path)

    nominal = sorted((temp, code) for (temp, supply), code in runs.items() if supply == "nominal")
    codes = dict(nominal)
    for temp in (*TRIM_TEMPS, 20.0, 35.0, 50.0):
        if temp not in codes:
            raise ChainError(f"no run at {temp:g} C on the nominal supply")

    trim = [(temp, codes[temp]) for temp in TRIM_TEMPS]
    readings = [(temp, code) for temp, code in nominal if temp not in TRIM_TEMPS]
    readings += [(temp, code) for (temp, supply), code in sorted(runs.items()) if supply != "nominal"]
    errors = trimmed_errors(trim, readings)

    result = {f"code_{temp:g}c": code for temp, code in nominal}
    result |= {f"code_{temp:g}c_{supply}": code for (temp, supply), code in sorted(runs.items()) if supply != "nominal"}
    labels = [f"{temp:g}c" for temp, _ in nominal if temp not in TRIM_TEMPS]
    labels += [f"{temp:g}c_{supply}" for (temp, supply), _ in sorted(runs.items()) if supply != "nominal"]
    result |= {f"error_{label}_c": error for label, error in zip(labels, errors)}
    result["falling_steps"] = falling_steps(nominal)
    result["trim_error_c"] = abs(worst(errors))
    result["resolution_c"] = resolution(*trim)
    return result


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR", ".")
    try:
        found = figures(folder)
    except (ChainError, RawFileError, TrimError) as error:
        print(f"chain: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
