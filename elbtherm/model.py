"""Command of the model bench, and the model's long records (`records BENCH_LOG NOISE_LOG FOLDER`)."""

import concurrent.futures
import datetime
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from .chain import ChainError, check_log, run_code
from .raw import RawFileError
from .trim import TrimError, two_point_trim

ROOT = Path(__file__).resolve().parent.parent
TOP_LEVEL = ROOT / "design" / "elbtherm.spice"
WINDOW_TAPS = ROOT / "design" / "params.spice"
TRANSIENT = ROOT / "benches" / "transient.spice"
ALERT_TIES = ROOT / "benches" / "alert_ties.spice"
LEVELS_DECK = ROOT / "benches" / "model_levels.sp"
TRIAL_DECK = ROOT / "benches" / "model_trial.sp"
CHAIN_DECK = ROOT / "benches" / "model_chain.sp"
MODEL_SOURCES = [ROOT / "model" / "elbtherm.sv", ROOT / "model" / "elbtherm_model_tb.sv", ROOT / "rtl" / "sar_ctrl.sv"]
MODEL_TOP = "elbtherm_model_tb"
RECORDS_SOURCES = [ROOT / "model" / "elbtherm.sv", ROOT / "model" / "elbtherm_records_tb.sv", ROOT / "rtl" / "sar_ctrl.sv"]
RECORDS_TOP = "elbtherm_records_tb"
KIT_CELLS = Path("sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")

CODES = 1024
CENTRE_C = 35.0
CHAIN_TEMPS = (0.0, 20.0, 50.0, 70.0)
TRIM_TEMPS = (0.0, 70.0)
READ_TEMPS = (20.0, 50.0)

# The sensor's tap moves vbuf by about half its own step, so +-4 mV on it covers about +-2 mV
# of vbuf around a trial level. Nine halvings leave a bracket of about 8 uV of vbuf, below the
# 15 uV grid that the comparator bench decides in order.
NUDGE_SPAN = 4e-3
BISECTIONS = 9

# free-running readings of the records testbench, 12 clock periods a conversion
CONVERSION_US = 12 * 8.3333333
MEAN_CONVERSIONS = 16

# alert records, with one fixed seed for each run
ALERT_TRIP_C = 45.0
ALERT_HYST = 4
RAMP_STEP_C = 0.01
HOLD_READINGS = {"single": 100000, "average": 20000}
SEEDS = {"ramp_single": 11, "ramp_average": 12, "hold_single": 13, "hold_average": 14,
         "noise_sweep_single": 15, "noise_sweep_average": 16}
NOISE_FIGURE = "reading_noise_uv_est"

# the model's parameters, with the figure that carries each and its scale from volts and C
PARAMETERS = {
    "CORE_LEVEL": ("core_level_mv", 1e3),
    "CORE_SLOPE": ("core_slope_uv_per_c", 1e6),
    "CORE_CURVATURE": ("core_curvature_nv_per_c2", 1e9),
    "CORE_CUBIC": ("core_cubic_pv_per_c3", 1e12),
    "BUFFER_OFFSET": ("buffer_offset_mv", 1e3),
    "BUFFER_GAIN": ("buffer_gain_v_per_v", 1.0),
    "BUFFER_CURVATURE": ("buffer_curvature_per_v", 1.0),
    "VREFN": ("vrefn_mv", 1e3),
    "VREFP": ("vrefp_mv", 1e3),
    "COMPARATOR_OFFSET": ("comparator_offset_uv", 1e6),
}

# ngspice's words for a run whose results are worthless; it exits with 0 after most of them
FAILED = re.compile(
    r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
    r"Timestep too small|no such command|is not a valid .* line, ignored|^Undefined parameter|"
    r"Unable to open input file|Message: .*(failed to|cannot open|mismatched)|"
    r"^Too (few|many) parameters for subcircuit|Transient op (started|failed)|failed!",
    re.MULTILINE,
)
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
LEVEL_LINE = re.compile(rf"^(vctat|vbuf)_(\d+)c = ({NUMBER})\s*$", re.MULTILINE)
FIGURE_LINE = re.compile(rf"^\s*([A-Za-z_]\w*) = ({NUMBER})\s*$")


class ModelBenchError(RuntimeError):
    pass


class FitError(ModelBenchError):
    pass


class SimulationError(ModelBenchError):
    pass


class ModelOutputError(ModelBenchError):
    pass


# fits


def _polynomial(x, y, degree):
    """Least-squares c0 + c1 x + ... up to x^degree, lowest order first, and the residuals."""
    coefficients = np.polyfit(x, y, degree)
    return tuple(coefficients[::-1]), y - np.polyval(coefficients, x)


def _quadratic(x, y):
    return _polynomial(x, y, 2)


def fit_core(points):
    """CORE_LEVEL, CORE_SLOPE, CORE_CURVATURE and CORE_CUBIC from (temperature, vctat) points, with residuals.

    The weak-inversion core bends with a third-order term of a few pV/C^3, which a quadratic leaves as
    residuals of about 30 uV (a quarter code) at 0, 20, 50 and 70 C.
    """
    if len(points) < 5:
        raise FitError(f"{len(points)} levels of the core, at least 5 needed for a cubic with a residual")
    temps = np.array([temp for temp, _ in points], dtype=float)
    levels = np.array([level for _, level in points], dtype=float)
    order = np.argsort(temps)
    temps, levels = temps[order], levels[order]
    if np.any(np.diff(temps) == 0):
        raise FitError("two core levels at one temperature")
    if temps[0] > TRIM_TEMPS[0] or temps[-1] < TRIM_TEMPS[1]:
        raise FitError(f"core levels span {temps[0]:g} to {temps[-1]:g} C, not the trim range 0 to 70 C")
    if np.any(np.diff(levels) >= 0):
        raise FitError("vctat does not fall at every temperature step, so the points are swapped or wrong")
    return _polynomial(temps - CENTRE_C, levels, 3)


