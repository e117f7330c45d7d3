"""Error budget of the trimmed reading at every corner, from the figures that the benches print.

    python3 -m elbtherm.budget FOLDER

FOLDER holds one `signoff sim` output for each corner (FOLDER/CORNER, benches sensor, noise and
window at the nominal sample) and one for the mismatch run (FOLDER/spread, bench spread at tt).
"""

import math
import re
import statistics
import sys
from pathlib import Path

CORNERS = ("tt", "ss", "ff", "sf", "fs")
TERMS = ("curvature", "quantization", "settling", "mismatch", "noise")
AVERAGE_TERMS = (*TERMS, "trim_noise")
ALLOWANCE_C = {"tt": 1.5}
CORNER_ALLOWANCE_C = 3.0
SETTLING_LSB = 0.25
AVERAGED = 16
FINE_LSB = 0.25
TRIM_SPAN_C = 70.0
TRIM_NOISE_AT_C = (20.0, 50.0)
CODES = 1024
PARAMS = Path(__file__).resolve().parent.parent / "design" / "params.spice"

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")
PARAM = re.compile(r"^\.param\s+(\w+)\s*=\s*(\S+)\s*$", re.MULTILINE)


class BudgetError(RuntimeError):
    pass


def parse_figures(text, source="log"):
    """Figures printed as 'name = number', each name once."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or match[1].isupper():
            continue
        name, value = match[1], match[2]
        if not NUMBER.match(value):
            raise BudgetError(f"{source}: '{line.strip()}' does not hold a number")
        if name in figures:
            raise BudgetError(f"{source}: {name} printed twice")
        figures[name] = float(value)
    return figures


def read_run(path, names):
    """The named figures of one run.log, each of which must be there."""
    path = Path(path)
    if not path.is_file():
        raise BudgetError(f"{path}: missing")
    figures = parse_figures(path.read_text(errors="replace"), str(path))
    missing = [name for name in names if name not in figures]
    if missing:
        raise BudgetError(f"{path}: no {', '.join(missing)}")
    return {name: figures[name] for name in names}


def window_volts(params=PARAMS):
    """VREFP minus VREFN from the parameter file that every deck includes."""
    values = dict(PARAM.findall(Path(params).read_text()))
    try:
        return float(values["vrefp_level"]) - float(values["vrefn_level"])
    except (KeyError, ValueError) as error:
        raise BudgetError(f"{params}: no numeric vrefp_level and vrefn_level") from error


def resolution_c(vbuf_0c, vbuf_70c, window):
    """Temperature step of one code from the buffered output at both trim points."""
    span = vbuf_0c - vbuf_70c
    if span <= 0:
        raise BudgetError(f"vbuf does not fall from 0 to 70 C ({vbuf_0c:g} V to {vbuf_70c:g} V)")
    return TRIM_SPAN_C * window / CODES / span


def three_sigma(values):
    if len(values) < 2:
        raise BudgetError(f"{len(values)} mismatch samples, at least 2 needed")
    return 3.0 * statistics.stdev(values)


def trim_noise_factor(temperature):
    """Gain from the noise of the trim points at 0 and 70 C, alike and independent, to the reading at temperature."""
    return math.hypot((TRIM_SPAN_C - temperature) / TRIM_SPAN_C, temperature / TRIM_SPAN_C)


def trim_noise_gain():
    return max(trim_noise_factor(temperature) for temperature in TRIM_NOISE_AT_C)


def checked(terms):
    if any(not math.isfinite(value) or value < 0 for value in terms.values()):
        raise BudgetError(f"a term is negative or not finite: {terms}")
    return {**terms, "total": sum(terms.values())}


def corner_budget(sensor, noise, window, window_v, mismatch_c):
    """Each term in C for single readings and for means of 16, from one corner's figures
    and the mismatch residue at tt."""
    step = resolution_c(window["vbuf_0c"], window["vbuf_70c"], window_v)
    curvature = abs(sensor["bare_trim_error_c"]) + abs(window["buffer_bow_35c_c"])
    noise_rms = noise["reading_noise_c_est"]
    mean_noise_rms = noise_rms / math.sqrt(AVERAGED)
    factor = trim_noise_gain()
    single = checked({
        "curvature": curvature,
        "quantization": step,
        "settling": SETTLING_LSB * step,
        "mismatch": mismatch_c,
        "noise": 3.0 * noise_rms,
    })
    average = checked({
        "curvature": curvature,
        "quantization": FINE_LSB * step,
        "settling": SETTLING_LSB * step,
        "mismatch": mismatch_c,
        "noise": 3.0 * mean_noise_rms,
        "trim_noise": 3.0 * factor * mean_noise_rms,
    })
    return {
        "single": single,
        "average": average,
        "noise_uv": noise["reading_noise_uv_est"],
        "noise_rms_c": noise_rms,
        "noise_average_rms_c": mean_noise_rms,
        "trim_noise_gain": factor,
        "resolution": step,
    }


def allowance(corner):
    return ALLOWANCE_C.get(corner, CORNER_ALLOWANCE_C)


def collect(folder, corners=CORNERS, window_v=None):
    folder = Path(folder)
    window_v = window_volts() if window_v is None else window_v
    samples = sorted((folder / "spread" / "spec" / "spread").glob("tt_sample_*/run.log"))
    residues = [read_run(path, ["trim_error_35c_c"])["trim_error_35c_c"] for path in samples]
    mismatch_c = three_sigma(residues)
    budgets = {}
    for corner in corners:
        runs = folder / corner / "spec"
        sensor = read_run(runs / "sensor" / corner / "run.log", ["bare_trim_error_c"])
        noise = read_run(runs / "noise" / corner / "run.log", ["reading_noise_uv_est", "reading_noise_c_est"])
        window = read_run(runs / "window" / corner / "run.log", ["vbuf_0c", "vbuf_70c", "buffer_bow_35c_c"])
        budgets[corner] = corner_budget(sensor, noise, window, window_v, mismatch_c)
    return budgets, len(residues)


def table(budgets, samples):
    single = [["corner", *TERMS, "total", "allowance", "noise uV rms", "noise C rms"]]
    average = [["corner", *(term.replace("_", " ") for term in AVERAGE_TERMS), "total", "allowance",
                "trim point C rms"]]
    for corner, budget in budgets.items():
        single.append(
            [corner]
            + [f"{budget['single'][term]:.2f}" for term in TERMS]
            + [f"{budget['single']['total']:.2f}", f"{allowance(corner):.1f}"]
            + [f"{budget['noise_uv']:.1f}", f"{budget['noise_rms_c']:.3f}"]
        )
        average.append(
            [corner]
            + [f"{budget['average'][term]:.2f}" for term in AVERAGE_TERMS]
            + [f"{budget['average']['total']:.2f}", f"{allowance(corner):.1f}"]
            + [f"{budget['noise_average_rms_c']:.3f}"]
        )
    lines = ["Single readings", ""]
    lines += markdown(single)
    lines += [
        "",
        "Terms in C. Curvature is the bare core's worst trimmed error plus the buffer's bow at 35 C,",
        "quantization one code for the reading and both trim points, and settling a quarter code,",
        "both at each corner's resolution. Mismatch is the 3 sigma of the trimmed error at 35 C over",
        f"{samples} samples at tt, and noise 3 sigma of one reading. The trim points count as noiseless.",
        "",
        f"Means of {AVERAGED} conversions for the reading and both trim points",
        "",
    ]
    lines += markdown(average)
    lines += [
        "",
        "Terms in C. Curvature, settling and mismatch are as for single readings. Quantization is a",
        "quarter code, the step of CODE_FINE, for the reading and both trim points. Noise is 3 sigma of",
        f"the mean, whose rms is that of one reading over {math.isqrt(AVERAGED)}. Each trim point is a mean",
        f"with noise of its own, and the two reach the reading at {TRIM_NOISE_AT_C[0]:g} and {TRIM_NOISE_AT_C[1]:g} C with a gain of",
        f"{trim_noise_gain():.3f}, so trim noise is 3 sigma of a mean times that gain.",
        "",
        "The noise figures are estimates from .noise, not from a transient.",
    ]
    return "\n".join(lines)


def markdown(rows):
    rows = [rows[0], ["---"] * len(rows[0]), *rows[1:]]
    return ["| " + " | ".join(row) + " |" for row in rows]


def main(argv):
    if len(argv) != 2:
        print(__doc__.strip().splitlines()[2].strip(), file=sys.stderr)
        return 2
    try:
        budgets, samples = collect(argv[1])
    except (BudgetError, OSError) as error:
        print(f"budget: {error}", file=sys.stderr)
        return 1
    print(table(budgets, samples))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
