import math

import pytest

from elbtherm.budget import (
    BudgetError,
    collect,
    corner_budget,
    parse_figures,
    resolution_c,
    table,
    three_sigma,
    trim_noise_factor,
    window_volts,
)

SENSOR = {"bare_trim_error_c": -0.40}
NOISE = {"reading_noise_uv_est": 80.0, "reading_noise_c_est": 0.20}
WINDOW = {"vbuf_0c": 0.150, "vbuf_70c": 0.130, "buffer_bow_35c_c": 0.10}


def write_run(path, lines):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("Circuit: deck\nDoing analysis at TEMP = 25.000000\n" + "\n".join(lines) + "\n")


def test_resolution_known_answer():
    # 70 C over 20 mV of a 125 mV window of 1024 codes
    assert resolution_c(0.150, 0.130, 0.125) == pytest.approx(70 * 0.125 / 1024 / 0.020)


def test_resolution_rejects_rising_output():
    with pytest.raises(BudgetError):
        resolution_c(0.130, 0.150, 0.125)


def test_single_reading_known_answer():
    single = corner_budget(SENSOR, NOISE, WINDOW, 0.125, 0.05)["single"]
    step = 70 * 0.125 / 1024 / 0.020
    assert single["curvature"] == pytest.approx(0.50)
    assert single["quantization"] == pytest.approx(step)
    assert single["settling"] == pytest.approx(0.25 * step)
    assert single["noise"] == pytest.approx(0.60)
    assert "trim_noise" not in single
    assert single["total"] == pytest.approx(0.50 + 1.25 * step + 0.05 + 0.60)


def test_trim_noise_factor_known_answer():
    # sqrt(50^2 + 20^2) / 70 on either side of the span's middle
    assert trim_noise_factor(20.0) == pytest.approx(0.769309, abs=1e-6)
    assert trim_noise_factor(50.0) == pytest.approx(0.769309, abs=1e-6)
    assert trim_noise_factor(0.0) == pytest.approx(1.0)
    assert trim_noise_factor(35.0) == pytest.approx(0.707107, abs=1e-6)


def test_average_known_answer():
    budget = corner_budget(SENSOR, NOISE, WINDOW, 0.125, 0.05)
    average = budget["average"]
    # one code is 0.427246 C, so a quarter code is 0.106812 C
    assert average["curvature"] == pytest.approx(0.50)
    assert average["quantization"] == pytest.approx(0.106812, abs=1e-6)
    assert average["settling"] == pytest.approx(0.106812, abs=1e-6)
    assert average["mismatch"] == pytest.approx(0.05)
    # 0.20 C rms for one reading, 0.05 C rms for a mean of 16
    assert budget["noise_average_rms_c"] == pytest.approx(0.05)
    assert average["noise"] == pytest.approx(0.15)
    # 3 x 0.05 x 0.769309
    assert average["trim_noise"] == pytest.approx(0.115396, abs=1e-6)
    assert average["total"] == pytest.approx(1.029019, abs=1e-6)


def test_average_at_the_typical_slope():
    # 0.24 C rms for one reading gives 0.06 C rms for each trim point
    average = corner_budget(SENSOR, {"reading_noise_uv_est": 70.0, "reading_noise_c_est": 0.24},
                            WINDOW, 0.125, 0.02)["average"]
    assert average["noise"] == pytest.approx(0.18)
    assert average["trim_noise"] == pytest.approx(0.138476, abs=1e-6)


def test_curvature_counts_both_signs():
    positive = corner_budget({"bare_trim_error_c": 0.40}, NOISE, {**WINDOW, "buffer_bow_35c_c": -0.10}, 0.125, 0.0)
    negative = corner_budget(SENSOR, NOISE, WINDOW, 0.125, 0.0)
    for mode in ("single", "average"):
        assert positive[mode]["curvature"] == pytest.approx(negative[mode]["curvature"]) == pytest.approx(0.50)


def test_negative_term_raises():
    with pytest.raises(BudgetError):
        corner_budget(SENSOR, {**NOISE, "reading_noise_c_est": -0.20}, WINDOW, 0.125, 0.05)


def test_three_sigma_known_answer_and_too_few():
    assert three_sigma([1.0, -1.0, 1.0, -1.0]) == pytest.approx(3 * math.sqrt(4 / 3))
    with pytest.raises(BudgetError):
        three_sigma([0.1])


def test_parse_figures():
    figures = parse_figures("TEMP = 25\nvbuf_0c = 1.5e-01\nnoise = 7.0e+01\n")
    assert figures == {"vbuf_0c": 0.15, "noise": 70.0}


@pytest.mark.parametrize("text", ["vbuf_0c = 1.5e-01\nvbuf_0c = 1.4e-01\n", "vbuf_0c = nan\n", "vbuf_0c = 0.1x\n"])
def test_parse_figures_rejects_garbled(text):
    with pytest.raises(BudgetError):
        parse_figures(text)


def test_window_from_params(tmp_path):
    params = tmp_path / "params.spice"
    params.write_text(".param vrefn_level=0.075\n.param vrefp_level=0.200\n")
    assert window_volts(params) == pytest.approx(0.125)
    params.write_text(".param vrefn_level=0.075\n")
    with pytest.raises(BudgetError):
        window_volts(params)


def make_folder(tmp_path, drop=None):
    for seed, residue in enumerate([-0.26, -0.27, -0.28], start=1):
        write_run(tmp_path / "spread" / "spec" / "spread" / f"tt_sample_{seed}" / "run.log", [f"trim_error_35c_c = {residue}"])
    runs = {
        "sensor": ["bare_trim_error_c = -4.0e-01"],
        "noise": ["reading_noise_uv_est = 8.0e+01", "reading_noise_c_est = 2.0e-01"],
        "window": ["vbuf_0c = 1.5e-01", "vbuf_70c = 1.3e-01", "buffer_bow_35c_c = 1.0e-01"],
    }
    for bench, lines in runs.items():
        if bench != drop:
            write_run(tmp_path / "tt" / "spec" / bench / "tt" / "run.log", lines)


def test_collect_reads_every_run(tmp_path):
    make_folder(tmp_path)
    budgets, samples = collect(tmp_path, corners=("tt",), window_v=0.125)
    assert samples == 3
    assert budgets["tt"]["single"]["mismatch"] == pytest.approx(3 * 0.01)
    assert budgets["tt"]["average"]["mismatch"] == pytest.approx(3 * 0.01)
    printed = table(budgets, samples).splitlines()
    rows = [line for line in printed if line.startswith("| tt |")]
    assert len(rows) == 2
    assert rows[0].split(" | ")[5:7] == ["0.60", "1.66"]
    assert rows[1].split(" | ")[5:8] == ["0.15", "0.12", "1.01"]
    assert "over 3 samples at tt" in " ".join(printed)


@pytest.mark.parametrize("drop", ["sensor", "noise", "window"])
def test_collect_fails_on_missing_run(tmp_path, drop):
    make_folder(tmp_path, drop=drop)
    with pytest.raises(BudgetError):
        collect(tmp_path, corners=("tt",), window_v=0.125)


def test_collect_fails_without_mismatch_runs(tmp_path):
    make_folder(tmp_path)
    for path in (tmp_path / "spread").rglob("run.log"):
        path.unlink()
    with pytest.raises(BudgetError):
        collect(tmp_path, corners=("tt",), window_v=0.125)