def fit_buffer(pairs, core_level):
    """BUFFER_OFFSET, BUFFER_GAIN and BUFFER_CURVATURE from (vctat, vbuf) pairs, with residuals."""
    if len(pairs) < 4:
        raise FitError(f"{len(pairs)} buffer levels, at least 4 needed for a quadratic with a residual")
    inputs = np.array([vctat for vctat, _ in pairs], dtype=float)
    outputs = np.array([vbuf for _, vbuf in pairs], dtype=float)
    order = np.argsort(inputs)
    inputs, outputs = inputs[order], outputs[order]
    if np.any(np.diff(inputs) == 0):
        raise FitError("two buffer levels at one input")
    if np.any(np.diff(outputs) <= 0):
        raise FitError("vbuf does not rise with vctat at every step, so the points are swapped or wrong")
    return _quadratic(inputs - core_level, outputs - core_level)


def front_levels(parameters, temps):
    """vbuf of the model's front end at each temperature, as model/elbtherm.sv computes it."""
    excursion = np.asarray(temps, dtype=float) - CENTRE_C
    vctat = (parameters["CORE_LEVEL"] + parameters["CORE_SLOPE"] * excursion + parameters["CORE_CURVATURE"] * excursion**2
             + parameters.get("CORE_CUBIC", 0.0) * excursion**3)
    swing = vctat - parameters["CORE_LEVEL"]
    return parameters["CORE_LEVEL"] + parameters["BUFFER_OFFSET"] + parameters["BUFFER_GAIN"] * swing + parameters["BUFFER_CURVATURE"] * swing**2


def fit_converter(trips, vrefn, vrefp):
    """The model's VREFP and COMPARATOR_OFFSET from (trial code, vbuf at which that trial flips) at two codes.

    The trial level of code d is VREFN + (VREFP - VREFN) d/1024 + COMPARATOR_OFFSET in the model, so
    two trip levels give the converter's own window and offset.
    """
    if len(trips) != 2:
        raise FitError(f"{len(trips)} trip levels, two needed")
    (code_a, trip_a), (code_b, trip_b) = trips
    if code_a == code_b:
        raise FitError(f"both trip levels belong to code {code_a}")
    window = CODES * (trip_a - trip_b) / (code_a - code_b)
    nominal = vrefp - vrefn
    if not abs(window / nominal - 1) < 0.02:
        raise FitError(f"the trip levels give a window of {1e3 * window:.4g} mV against the taps' {1e3 * nominal:.4g} mV")
    offset = trip_a - vrefn - window * code_a / CODES
    return vrefn + window, offset


def find_trip(decide, span=NUDGE_SPAN, steps=BISECTIONS):
    """vbuf at which a trial decision flips, by halving the nudge of the sensor's tap.

    decide(nudge) returns (vbuf, kept) for one trial. Returns the trip level and the width of
    the last bracket in vbuf.
    """
    low, high = -span, span
    vbuf_low, kept = decide(low)
    if kept:
        raise SimulationError(f"the trial keeps its bit even at a tap nudge of {1e3 * low:g} mV (vbuf {vbuf_low:.6g} V)")
    vbuf_high, kept = decide(high)
    if not kept:
        raise SimulationError(f"the trial drops its bit even at a tap nudge of {1e3 * high:g} mV (vbuf {vbuf_high:.6g} V)")
    if vbuf_high <= vbuf_low:
        raise SimulationError("vbuf does not rise with the sensor's tap")
    for _ in range(steps):
        middle = 0.5 * (low + high)
        vbuf, kept = decide(middle)
        if kept:
            high, vbuf_high = middle, vbuf
        else:
            low, vbuf_low = middle, vbuf
    if vbuf_high <= vbuf_low:
        raise SimulationError("vbuf does not rise with the sensor's tap inside the last bracket")
    return 0.5 * (vbuf_low + vbuf_high), vbuf_high - vbuf_low


def ideal_code(vbuf, vrefn, vrefp):
    return min(CODES - 1, max(0, math.floor(CODES * (vbuf - vrefn) / (vrefp - vrefn))))


def agreement(model_codes, chain_codes):
    """Trimmed readings of both code sets at 20 and 50 C, and the larger difference between them.

    Each argument maps temperature to code and must hold 0 and 70 C for the trim.
    """
    readings = {}
    for name, codes in (("model", model_codes), ("chain", chain_codes)):
        missing = [temp for temp in (*TRIM_TEMPS, *READ_TEMPS) if temp not in codes]
        if missing:
            raise TrimError(f"{name} has no code at {', '.join(f'{temp:g}' for temp in missing)} C")
        reading = two_point_trim(*[(temp, codes[temp]) for temp in TRIM_TEMPS])
        readings[name] = {temp: reading(codes[temp]) for temp in READ_TEMPS}
    worst = max(abs(readings["model"][temp] - readings["chain"][temp]) for temp in READ_TEMPS)
    return readings, worst


# model runs


