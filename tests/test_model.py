import numpy as np
import pytest

from elbtherm import model
from elbtherm.trim import TrimError

TEMPS = [0.0, 10.0, 20.0, 30.0, 40.0, 50.0, 60.0, 70.0]
LEVEL, SLOPE, CURVATURE = 0.1338, -287.6e-6, -92e-9
OFFSET, GAIN, BOW = 3.4e-3, 1.022, 0.38


def core(temp):
    return LEVEL + SLOPE * (temp - 35) + CURVATURE * (temp - 35) ** 2


def buffer(vctat):
    swing = vctat - LEVEL
    return LEVEL + OFFSET + GAIN * swing + BOW * swing**2


# fits


def test_core_fit_recovers_a_known_quadratic():
    (level, slope, curvature), residuals = model.fit_core([(temp, core(temp)) for temp in TEMPS])
    assert level == pytest.approx(LEVEL, abs=1e-9)
    assert slope == pytest.approx(SLOPE, rel=1e-6)
    assert curvature == pytest.approx(CURVATURE, rel=1e-4)
    assert np.max(np.abs(residuals)) < 1e-9


def test_core_fit_takes_points_in_any_order():
    points = [(temp, core(temp)) for temp in reversed(TEMPS)]
    (_, slope, _), _ = model.fit_core(points)
    assert slope == pytest.approx(SLOPE, rel=1e-6)


def test_core_fit_shows_a_bent_point_in_its_residual():
    points = [(temp, core(temp) + (50e-6 if temp == 30 else 0)) for temp in TEMPS]
    _, residuals = model.fit_core(points)
    assert np.max(np.abs(residuals)) == pytest.approx(50e-6, rel=0.5)


def test_buffer_fit_recovers_a_known_quadratic():
    pairs = [(core(temp), buffer(core(temp))) for temp in TEMPS]
    (offset, gain, bow), residuals = model.fit_buffer(pairs, LEVEL)
    assert offset == pytest.approx(OFFSET, rel=1e-6)
    assert gain == pytest.approx(GAIN, rel=1e-6)
    assert bow == pytest.approx(BOW, rel=1e-3)
    assert np.max(np.abs(residuals)) < 1e-9


def test_front_end_reproduces_the_fitted_levels():
    parameters = {"CORE_LEVEL": LEVEL, "CORE_SLOPE": SLOPE, "CORE_CURVATURE": CURVATURE,
                  "BUFFER_OFFSET": OFFSET, "BUFFER_GAIN": GAIN, "BUFFER_CURVATURE": BOW}
    assert model.front_levels(parameters, TEMPS) == pytest.approx([buffer(core(temp)) for temp in TEMPS], abs=1e-12)


def test_swapped_core_levels_raise():
    points = [(temp, core(temp)) for temp in TEMPS]
    points[2], points[5] = (points[2][0], points[5][1]), (points[5][0], points[2][1])
    with pytest.raises(model.FitError, match="swapped"):
        model.fit_core(points)


def test_temperature_and_level_swapped_in_each_point_raise():
    with pytest.raises(model.FitError):
        model.fit_core([(core(temp), temp) for temp in TEMPS])


def test_missing_core_points_raise():
    with pytest.raises(model.FitError, match="at least 4"):
        model.fit_core([(temp, core(temp)) for temp in (0.0, 35.0, 70.0)])
    with pytest.raises(model.FitError, match="trim range"):
        model.fit_core([(temp, core(temp)) for temp in TEMPS if temp < 70])


def test_repeated_core_temperature_raises():
    with pytest.raises(model.FitError, match="one temperature"):
        model.fit_core([(temp, core(temp)) for temp in TEMPS] + [(20.0, core(20.0))])


def test_swapped_buffer_levels_raise():
    pairs = [(core(temp), buffer(core(temp))) for temp in TEMPS]
    pairs[0], pairs[1] = (pairs[0][0], pairs[1][1]), (pairs[1][0], pairs[0][1])
    with pytest.raises(model.FitError, match="swapped"):
        model.fit_buffer(pairs, LEVEL)


def test_missing_buffer_points_raise():
    with pytest.raises(model.FitError, match="at least 4"):
        model.fit_buffer([(core(temp), buffer(core(temp))) for temp in (0.0, 35.0, 70.0)], LEVEL)


# converter


def test_converter_fit_recovers_window_and_offset():
    vrefn, window, offset = 0.0751, 0.1247, 351e-6
    trips = [(code, vrefn + window * code / 1024 + offset) for code in (591, 423)]
    vrefp, found = model.fit_converter(trips, 0.0751, 0.2001)
    assert vrefp - vrefn == pytest.approx(window, rel=1e-9)
    assert found == pytest.approx(offset, rel=1e-6)
    assert model.fit_converter(trips[::-1], 0.0751, 0.2001) == pytest.approx((vrefp, found))


