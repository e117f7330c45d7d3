"""Figures of the chain bench from the raw files that its deck writes, one per temperature and supply.

A run named chain_<T>c_reset.raw holds two conversions after a reset inside B9 and gives the
first of them, checked against the second. Every other run gives its first conversion. Each run
must show the array tracking (its sample signal high) before the first conversion, and the
deck's log must show that every operating point converged.
"""

import os
import re
import sys
from pathlib import Path

import numpy as np

from .capture import capture_codes, rising_edges
from .raw import RawFileError, read_raw
from .trim import TrimError, falling_steps, resolution, trimmed_errors, worst

BITS = [f"v(code{bit})" for bit in range(9, -1, -1)]
SAMPLE = "v(xdut.xcore.sample_d)"
LOG = "run.log"
# ngspice's words when gmin and source stepping have failed and the run goes on from a transient
# operating point (a failed gmin stepping alone is followed by the next method)
FAILED_OP = ("Transient op started", "Transient op failed")
TRIM_TEMPS = (0.0, 70.0)
NAME = re.compile(r"chain_(\d+)c(?:_(low|high|reset))?\.raw$")


class ChainError(RuntimeError):
    pass


def run_code(path, after_reset=False):
    """The first code of a run, checked against the second where the run starts after a reset."""
    traces = read_raw(path, ["v(vdd)", "v(done)", "v(valid)", SAMPLE, *BITS])
    time = traces["time"]
    threshold = 0.5 * float(np.median(traces["v(vdd)"]))
    captures = capture_codes(time, traces["v(done)"], traces["v(valid)"], [traces[name] for name in BITS], threshold)
    expected = 2 if after_reset else 1
    if len(captures) != expected:
        raise ChainError(f"{path.name}: {len(captures)} conversions finished, {expected} expected")
    if not all(capture.valid for capture in captures):
        raise ChainError(f"{path.name}: done rose while valid was low")

    first_done = rising_edges(time, traces["v(done)"], threshold)[0]
    if not np.any(traces[SAMPLE][time < first_done - 1e-6] > threshold):
        raise ChainError(f"{path.name}: the array never tracked before the first conversion (sample stayed low)")
    before = np.interp(first_done - 1e-6, time, traces["v(valid)"])
    if before > threshold:
        raise ChainError(f"{path.name}: valid was already high before the first done after reset")

    first = captures[0].code
    if after_reset:
        second = captures[1].code
        if abs(first - second) > 1:
            raise ChainError(f"{path.name}: codes {first} and {second} at one temperature differ by more than one")
    return first


def check_log(folder):
    """Fail when the deck's log is missing or shows an operating point that did not converge."""
    path = Path(folder) / LOG
    if not path.is_file():
        raise ChainError(f"{path}: the deck's log is missing")
    text = path.read_text(errors="replace")
    for words in FAILED_OP:
        if words in text:
            raise ChainError(f"{path}: '{words}': an operating point did not converge, so latches may start metastable")


def figures(folder):
    """Codes by (temperature, supply), then the chain's figures."""
    check_log(folder)
    runs = {}
    for path in sorted(Path(folder).glob("chain_*.raw")):
        match = NAME.search(path.name)
        if not match:
            raise ChainError(f"{path.name}: not a chain run name")
        supply = "nominal" if match[2] in (None, "reset") else match[2]
        key = (float(match[1]), supply)
        if key in runs:
            raise ChainError(f"{path.name}: a second run at {match[1]} C on the {supply} supply")
        runs[key] = run_code(path, after_reset=match[2] == "reset")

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