RESULT_LINE = {
    "temperature": re.compile(rf"^temperature ({NUMBER}) code (\d+)$"),
    "vbuf": re.compile(rf"^vbuf ({NUMBER}) code (\d+)$"),
}
RUNS_LINE = re.compile(r"^model runs (\d+)$")
FINISH_LINE = re.compile(r"^\S+:\d+: \$finish called at \d+ \(\w+\)$")


def parse_model_output(text, inputs, kind="temperature"):
    """Codes that the model printed, one for each input in order."""
    pattern = RESULT_LINE[kind]
    codes, runs = [], None
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line or FINISH_LINE.match(line):
            continue
        if runs is not None:
            raise ModelOutputError(f"line {number} follows the 'model runs' line: {line!r}")
        found = pattern.match(line)
        if found:
            value, code = float(found[1]), int(found[2])
            if len(codes) >= len(inputs) or not math.isclose(value, inputs[len(codes)], rel_tol=1e-6, abs_tol=1e-9):
                raise ModelOutputError(f"line {number} answers an input that was not given next: {line!r}")
            if code >= CODES:
                raise ModelOutputError(f"line {number} has a code outside 0 to 1023: {line!r}")
            codes.append(code)
            continue
        found = RUNS_LINE.match(line)
        if not found:
            raise ModelOutputError(f"line {number} of the model's output is not understood: {line!r}")
        runs = int(found[1])
    if runs is None:
        raise ModelOutputError("the model printed no 'model runs' line, so it stopped early")
    if runs != len(codes) or runs != len(inputs):
        raise ModelOutputError(f"the model reports {runs} runs and printed {len(codes)} codes for {len(inputs)} inputs")
    return codes


def compile_model(folder, parameters, top=MODEL_TOP, sources=MODEL_SOURCES):
    """A model testbench compiled with the given parameters into folder/model.vvp."""
    for path in sources:
        if not path.is_file():
            raise ModelBenchError(f"{path}: missing")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    binary = folder / "model.vvp"
    command = ["iverilog", "-g2012", "-s", top, "-o", str(binary)]
    command += [f"-P{top}.{name}={_parameter_value(value)}" for name, value in parameters.items()]
    command += [str(path) for path in sources]
    done = _run(command, folder / "compile.log", folder)
    if done != 0 or not binary.is_file():
        raise ModelBenchError(f"iverilog failed with {done}; see {folder / 'compile.log'}")
    return binary


def _parameter_value(value):
    return str(value) if isinstance(value, (int, np.integer)) else f"{value:.12e}"


def run_model(folder, parameters, inputs, kind="temperature"):
    """The model's code at each temperature (kind 'temperature') or each vbuf (kind 'vbuf')."""
    folder = Path(folder).resolve()
    binary = compile_model(folder, parameters)
    stimulus = folder / f"{kind}s.txt"
    stimulus.write_text("".join(f"{value:.9g}\n" for value in inputs))
    log = folder / f"{kind}s.log"
    done = _run(["vvp", "-n", str(binary), f"+{'voltages' if kind == 'vbuf' else 'temperatures'}={stimulus}"], log, folder, stderr=True)
    if done != 0:
        raise ModelBenchError(f"vvp failed with {done}; see {log}")
    try:
        return parse_model_output(log.read_text(), [float(f"{value:.9g}") for value in inputs], kind)
    except ModelOutputError as error:
        raise ModelOutputError(f"{log}: {error}") from None


READING_LINE = re.compile(rf"^reading ({NUMBER}) temperature ({NUMBER}) code (\d+) fine (\d+) alert ([01])$")
READINGS_LINE = re.compile(r"^model readings (\d+) trip (\d+) hyst (\d+) average ([01])$")


def parse_readings(text, inputs, trip, hyst, average):
    """Time (us), code, fine code and ALERT of each reading that the records testbench printed."""
    rows, summary = [], None
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line or FINISH_LINE.match(line):
            continue
        if summary is not None:
            raise ModelOutputError(f"line {number} follows the 'model readings' line: {line!r}")
        found = READING_LINE.match(line)
        if found:
            time, value, code, fine, alert = float(found[1]), float(found[2]), int(found[3]), int(found[4]), int(found[5])
            if len(rows) >= len(inputs) or not math.isclose(value, inputs[len(rows)], rel_tol=1e-6, abs_tol=1e-9):
                raise ModelOutputError(f"line {number} answers an input that was not given next: {line!r}")
            if code >= CODES or fine > 3 or (fine and not average):
                raise ModelOutputError(f"line {number} has a code outside the converter's range: {line!r}")
            rows.append((time, code, fine, alert))
            continue
        found = READINGS_LINE.match(line)
        if not found:
            raise ModelOutputError(f"line {number} of the model's output is not understood: {line!r}")
        summary = tuple(int(group) for group in found.groups())
    if summary is None:
        raise ModelOutputError("the model printed no 'model readings' line, so it stopped early")
    if summary[0] != len(rows) or summary[0] != len(inputs):
        raise ModelOutputError(f"the model reports {summary[0]} readings and printed {len(rows)} for {len(inputs)} inputs")
    if summary[1:] != (trip, hyst, int(average)):
        raise ModelOutputError(f"the model ran with trip, hyst and average {summary[1:]}, not {(trip, hyst, int(average))}")
    times = np.array([row[0] for row in rows])
    spacing = CONVERSION_US * (MEAN_CONVERSIONS if average else 1)
    if len(times) > 1 and np.max(np.abs(np.diff(times) - spacing)) > 0.01:
        raise ModelOutputError(f"readings are not {spacing:.4g} us apart, so DONE came at the wrong conversion")
    return {
        "time_us": times,
        "code": np.array([row[1] for row in rows]),
        "fine": np.array([row[2] for row in rows]),
        "alert": np.array([row[3] for row in rows]),
    }