def test_converter_fit_refuses_a_window_far_from_the_taps():
    with pytest.raises(model.FitError, match="window"):
        model.fit_converter([(591, 0.15), (423, 0.13)], 0.0751, 0.2001)
    with pytest.raises(model.FitError, match="both"):
        model.fit_converter([(591, 0.15), (591, 0.15)], 0.0751, 0.2001)


def comparator(trip, gain=0.5):
    """A trial that keeps its bit above trip, with vbuf moving by gain times the tap's nudge."""
    return lambda nudge: (0.147 + gain * nudge, 0.147 + gain * nudge > trip)


def test_trip_found_by_halving():
    trip, bracket = model.find_trip(comparator(0.147 + 300e-6))
    assert trip == pytest.approx(0.147 + 300e-6, abs=bracket)
    assert bracket == pytest.approx(2 * 0.5 * model.NUDGE_SPAN / 2**model.BISECTIONS)


def test_trip_outside_the_span_raises():
    with pytest.raises(model.SimulationError, match="keeps"):
        model.find_trip(comparator(0.140))
    with pytest.raises(model.SimulationError, match="drops"):
        model.find_trip(comparator(0.150))


def test_falling_vbuf_raises():
    with pytest.raises(model.SimulationError, match="rise"):
        model.find_trip(lambda nudge: (0.147 - nudge, nudge > 0))


def test_ideal_code_is_floored_and_clamped():
    assert model.ideal_code(0.0751 + 0.125 * 590.9 / 1024, 0.0751, 0.2001) == 590
    assert model.ideal_code(0.05, 0.0751, 0.2001) == 0
    assert model.ideal_code(0.3, 0.0751, 0.2001) == 1023


# agreement


CHAIN = {0.0: 590, 20.0: 542, 50.0: 470, 70.0: 421}


def test_equal_codes_agree_exactly():
    readings, worst = model.agreement(dict(CHAIN), dict(CHAIN))
    assert worst == 0
    assert readings["chain"][20.0] == pytest.approx((542 - 590) * 70 / (421 - 590))


def test_agreement_known_answer_in_both_orders():
    shifted = CHAIN | {50.0: 468}
    step = 70 / (590 - 421)
    _, worst = model.agreement(shifted, CHAIN)
    assert worst == pytest.approx(2 * step)
    _, swapped = model.agreement(CHAIN, shifted)
    assert swapped == pytest.approx(worst)


def test_agreement_takes_the_larger_of_the_two_readings():
    other = CHAIN | {20.0: 541, 50.0: 473}
    _, worst = model.agreement(other, CHAIN)
    assert worst == pytest.approx(3 * 70 / (590 - 421))


def test_agreement_follows_a_moved_trim_point():
    other = CHAIN | {70.0: 431}
    readings, worst = model.agreement(other, CHAIN)
    assert readings["model"][50.0] == pytest.approx(70 * (590 - 470) / (590 - 431))
    assert worst == pytest.approx(abs(readings["model"][50.0] - readings["chain"][50.0]))


def test_agreement_without_a_trim_point_raises():
    with pytest.raises(TrimError, match="70"):
        model.agreement({0.0: 590, 20.0: 542, 50.0: 470}, CHAIN)


# model output

OUTPUT = "temperature 0 code 590\ntemperature 20 code 542\nmodel runs 2\nmodel/elbtherm_model_tb.sv:135: $finish called at 604166715 (1ps)\n"


def test_model_output_gives_codes_in_order():
    assert model.parse_model_output(OUTPUT, [0.0, 20.0]) == [590, 542]


def test_voltage_output_is_read():
    text = "vbuf 0.1 code 254\nvbuf 0.15 code 614\nmodel runs 2\n"
    assert model.parse_model_output(text, [0.1, 0.15], kind="vbuf") == [254, 614]


def test_missing_runs_line_raises():
    with pytest.raises(model.ModelOutputError, match="model runs"):
        model.parse_model_output("temperature 0 code 590\ntemperature 20 code 542\n", [0.0, 20.0])


def test_run_count_must_match():
    with pytest.raises(model.ModelOutputError, match="reports 3 runs"):
        model.parse_model_output(OUTPUT.replace("runs 2", "runs 3"), [0.0, 20.0])
    with pytest.raises(model.ModelOutputError, match="2 codes for 3 inputs"):
        model.parse_model_output(OUTPUT, [0.0, 20.0, 50.0])


