"""Figures of the chain bench from the raw files that its deck writes, one per temperature and supply.

A run named chain_<T>c_reset.raw holds two conversions after a reset inside B9 and gives the
first of them, checked against the second. Every other run gives its first conversion. Each run
must show the array tracking (its sample signal high) before the first conversion, and the
deck's log must show that every operating point converged. ALERT must follow its rule on the codes
captured in each run, with the TRIP and HYST levels read from the run's own pins.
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
TRIP_BITS = [f"v(trip{bit})" for bit in range(9, -1, -1)]
HYSTERESIS_BITS = [f"v(hyst{bit})" for bit in range(3, -1, -1)]
ALERT = "v(alert)"
SAMPLE = "v(xdut.xcore.sample_d)"
LOG = "run.log"
# ngspice's words when gmin and source stepping have failed and the run goes on from a transient
# operating point (a failed gmin stepping alone is followed by the next method)
FAILED_OP = ("Transient op started", "Transient op failed")
TRIM_TEMPS = (0.0, 70.0)
CLOCK_PERIOD_S = 1 / 120e3
NAME = re.compile(r"chain_(\d+)c(?:_(low|high|reset))?\.raw$")


class ChainError(RuntimeError):
    pass


def tied_value(path, traces, names, threshold):
    """The number on a bus of tied pins, each of which must stay on one side of threshold."""
    value = 0
    for name in names:
        wave = traces[name]
        high = wave > threshold
        if high.any() and not high.all():
            raise ChainError(f"{path.name}: {name} is not tied, it crosses {threshold:.2f} V")
        value = 2 * value + bool(high[0])
    return value


def expected_alert(codes, trip, hysteresis):
    """ALERT after each reading of one run from reset: set by the second consecutive reading at or
    below trip, cleared by the second consecutive reading above trip + hysteresis."""
    alert, hot_seen, cool_seen, levels = False, False, False, []
    for code in codes:
        hot, cool = code <= trip, code > trip + hysteresis
        if hot and hot_seen:
            alert = True
        if cool and cool_seen:
            alert = False
        hot_seen, cool_seen = hot, cool
        levels.append(alert)
    return levels


def check_alert(path, traces, captures, threshold):
    """ALERT low up to the first done and, from each done to the next, at its level by the rule.

    A quarter clock period on either side of each rising edge of done is left out, because ALERT and
    DONE leave the logic on the same edge through buffers of their own.
    """
    time = traces["time"]
    trip = tied_value(path, traces, TRIP_BITS, threshold)
    hysteresis = tied_value(path, traces, HYSTERESIS_BITS, threshold)
    levels = expected_alert([capture.code for capture in captures], trip, hysteresis)
    margin = 0.25 * CLOCK_PERIOD_S
    edges = rising_edges(time, traces["v(done)"], threshold)
    bounds = [time[0], *edges, time[-1] + margin]
    wanted = [False, *levels]
    if len(edges) != len(levels):
        raise ChainError(f"{path.name}: {len(edges)} rising edges of done, {len(levels)} readings")
    for low, high, level in zip(bounds[:-1], bounds[1:], wanted):
        inside = (time > low + margin) & (time < high - margin)
        if low == time[0]:
            inside = time < high - margin
        alert = traces[ALERT][inside] > threshold
        if alert.any() != level or alert.all() != level:
            state = "high" if level else "low"
            raise ChainError(f"{path.name}: ALERT is not {state} from {1e6 * low:.2f} to {1e6 * high:.2f} us "
                             f"(TRIP {trip}, HYST {hysteresis}, codes {[capture.code for capture in captures]})")
    return levels[-1] if levels else False


def run_code(path, after_reset=False):
    """The first code of a run, checked against the second where the run starts after a reset, and
    the level of ALERT after the run's last reading."""
    traces = read_raw(path, ["v(vdd)", "v(done)", "v(valid)", SAMPLE, ALERT, *BITS, *TRIP_BITS, *HYSTERESIS_BITS])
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
    alert = check_alert(path, traces, captures, threshold)

    first = captures[0].code
    if after_reset:
        second = captures[1].code
        if abs(first - second) > 1:
            raise ChainError(f"{path.name}: codes {first} and {second} at one temperature differ by more than one")
    return first, alert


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
    alerts = {}
    for path in sorted(Path(folder).glob("chain_*.raw")):
        match = NAME.search(path.name)
        if not match:
            raise ChainError(f"{path.name}: not a chain run name")
        supply = "nominal" if match[2] in (None, "reset") else match[2]
        key = (float(match[1]), supply)
        if key in runs:
            raise ChainError(f"{path.name}: a second run at {match[1]} C on the {supply} supply")
        runs[key], alerts[key] = run_code(path, after_reset=match[2] == "reset")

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
    result["alert_70c"] = int(alerts[(70.0, "nominal")])
    result["alert_runs_high"] = sum(alerts.values())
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