def run_readings(folder, parameters, temps, trip=0, hyst=0, average=False):
    """Back-to-back readings of the model with START held high, one at each temperature in order."""
    folder = Path(folder).resolve()
    binary = compile_model(folder, parameters, RECORDS_TOP, RECORDS_SOURCES)
    stimulus = folder / "temperatures.txt"
    stimulus.write_text("".join(f"{value:.9g}\n" for value in temps))
    log = folder / "readings.log"
    command = ["vvp", "-n", str(binary), f"+temperatures={stimulus}", f"+trip={trip}", f"+hyst={hyst}"]
    done = _run(command + (["+average"] if average else []), log, folder, stderr=True)
    if done != 0:
        raise ModelBenchError(f"vvp failed with {done}; see {log}")
    try:
        return parse_readings(log.read_text(), [float(f"{value:.9g}") for value in temps], trip, hyst, average)
    except ModelOutputError as error:
        raise ModelOutputError(f"{log}: {error}") from None


def _run(command, log, folder, stderr=False):
    try:
        with open(log, "w") as out:
            return subprocess.run(command, cwd=folder, stdout=out, stderr=subprocess.DEVNULL if stderr else subprocess.STDOUT).returncode
    except FileNotFoundError:
        raise ModelBenchError(f"{command[0]}: not found") from None


# transistor runs


def _window_taps():
    text = WINDOW_TAPS.read_text()
    taps = {}
    for name in ("vrefn_level", "vrefp_level"):
        found = re.search(rf"^\.param\s+{name}\s*=\s*({NUMBER})\s*$", text, re.MULTILINE)
        if not found:
            raise ModelBenchError(f"{WINDOW_TAPS}: no .param {name}")
        taps[name] = float(found[1])
    return taps["vrefn_level"], taps["vrefp_level"]