@pytest.mark.parametrize("garbled", [
    "temperature 0 code 590\ntemperature 20 code five\nmodel runs 2\n",
    "temperature 0 code 590\nERROR: no DONE\ntemperature 20 code 542\nmodel runs 2\n",
    "temperature 0 code 590\ntemperature 20 code 542 extra\nmodel runs 2\n",
    "temperature 0 code 590\ntemperature 20 code 542\nmodel runs 2\ntemperature 50 code 470\n",
    "temperature 0 code 590\ntemperature 20 code 1024\nmodel runs 2\n",
])
def test_garbled_output_raises(garbled):
    with pytest.raises(model.ModelOutputError):
        model.parse_model_output(garbled, [0.0, 20.0])


def test_answers_to_other_inputs_raise():
    with pytest.raises(model.ModelOutputError, match="not given next"):
        model.parse_model_output(OUTPUT, [20.0, 0.0])


# ngspice logs and records


def test_levels_are_read_from_the_log():
    text = "vctat_0c = 1.4371983644e-01\nvbuf_0c = 1.4734802565e-01\nvctat_70c = 1.2364398773e-01\nvbuf_70c = 1.2683987428e-01\n"
    assert model.parse_levels(text) == [(0.0, 0.14371983644, 0.14734802565), (70.0, 0.12364398773, 0.12683987428)]


def test_a_missing_level_raises():
    with pytest.raises(model.SimulationError, match="vbuf at 70"):
        model.parse_levels("vctat_0c = 0.14\nvbuf_0c = 0.147\nvctat_70c = 0.12\n")


def test_trial_reads_the_last_print():
    text = "trial_vbuf          =  1.473480e-01\ntrial_out           =  1.79e+00\ntrial_vbuf = 1.4734800000e-01\ntrial_out = 1.7900000000e+00\n"
    assert model.parse_trial(text, 1.8) == (pytest.approx(0.147348), True)


def test_an_undecided_comparator_raises():
    with pytest.raises(model.SimulationError, match="neither level"):
        model.parse_trial("trial_vbuf = 0.147\ntrial_out = 0.9\n", 1.8)
    with pytest.raises(model.SimulationError, match="no trial"):
        model.parse_trial("trial_vbuf = 0.147\n", 1.8)


@pytest.mark.parametrize("line", [
    "Error: unknown subckt: xdut",
    "Timestep too small; time = 1e-06",
    "Instance: a.xdut.xcore.asar   Message: d_cosim failed to load simulation binary x.so.",
    "Warning: Transient op started",
])
def test_failed_runs_raise(tmp_path, line):
    log = tmp_path / "run.log"
    log.write_text(f"Circuit: test\n{line}\nNote: done\n")
    with pytest.raises(model.SimulationError):
        model.checked_log(log, 0)


def test_clean_log_passes_and_exit_code_counts(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Circuit: test\nWarning: redefinition of .subckt sky130_fd_sc_hd__inv_1, ignored\nNote: done\n")
    assert "Circuit" in model.checked_log(log, 0)
    with pytest.raises(model.SimulationError, match="exited"):
        model.checked_log(log, 1)
    with pytest.raises(model.SimulationError, match="missing"):
        model.checked_log(tmp_path / "none.log", 0)


def test_parameters_come_back_from_the_printed_figures(tmp_path):
    values = {"CORE_LEVEL": LEVEL, "CORE_SLOPE": SLOPE, "CORE_CURVATURE": CURVATURE, "BUFFER_OFFSET": OFFSET,
              "BUFFER_GAIN": GAIN, "BUFFER_CURVATURE": BOW, "VREFN": 0.0751, "VREFP": 0.19984, "COMPARATOR_OFFSET": 351e-6}
    log = tmp_path / "command.log"
    log.write_text("".join(f"{figure} = {values[name] * scale:.9g}\n" for name, (figure, scale) in model.PARAMETERS.items()))
    assert model.parameters_from(model.read_figures(log)) == pytest.approx(values, rel=1e-8)
    log.write_text("core_level_mv = 133.8\n")
    with pytest.raises(model.ModelBenchError, match="core_slope_uv_per_c"):
        model.parameters_from(model.read_figures(log))


def test_transitions_and_linearity_of_a_known_staircase():
    lsb = 1e-4
    edges = np.arange(1, 1024) * lsb
    edges[511] += 0.5 * lsb
    levels = np.arange(-2, 1026 * 8) * lsb / 8 + lsb / 32
    codes = np.searchsorted(edges, levels, side="right")
    found = model.transitions(levels, codes)
    assert found == pytest.approx(edges, abs=lsb / 8)
    dnl, inl = model.linearity(found)
    assert dnl[510] == pytest.approx(0.5, abs=0.15)
    assert dnl[511] == pytest.approx(-0.5, abs=0.15)
    assert inl.max() == pytest.approx(0.5, abs=0.15)


def test_a_sweep_that_misses_codes_raises():
    levels = np.linspace(0, 0.05, 1000)
    with pytest.raises(model.ModelBenchError, match="does not cross"):
        model.transitions(levels, np.floor(levels / 1e-4).astype(int))
