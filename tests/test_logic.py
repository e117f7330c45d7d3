import math
import re
import subprocess

import pytest

from elbtherm import logic
from elbtherm.logic import ROOT, LogicError, summary

OUTPUT = """FAIL at 120.5000 us: DONE high for more than one cycle
failures = 3
checked_codes = 1017
benches/sar_logic_tb.sv:261: $finish called at 131687510535 (1ps)
"""
NAMES = ("failures", "checked_codes")

MODEL_SOURCES = [str(ROOT / path) for path in ("model/elbtherm.sv", "rtl/sar_ctrl.sv", "model/elbtherm_model_tb.sv")]
VREFN, VREFP = 0.0751, 0.2001
READING = re.compile(r"^(temperature|vbuf) (\S+) code (\d+)$", re.MULTILINE)


def test_summary_reads_each_count():
    assert summary(OUTPUT, NAMES) == {"failures": 3, "checked_codes": 1017}


def test_missing_line_fails():
    with pytest.raises(LogicError, match="no line 'checked_codes = N'"):
        summary(OUTPUT.replace("checked_codes = 1017\n", ""), NAMES)


def test_duplicated_line_fails():
    with pytest.raises(LogicError, match="2 lines 'failures"):
        summary(OUTPUT + "failures = 0\n", NAMES)


@pytest.mark.parametrize("line", ["failures = 3x", "failures = -3", "failures = ", "failures: 3", "failures = 3.0"])
def test_garbled_count_fails(line):
    with pytest.raises(LogicError, match="garbled"):
        summary(OUTPUT.replace("failures = 3", line), NAMES)


def test_run_without_finish_fails(tmp_path, monkeypatch):
    def cut_short(command, log, what):
        return OUTPUT.replace("$finish called", "stopped")

    monkeypatch.setattr(logic, "run_tool", cut_short)
    with pytest.raises(LogicError, match=r"did not reach its \$finish"):
        logic.run_bench("sar_logic_tb", tmp_path)


def test_missing_simulator_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(LogicError, match="iverilog, vvp not on PATH"):
        logic.figures(tmp_path)


# model testbench

def run_model(folder, mode, values, parameters, sources=MODEL_SOURCES):
    image = folder / "model.vvp"
    overrides = [f"-Pelbtherm_model_tb.{name}={value!r}" for name, value in parameters.items()]
    compiled = subprocess.run(["iverilog", "-g2012", *overrides, "-s", "elbtherm_model_tb", "-o", str(image), *sources],
                              capture_output=True, text=True, timeout=120)
    assert compiled.returncode == 0, compiled.stderr
    inputs = folder / "inputs.txt"
    inputs.write_text("".join(f"{value}\n" for value in values))
    return subprocess.run(["vvp", "-n", str(image), f"+{mode}={inputs}"], stdin=subprocess.DEVNULL,
                          capture_output=True, text=True, timeout=120)


def floor_code(vbuf):
    scaled = 1024 * (vbuf - VREFN) / (VREFP - VREFN)
    assert abs(scaled - round(scaled)) > 1e-3, "known answer too close to a code edge"
    return min(max(math.floor(scaled), 0), 1023)


def test_model_front_known_answer(tmp_path):
    parameters = dict(CORE_LEVEL=0.14, CORE_SLOPE=-3.1e-4, CORE_CURVATURE=2e-7, BUFFER_OFFSET=-0.004, BUFFER_GAIN=0.96,
                      BUFFER_CURVATURE=0.8)
    temperatures = (0, 20, 35, 50, 70)
    expected = []
    for temp in temperatures:
        swing = parameters["CORE_SLOPE"] * (temp - 35) + parameters["CORE_CURVATURE"] * (temp - 35) ** 2
        vbuf = (parameters["CORE_LEVEL"] + parameters["BUFFER_OFFSET"] + parameters["BUFFER_GAIN"] * swing
                + parameters["BUFFER_CURVATURE"] * swing**2)
        expected.append(floor_code(vbuf))

    done = run_model(tmp_path, "temperatures", temperatures, parameters)
    assert done.returncode == 0, done.stdout + done.stderr
    found = [(float(value), int(code)) for kind, value, code in READING.findall(done.stdout) if kind == "temperature"]
    assert found == list(zip(map(float, temperatures), expected))
    assert f"model runs {len(temperatures)}" in done.stdout.splitlines()


def test_model_comparator_offset_known_answer(tmp_path):
    offset = 0.5e-3
    voltages = (0.05, 0.0751 + 100.5 * (VREFP - VREFN) / 1024, 0.1376, 0.2, 0.3)
    done = run_model(tmp_path, "voltages", voltages, {"COMPARATOR_OFFSET": offset})
    assert done.returncode == 0, done.stdout + done.stderr
    found = [int(code) for kind, value, code in READING.findall(done.stdout) if kind == "vbuf"]
    assert found == [floor_code(vbuf - offset) for vbuf in voltages]


def test_model_garbled_input_fails(tmp_path):
    done = run_model(tmp_path, "voltages", ("0.1", "0.1x"), {})
    assert done.returncode != 0
    assert "model runs" not in done.stdout


def test_model_decision_with_bottom_plates_on_vbuf_is_unknown(tmp_path):
    rtl = (ROOT / "rtl/sar_ctrl.sv").read_text()
    assert rtl.count("assign sample = ~released;") == 1
    held_on_vbuf = tmp_path / "sar_ctrl.sv"
    held_on_vbuf.write_text(rtl.replace("assign sample = ~released;", "assign sample = 1'b1;"))
    sources = [path if not path.endswith("sar_ctrl.sv") else str(held_on_vbuf) for path in MODEL_SOURCES]

    done = run_model(tmp_path, "voltages", (0.1,), {}, sources)
    assert done.returncode == 0, done.stdout + done.stderr
    assert re.search(r"^vbuf 0\.1 code x$", done.stdout, re.MULTILINE), done.stdout


def test_model_compiles_in_verilator():
    done = subprocess.run(["verilator", "--lint-only", "--top-module", "elbtherm_model", *MODEL_SOURCES[:2]],
                          capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stderr


# both logic benches, run as the logic bench of the sign-off configuration does

def test_benches_pass_on_the_model(tmp_path):
    found = logic.figures(tmp_path)
    assert found["failures"] == 0
    assert found["checked_codes"] >= 1024
    assert found["reset_unknowns"] == 0