class Corner:
    """Decks and ngspice runs at the corner that signoff hands to the command."""

    def __init__(self, environment):
        try:
            self.folder = Path(environment["SIGNOFF_DIR"])
            self.header = Path(environment["SIGNOFF_HEADER"])
            self.netlist = Path(environment["SIGNOFF_NETLIST"])
            self.vdd = float(environment["SIGNOFF_VDD"])
        except KeyError as error:
            raise ModelBenchError(f"${error.args[0]} is not set; run the bench through signoff") from None
        for path in (self.header, self.netlist, TOP_LEVEL, WINDOW_TAPS, TRANSIENT, ALERT_TIES, LEVELS_DECK, TRIAL_DECK, CHAIN_DECK):
            if not path.is_file():
                raise ModelBenchError(f"{path}: missing")
        self.pdk = Path(environment.get("PDK_ROOT", "/opt/pdk"))
        self.environment = dict(environment)
        if "SPICE_USERINIT_DIR" not in self.environment:
            self.environment["SPICE_USERINIT_DIR"] = str(self._start_up())
        self.corner_params = [line for line in self.header.read_text().splitlines() if line.lower().startswith(".param")]
        self.kit_cells = self._kit_cells()

    def _start_up(self):
        folder = self.folder / "spice"
        folder.mkdir(parents=True, exist_ok=True)
        lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa"]
        (folder / ".spiceinit").write_text("\n".join(lines) + "\n")
        return folder

    def _kit_cells(self):
        """A file with the kit's standard cells that the decks use and the cells' netlist lacks."""
        used = set()
        for path in (TOP_LEVEL, ALERT_TIES, LEVELS_DECK, TRIAL_DECK, CHAIN_DECK):
            used |= set(re.findall(r"^x\S*\s.*\s(sky130_fd_sc_hd__\w+)\s*$", path.read_text(), re.MULTILINE | re.IGNORECASE))
        defined = {name.lower() for name in re.findall(r"^\.subckt\s+(\S+)", self.netlist.read_text(), re.MULTILINE | re.IGNORECASE)}
        wanted = sorted(name for name in used if name.lower() not in defined)
        path = self.folder / "kit_cells.spice"
        if not wanted:
            return None
        library = self.pdk / KIT_CELLS
        if not library.is_file():
            raise ModelBenchError(f"{library}: missing")
        text = library.read_text()
        bodies = []
        for name in wanted:
            found = re.search(rf"^\.subckt\s+{name}\s.*?^\.ends\b.*?$", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
            if not found:
                raise ModelBenchError(f"{library}: no subcircuit {name}")
            bodies.append(found[0])
        path.write_text("\n\n".join(bodies) + "\n")
        return path

    def deck(self, template, folder, name, params=(), top_level=False, transient=False):
        """A deck in folder from a template under benches/, with the corner's kit and cells ahead of it."""
        folder.mkdir(parents=True, exist_ok=True)
        title, _, body = template.read_text().partition("\n")
        includes = [self.header, self.netlist, *([self.kit_cells] if self.kit_cells else []), WINDOW_TAPS]
        if top_level:
            # ngspice does not expand $ROOT in the logic model's path, so the top level is copied with it filled in
            resolved = folder / TOP_LEVEL.name
            resolved.write_text(TOP_LEVEL.read_text().replace("$ROOT", str(ROOT)))
            includes += [resolved, ALERT_TIES]
        if transient:
            includes.append(TRANSIENT)
        lines = [f"{title} ({os.environ.get('SIGNOFF_CORNER', 'corner')})"]
        lines += [f'.include "{path}"' for path in includes]
        lines += [f".param {key}={value}" for key, value in params]
        lines += [body.rstrip(), "", "* the corner's own values over those of the window taps", *self.corner_params, ".end", ""]
        path = folder / f"{name}.sp"
        path.write_text("\n".join(lines))
        return path

    def start(self, deck, log):
        with open(log, "w") as out:
            return subprocess.Popen(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=out, stderr=subprocess.STDOUT,
                                    stdin=subprocess.DEVNULL, env=self.environment)

    def simulate(self, deck, log):
        return checked_log(log, self.start(deck, log).wait())


def checked_log(log, returncode):
    """The text of an ngspice log, which must show a clean run."""
    log = Path(log)
    if not log.is_file():
        raise SimulationError(f"{log}: missing")
    text = log.read_text(errors="replace")
    if returncode != 0:
        raise SimulationError(f"ngspice exited with {returncode}; see {log}")
    failed = FAILED.search(text)
    if failed:
        line = text[text.rfind("\n", 0, failed.start()) + 1 : text.find("\n", failed.end())].strip()
        raise SimulationError(f"ngspice: {line[:160]!r}; see {log}")
    return text


def parse_levels(text):
    """(temperature, vctat, vbuf) from the levels deck's log, in temperature order."""
    found = {}
    for quantity, temp, value in LEVEL_LINE.findall(text):
        key = (quantity, float(temp))
        if key in found:
            raise SimulationError(f"{quantity} at {temp} C printed twice")
        found[key] = float(value)
    temps = sorted({temp for _, temp in found})
    missing = [f"{quantity} at {temp:g} C" for temp in temps for quantity in ("vctat", "vbuf") if (quantity, temp) not in found]
    if missing or not temps:
        raise SimulationError(f"the levels deck printed no {', '.join(missing) or 'levels'}")
    return [(temp, found["vctat", temp], found["vbuf", temp]) for temp in temps]


def parse_trial(text, vdd):
    """vbuf before sampling and whether the trial kept its bit, from one trial's log."""
    values = {}
    for line in text.splitlines():
        found = FIGURE_LINE.match(line)
        if found and found[1] in ("trial_vbuf", "trial_out"):
            values[found[1]] = float(found[2])
    if set(values) != {"trial_vbuf", "trial_out"}:
        raise SimulationError("a trial printed no trial_vbuf or trial_out")
    out = values["trial_out"]
    if 0.1 * vdd < out < 0.9 * vdd:
        raise SimulationError(f"the comparator's output sat at {out:.4g} V at the decision, neither level")
    return values["trial_vbuf"], out > 0.5 * vdd


def trip_level(corner, folder, temperature, code):
    """The vbuf at which the trial of code flips at temperature, on the transistors."""
    bits = [(code >> bit) & 1 for bit in range(9, -1, -1)]
    runs = []

    def decide(nudge):
        name = f"trial_{len(runs)}"
        params = [("trial_temp", f"{temperature:g}"), ("vsens_nudge", f"{nudge:.9e}")]
        params += [(f"bit{9 - index}", bit) for index, bit in enumerate(bits)]
        deck = corner.deck(TRIAL_DECK, folder, name, params, transient=True)
        result = parse_trial(corner.simulate(deck, folder / f"{name}.log"), corner.vdd)
        runs.append(result)
        return result

    return find_trip(decide)


def chain_codes(folder, process):
    """Codes of the chain deck's runs, taken as the chain bench's post takes them."""
    log = folder / "run.log"
    checked_log(log, process.wait())
    check_log(folder)
    codes = {}
    for temp in CHAIN_TEMPS:
        codes[temp], _ = run_code(folder / f"chain_{temp:g}c.raw")
    return codes


# the bench


def bench(environment):
    corner = Corner(environment)
    vrefn, vrefp = _window_taps()
    figures = {}

    # the chain runs beside the block runs, one ngspice each
    chain_folder = corner.folder / "chain"
    chain_deck = corner.deck(CHAIN_DECK, chain_folder, "chain", top_level=True, transient=True)
    chain_run = corner.start(chain_deck, chain_folder / "run.log")
    try:
        blocks = corner.folder / "blocks"
        levels = parse_levels(corner.simulate(corner.deck(LEVELS_DECK, blocks, "levels"), blocks / "levels.log"))

        # front end
        (level, slope, curvature, cubic), core_residuals = fit_core([(temp, vctat) for temp, vctat, _ in levels])
        (offset, gain, bow), buffer_residuals = fit_buffer([(vctat, vbuf) for _, vctat, vbuf in levels], level)
        parameters = {"CORE_LEVEL": level, "CORE_SLOPE": slope, "CORE_CURVATURE": curvature, "CORE_CUBIC": cubic,
                      "BUFFER_OFFSET": offset, "BUFFER_GAIN": gain, "BUFFER_CURVATURE": bow}
        temps = [temp for temp, _, _ in levels]
        front_error = front_levels(parameters, temps) - np.array([vbuf for _, _, vbuf in levels])

        # converter, from one trial at each end of the range at its own temperature
        # Two trip levels give the model both a window and an offset. The window then carries
        # the array's 1025th unit and the drift of the offset between 0 and 70 C, so the codes
        # of the model land on the same side of each floor as the chain's.
        by_temp = {temp: vbuf for temp, _, vbuf in levels}
        trips = []
        for temp in TRIM_TEMPS:
            if temp not in by_temp:
                raise FitError(f"no level at {temp:g} C for the converter's trial")
            code = ideal_code(by_temp[temp], vrefn, vrefp)
            trip, bracket = trip_level(corner, blocks / f"trip_{temp:g}c", temp, code)
            trips.append((code, trip))
            figures[f"trial_code_{temp:g}c"] = code
            figures[f"trip_offset_{temp:g}c_uv"] = 1e6 * (trip - vrefn - (vrefp - vrefn) * code / CODES)
            figures[f"trip_bracket_{temp:g}c_uv"] = 1e6 * bracket
        parameters["VREFN"] = vrefn
        parameters["VREFP"], parameters["COMPARATOR_OFFSET"] = fit_converter(trips, vrefn, vrefp)

        model_codes = dict(zip(CHAIN_TEMPS, run_model(corner.folder / "model", parameters, CHAIN_TEMPS)))
    except BaseException:
        chain_run.kill()
        chain_run.wait()
        raise
    codes = chain_codes(chain_folder, chain_run)

    for name, value in parameters.items():
        figure, scale = PARAMETERS[name]
        figures[figure] = scale * value
    figures["core_fit_residual_uv"] = 1e6 * float(np.max(np.abs(core_residuals)))
    figures["buffer_fit_residual_uv"] = 1e6 * float(np.max(np.abs(buffer_residuals)))
    figures["front_residual_uv"] = 1e6 * float(np.max(np.abs(front_error)))
    for temp in CHAIN_TEMPS:
        figures[f"model_code_{temp:g}c"] = model_codes[temp]
        figures[f"chain_code_{temp:g}c"] = codes[temp]
    figures["code_difference_max"] = max(abs(model_codes[temp] - codes[temp]) for temp in CHAIN_TEMPS)
    readings, worst = agreement(model_codes, codes)
    for temp in READ_TEMPS:
        figures[f"model_trimmed_{temp:g}c_c"] = readings["model"][temp]
        figures[f"chain_trimmed_{temp:g}c_c"] = readings["chain"][temp]
    figures["agreement_c"] = worst
    return figures


# records


def read_figures(path):
    """{name: value} of the lines 'name = number' in a bench's log."""
    path = Path(path)
    if not path.is_file():
        raise ModelBenchError(f"{path}: missing")
    figures = {}
    for line in path.read_text(errors="replace").splitlines():
        found = FIGURE_LINE.match(line)
        if found:
            figures[found[1]] = float(found[2])
    return figures


def parameters_from(figures):
    missing = [figure for figure, _ in PARAMETERS.values() if figure not in figures]
    if missing:
        raise ModelBenchError(f"the bench printed no {', '.join(missing)}")
    return {name: figures[figure] / scale for name, (figure, scale) in PARAMETERS.items()}


def transitions(levels, codes):
    """The vbuf of each code's transition, from 1 to 1023, out of a rising sweep."""
    levels, codes = np.asarray(levels, dtype=float), np.asarray(codes)
    found = []
    for code in range(1, CODES):
        above = np.nonzero(codes >= code)[0]
        if above.size == 0 or above[0] == 0:
            raise ModelBenchError(f"the sweep does not cross into code {code}")
        index = above[0]
        found.append(0.5 * (levels[index - 1] + levels[index]))
    return np.array(found)


def linearity(edges):
    """DNL of codes 1 to 1022 and INL of transitions 1 to 1023 in LSB, against the endpoint line."""
    step = (edges[-1] - edges[0]) / (len(edges) - 1)
    dnl = np.diff(edges) / step - 1
    inl = (edges - (edges[0] + step * np.arange(len(edges)))) / step
    return dnl, inl


def read_noise(log):
    """The noise bench's input-referred noise of one reading at its corner, in volts."""
    text = checked_log(log, 0)
    values = []
    for line in text.splitlines():
        if re.match(rf"\s*{NOISE_FIGURE}\b", line):
            found = FIGURE_LINE.match(line)
            if not found or found[1] != NOISE_FIGURE:
                raise ModelBenchError(f"{log}: {NOISE_FIGURE} is garbled: {line.strip()[:80]!r}")
            values.append(float(found[2]))
    if not values:
        raise ModelBenchError(f"{log}: no {NOISE_FIGURE}, so the noise bench did not finish")
    if len(set(values)) > 1:
        raise ModelBenchError(f"{log}: {NOISE_FIGURE} printed {len(values)} times with different values")
    if not 0 < values[0] < 1000:
        raise ModelBenchError(f"{log}: {NOISE_FIGURE} = {values[0]:g} is not the noise of one reading")
    return 1e-6 * values[0]


def temperature_at(parameters, position):
    """Temperature at which the noiseless model's vbuf sits at a position on the code scale.

    Position k is the transition into code k from below, so k + 0.5 is the middle of code k.
    """
    window = parameters["VREFP"] - parameters["VREFN"]
    target = parameters["VREFN"] + parameters["COMPARATOR_OFFSET"] + window * position / CODES
    low, high = TRIM_TEMPS
    cold, hot = front_levels(parameters, [low, high])
    if not hot < target < cold:
        raise ModelBenchError(f"code position {position:g} lies outside {low:g} to {high:g} C")
    for _ in range(60):
        middle = 0.5 * (low + high)
        if front_levels(parameters, [middle])[0] > target:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def alert_edges(temps, alerts):
    """Temperatures of the readings at which ALERT rose and at which it fell, from its reset level."""
    rises, falls = [], []
    previous = 0
    for temp, alert in zip(temps, alerts):
        if alert != previous:
            (rises if alert else falls).append(temp)
        previous = alert
    return rises, falls


def trimmed(temps, values):
    """Errors after the two-point trim at the readings at 0 and 70 C, with the worst and the rms."""
    by_temp = dict(zip(temps, values))
    reading = two_point_trim(*[(temp, by_temp[temp]) for temp in TRIM_TEMPS])
    errors = np.array([reading(value) - temp for temp, value in zip(temps, values)])
    worst = int(np.argmax(np.abs(errors)))
    return errors, float(errors[worst]), temps[worst], float(np.sqrt(np.mean(errors**2)))


def records(log, noise_log, folder, steps_per_code=64):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    printed = read_figures(log)
    parameters = parameters_from(printed)
    noise_rms = read_noise(noise_log)
    figures, noisy = {}, {}

    def noise(name):
        return parameters | {"NOISE_RMS": noise_rms, "NOISE_SEED": SEEDS[name]}

    # trip and release levels from the noiseless model
    trip = run_model(folder / "trip", parameters, [ALERT_TRIP_C])[0]
    release = trip + ALERT_HYST
    trip_temp = temperature_at(parameters, trip + 1)
    release_temp = temperature_at(parameters, release + 1)
    nudge = 2e-3
    around = run_model(folder / "levels", parameters, [trip_temp - nudge, trip_temp + nudge, release_temp - nudge, release_temp + nudge])
    if around != [trip + 1, trip, release + 1, release]:
        raise ModelBenchError(f"the noiseless model gives codes {around} around the trip and release temperatures")

    # every model run, longest first and two at a time
    sweep_temps = [round(0.1 * index, 1) for index in range(701)]
    up = [round(RAMP_STEP_C * index, 2) for index in range(round(TRIM_TEMPS[1] / RAMP_STEP_C) + 1)]
    ramp = up + up[-2::-1]
    holds = {"single": trip_temp, "average": temperature_at(parameters, trip + 1.5)}
    window = parameters["VREFP"] - parameters["VREFN"]
    step = window / CODES / steps_per_code
    first = parameters["VREFN"] + parameters["COMPARATOR_OFFSET"] - 8 * window / CODES
    levels = first + step * (np.arange((CODES + 16) * steps_per_code) + 0.25)
    hold = {mode: [holds[mode]] * count for mode, count in HOLD_READINGS.items()}
    runs = {
        "ramp_average": (run_readings, noise("ramp_average"), ramp, trip, ALERT_HYST, True),
        "hold_average": (run_readings, noise("hold_average"), hold["average"], trip, ALERT_HYST, True),
        "transitions": (run_model, parameters, list(levels), "vbuf"),
        "ramp_single": (run_readings, noise("ramp_single"), ramp, trip, ALERT_HYST, False),
        "hold_single": (run_readings, noise("hold_single"), hold["single"], trip, ALERT_HYST, False),
        "sweep": (run_model, parameters, sweep_temps),
        "noise_sweep_single": (run_readings, noise("noise_sweep_single"), sweep_temps, 0, 0, False),
        "noise_sweep_average": (run_readings, noise("noise_sweep_average"), sweep_temps, 0, 0, True),
    }
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        pending = {name: pool.submit(function, folder / name, *arguments) for name, (function, *arguments) in runs.items()}
        try:
            results = {name: future.result() for name, future in pending.items()}
        except BaseException:
            for future in pending.values():
                future.cancel()
            raise

    # fine temperature sweep, trimmed at the model's own 0 and 70 C codes
    codes = results["sweep"]
    errors, worst, worst_at, rms = trimmed(sweep_temps, codes)
    with open(folder / "sweep.csv", "w") as out:
        out.write("temperature_c,code,reading_c,error_c\n")
        for temp, code, error in zip(sweep_temps, codes, errors):
            out.write(f"{temp:.1f},{code},{temp + error:.6f},{error:.6f}\n")
    figures["sweep_trim_error_c"] = worst
    figures["sweep_trim_error_at_c"] = worst_at
    figures["sweep_trim_error_rms_c"] = rms

    # transitions of the converter, from a vbuf sweep a little wider than the window and its offset
    codes = results["transitions"]
    if np.any(np.diff(codes) < 0):
        figures["sweep_falling_steps"] = int(np.sum(np.diff(codes) < 0))
    edges = transitions([float(f"{level:.9g}") for level in levels], codes)
    dnl, inl = linearity(edges)
    with open(folder / "transitions.csv", "w") as out:
        out.write("code,transition_v,dnl_lsb,inl_lsb\n")
        for code, (edge, error) in enumerate(zip(edges, inl), 1):
            out.write(f"{code},{edge:.9f},{dnl[code - 1] if code < CODES - 1 else float('nan'):.6f},{error:.6f}\n")
    figures["transition_step_lsb"] = 1 / steps_per_code
    figures["first_transition_offset_uv"] = 1e6 * (edges[0] - parameters["VREFN"] - window / CODES)
    figures["dnl_max_lsb"] = float(dnl.max())
    figures["dnl_min_lsb"] = float(dnl.min())
    figures["inl_max_lsb"] = float(inl.max())
    figures["inl_min_lsb"] = float(inl.min())
    figures["missing_codes"] = int(np.sum(dnl <= -1 + 0.5 / steps_per_code))

    # alert levels
    noisy["noise_rms_uv"] = 1e6 * noise_rms
    noisy["noise_rms_lsb"] = noise_rms * CODES / window
    noisy["alert_trip_code"] = trip
    noisy["alert_hyst_codes"] = ALERT_HYST
    noisy["alert_trip_temperature_c"] = trip_temp
    noisy["alert_release_temperature_c"] = release_temp

    # ramp through the trip and back
    noisy["ramp_step_c"] = RAMP_STEP_C
    noisy["ramp_readings"] = len(ramp)
    noisy["ramp_band_readings"] = sum(release_temp < temp < trip_temp for temp in up)
    with open(folder / "alert_ramp.csv", "w") as out:
        out.write("mode,time_ms,temperature_c,code,fine,alert,trip,release\n")
        for mode in ("single", "average"):
            found = results[f"ramp_{mode}"]
            rises, falls = alert_edges(ramp, found["alert"])
            noisy[f"ramp_{mode}_alert_rise_c"] = rises[0] if rises else "none"
            noisy[f"ramp_{mode}_alert_fall_c"] = falls[0] if falls else "none"
            noisy[f"ramp_{mode}_alert_changes"] = len(rises) + len(falls)
            for temp, time, code, fine, alert in zip(ramp, found["time_us"], found["code"], found["fine"], found["alert"]):
                out.write(f"{mode},{time / 1e3:.4f},{temp:.2f},{code},{fine},{alert},{trip},{release}\n")

    # long hold at the trip
    for mode in ("single", "average"):
        found = results[f"hold_{mode}"]
        rises, falls = alert_edges(range(len(found["alert"])), found["alert"])
        noisy[f"hold_{mode}_temperature_c"] = holds[mode]
        noisy[f"hold_{mode}_readings"] = len(found["code"])
        noisy[f"hold_{mode}_mean_code"] = float(np.mean(found["code"] + found["fine"] / 4))
        noisy[f"hold_{mode}_hot_fraction"] = float(np.mean(found["code"] <= trip))
        noisy[f"hold_{mode}_alert_changes"] = len(rises) + len(falls)

    # trimmed error with noise, each mode trimmed at its own readings at 0 and 70 C
    columns = {"temperature_c": [f"{temp:.1f}" for temp in sweep_temps]}
    for mode in ("single", "average"):
        found = results[f"noise_sweep_{mode}"]
        values = found["code"] + found["fine"] / 4
        errors, worst, worst_at, rms = trimmed(sweep_temps, list(values))
        noisy[f"noise_sweep_{mode}_trim_error_c"] = worst
        noisy[f"noise_sweep_{mode}_trim_error_at_c"] = worst_at
        noisy[f"noise_sweep_{mode}_trim_error_rms_c"] = rms
        columns[f"{mode}_code"] = [f"{value:.2f}" for value in values]
        columns[f"{mode}_error_c"] = [f"{error:.6f}" for error in errors]
    with open(folder / "noise_sweep.csv", "w") as out:
        out.write(",".join(columns) + "\n")
        for row in zip(*columns.values()):
            out.write(",".join(row) + "\n")

    lines = [
        "# elbtherm model records",
        f"# made {datetime.datetime.now().isoformat(timespec='seconds')} by python3 -m elbtherm.model records {log} {noise_log} {folder}",
        f"# commit {_commit()}",
        "",
        f"# model bench on the transistors at tt, as printed in {log}",
    ]
    lines += [f"{name} = {value:.9g}" for name, value in printed.items()]
    lines += ["", "# model alone, noiseless: 0 to 70 C in 0.1 C steps, and a vbuf sweep over the window"]
    lines += [_figure_line(name, value) for name, value in figures.items()]
    lines += [
        "",
        f"# model alone with noise: {1e6 * noise_rms:.6g} uV rms input-referred on every conversion, the",
        f"# {NOISE_FIGURE} of the noise bench at tt in {noise_log}.",
        f"# Seeds: {', '.join(f'{name} {seed}' for name, seed in SEEDS.items())}.",
        f"# TRIP is the noiseless code at {ALERT_TRIP_C:g} C. The ramp runs 0 to 70 C and back, one step a reading (16",
        "# conversions when averaging). The single hold sits on the noiseless transition from TRIP + 1 to TRIP,",
        "# the averaged hold half a code colder, where the mean of the noisy codes is TRIP + 1.",
        "# The noisy sweeps run 0 to 70 C in 0.1 C steps, trimmed at their own readings at 0 and 70 C.",
    ]
    lines += [_figure_line(name, value) for name, value in noisy.items()]
    (folder / "records.txt").write_text("\n".join(lines) + "\n")
    return figures | noisy


def _commit():
    try:
        head = subprocess.run(["git", "rev-parse", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    except FileNotFoundError:
        return "unknown"
    return f"{head or 'unknown'}{' with uncommitted changes' if dirty else ''}"


def _figure_line(name, value):
    return f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        if argv[:1] == ["records"]:
            if len(argv) != 4:
                raise ModelBenchError("usage: python3 -m elbtherm.model records BENCH_LOG NOISE_LOG FOLDER")
            found = records(argv[1], argv[2], argv[3])
        else:
            found = bench(os.environ)
    except (ModelBenchError, ChainError, RawFileError, TrimError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(_figure_line(name, value))
    return 0


if __name__ == "__main__":
    sys.exit(main())
