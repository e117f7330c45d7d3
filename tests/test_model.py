import numpy as np
import pytest

from elbtherm import model
from elbtherm.trim import TrimError

TEMPS = [0.0, 10.0, 20.0, 30.0, 40.0, 50.0, 60.0, 70.0]
LEVEL, SLOPE, CURVATURE, CUBIC = 0.1338, -287.6e-6, -92e-9, 2.8e-9
OFFSET, GAIN, BOW = 3.4e-3, 1.022, 0.38


def core(temp):
    return LEVEL + SLOPE * (temp - 35) + CURVATURE * (temp - 35) ** 2 + CUBIC * (temp - 35) ** 3


def buffer(vctat):
    swing = vctat - LEVEL
    return LEVEL + OFFSET + GAIN * swing + BOW * swing**2


# fits


def test_core_fit_recovers_a_known_cubic():
    (level, slope, curvature, cubic), residuals = model.fit_core([(temp, core(temp)) for temp in TEMPS])
    assert level == pytest.approx(LEVEL, abs=1e-9)
    assert slope == pytest.approx(SLOPE, rel=1e-6)
    assert curvature == pytest.approx(CURVATURE, rel=1e-4)
    assert cubic == pytest.approx(CUBIC, rel=1e-4)
    assert np.max(np.abs(residuals)) < 1e-9


def test_core_fit_leaves_no_quarter_code_of_cubic_bend():
    # the drawn core's levels at tt from 0 to 70 C in 10 C steps (model bench)
    levels = [0.14371983, 0.14094523, 0.13811699, 0.13524385, 0.13234148, 0.12942841, 0.12652358, 0.12364398]
    _, residuals = model.fit_core(list(zip(TEMPS, levels)))
    assert np.max(np.abs(residuals)) < 5e-6


def test_core_fit_takes_points_in_any_order():
    points = [(temp, core(temp)) for temp in reversed(TEMPS)]
    (_, slope, _, _), _ = model.fit_core(points)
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
    parameters = {"CORE_LEVEL": LEVEL, "CORE_SLOPE": SLOPE, "CORE_CURVATURE": CURVATURE, "CORE_CUBIC": CUBIC,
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
    with pytest.raises(model.FitError, match="at least 5"):
        model.fit_core([(temp, core(temp)) for temp in (0.0, 20.0, 35.0, 70.0)])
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
    values = {"CORE_LEVEL": LEVEL, "CORE_SLOPE": SLOPE, "CORE_CURVATURE": CURVATURE, "CORE_CUBIC": CUBIC, "BUFFER_OFFSET": OFFSET,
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


# noise term and readings of the model in Icarus

FIT = {"CORE_LEVEL": 0.133794, "CORE_SLOPE": -287.628e-6, "CORE_CURVATURE": -92.1009e-9, "CORE_CUBIC": 0.0,
       "BUFFER_OFFSET": 3.37637e-3, "BUFFER_GAIN": 1.02199, "BUFFER_CURVATURE": 0.37248,
       "VREFN": 0.0751, "VREFP": 0.201506, "COMPARATOR_OFFSET": -1297.43e-6}
NOISE_RMS = 68.676e-6

# codes of the noiseless model with the tt fit, taken before it had a noise term
KNOWN_TEMPS = [-40.0, 0.0, 7.3, 20.0, 25.0, 33.3, 45.0, 50.0, 61.7, 70.0, 125.0]
KNOWN_TEMP_CODES = [688, 596, 578, 548, 537, 517, 489, 477, 449, 429, 294]
KNOWN_VBUF = [0.05, 0.0751, 0.0763, 0.1, 0.125, 0.13, 0.1473, 0.15, 0.2, 0.2015, 0.25]
KNOWN_VBUF_CODES = [0, 10, 20, 212, 414, 455, 595, 617, 1022, 1023, 1023]
STEP_TEMPS = [2.5 * index for index in range(29)]
STEP_CODES = [596, 590, 584, 578, 572, 566, 560, 554, 548, 543, 537, 531, 525, 519, 513,
              507, 501, 495, 489, 483, 477, 471, 465, 459, 453, 447, 441, 435, 429]


def test_noiseless_model_gives_its_known_codes(tmp_path):
    assert model.run_model(tmp_path / "temps", FIT, KNOWN_TEMPS) == KNOWN_TEMP_CODES
    assert model.run_model(tmp_path / "steps", FIT, STEP_TEMPS) == STEP_CODES
    assert model.run_model(tmp_path / "vbuf", FIT, KNOWN_VBUF, kind="vbuf") == KNOWN_VBUF_CODES


def test_zero_noise_with_a_seed_gives_the_known_codes(tmp_path):
    quiet = FIT | {"NOISE_RMS": 0.0, "NOISE_SEED": 7}
    assert model.run_model(tmp_path / "steps", quiet, STEP_TEMPS) == STEP_CODES
    assert model.run_model(tmp_path / "vbuf", quiet, KNOWN_VBUF, kind="vbuf") == KNOWN_VBUF_CODES


def test_noise_moves_codes_by_a_few_and_repeats_with_its_seed(tmp_path):
    runs = [model.run_model(tmp_path / f"run_{index}", FIT | {"NOISE_RMS": NOISE_RMS, "NOISE_SEED": seed}, STEP_TEMPS)
            for index, seed in enumerate((1, 1, 2))]
    assert runs[0] == runs[1]
    assert runs[0] != runs[2]
    for codes in runs:
        assert codes != STEP_CODES
        assert max(abs(code - known) for code, known in zip(codes, STEP_CODES)) <= 3
    assert max(abs(first - second) for first, second in zip(runs[0], runs[2])) <= 4


def test_noise_amplitude_is_in_volts_at_the_sampled_level(tmp_path):
    lsb = (FIT["VREFP"] - FIT["VREFN"]) / 1024
    middle = FIT["VREFN"] + FIT["COMPARATOR_OFFSET"] + 400.5 * lsb
    codes = np.array(model.run_model(tmp_path, FIT | {"NOISE_RMS": NOISE_RMS, "NOISE_SEED": 3}, [middle] * 1000, kind="vbuf"))
    expected = np.sqrt((NOISE_RMS / lsb) ** 2 + 1 / 12)
    assert codes.mean() == pytest.approx(400, abs=0.1)
    assert codes.std() == pytest.approx(expected, rel=0.15)


ALERT_TEMPS = [40.0, 44.0, 46.0, 46.0, 46.0, 42.0, 42.0, 42.0]
ALERT_CODES = [501, 491, 487, 487, 487, 496, 496, 496]
ALERT_LEVELS = [0, 0, 0, 1, 1, 1, 0, 0]


@pytest.mark.parametrize("average", [False, True])
def test_alert_of_noiseless_readings(tmp_path, average):
    found = model.run_readings(tmp_path, FIT, ALERT_TEMPS, trip=489, hyst=4, average=average)
    assert list(found["code"]) == ALERT_CODES
    assert list(found["fine"]) == [0] * len(ALERT_TEMPS)
    assert list(found["alert"]) == ALERT_LEVELS
    assert np.diff(found["time_us"]) == pytest.approx(model.CONVERSION_US * (16 if average else 1), abs=0.01)


def test_averaged_readings_with_noise_reach_quarter_codes(tmp_path):
    noisy = FIT | {"NOISE_RMS": NOISE_RMS, "NOISE_SEED": 3}
    found = model.run_readings(tmp_path / "first", noisy, [44.57] * 20, trip=489, hyst=4, average=True)
    again = model.run_readings(tmp_path / "again", noisy, [44.57] * 20, trip=489, hyst=4, average=True)
    values = found["code"] + found["fine"] / 4
    assert np.any(found["fine"] != 0)
    assert np.all(np.abs(values - 490) <= 1)
    assert list(again["code"] + again["fine"] / 4) == list(values)


def test_temperature_at_a_code_position_matches_the_model(tmp_path):
    trip = model.temperature_at(FIT, 490)
    assert model.run_model(tmp_path, FIT, [trip - 2e-3, trip + 2e-3]) == [490, 489]
    assert model.temperature_at(FIT, 490.5) < trip
    with pytest.raises(model.ModelBenchError, match="outside"):
        model.temperature_at(FIT, 700)


def test_alert_edges_count_from_the_reset_level():
    assert model.alert_edges([1, 2, 3, 4, 5, 6], [0, 1, 1, 0, 1, 1]) == ([2, 5], [4])
    assert model.alert_edges([1, 2, 3], [1, 1, 0]) == ([1], [3])
    assert model.alert_edges([1, 2], [0, 0]) == ([], [])


def test_bench_parameters_carry_no_noise(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("".join(f"{figure} = {FIT[name] * scale:.9g}\n" for name, (figure, scale) in model.PARAMETERS.items()))
    assert set(model.parameters_from(model.read_figures(log))) == set(FIT)


READINGS = ("reading 154.167 temperature 40 code 501 fine 0 alert 0\n"
            "reading 254.167 temperature 44 code 491 fine 0 alert 0\n"
            "model readings 2 trip 489 hyst 4 average 0\n"
            "model/elbtherm_records_tb.sv:120: $finish called at 254166666 (1ps)\n")


def test_readings_are_read():
    found = model.parse_readings(READINGS, [40.0, 44.0], 489, 4, False)
    assert list(found["code"]) == [501, 491]
    assert list(found["alert"]) == [0, 0]


@pytest.mark.parametrize("garbled", [
    READINGS.replace("code 491", "code 1024"),
    READINGS.replace("fine 0 alert 0\nmodel", "fine 2 alert 0\nmodel"),
    READINGS.replace("alert 0\nmodel", "alert x\nmodel"),
    READINGS.replace("254.167", "264.167", 1),
    READINGS.replace("readings 2", "readings 3"),
    READINGS.replace("hyst 4", "hyst 0"),
    READINGS.replace("average 0", "average 1"),
    READINGS.replace("model readings 2 trip 489 hyst 4 average 0\n", ""),
    READINGS.replace("temperature 44", "temperature 45"),
    READINGS + "reading 354.167 temperature 46 code 487 fine 0 alert 0\n",
])
def test_garbled_readings_raise(garbled):
    with pytest.raises(model.ModelOutputError):
        model.parse_readings(garbled, [40.0, 44.0], 489, 4, False)


def test_averaged_readings_must_be_sixteen_conversions_apart():
    text = READINGS.replace("average 0", "average 1")
    with pytest.raises(model.ModelOutputError, match="apart"):
        model.parse_readings(text, [40.0, 44.0], 489, 4, True)


NOISE_LOG = "Circuit: noise\nreading_noise_uv_est = 6.8676210514e+01\nreading_noise_c_est = 2.3439496840e-01\n"


def test_noise_is_read_from_the_bench_log(tmp_path):
    log = tmp_path / "run.log"
    log.write_text(NOISE_LOG)
    assert model.read_noise(log) == pytest.approx(68.676210514e-6)


@pytest.mark.parametrize("text, message", [
    (NOISE_LOG.replace("reading_noise_uv_est = 6.8676210514e+01\n", ""), "no reading_noise_uv_est"),
    (NOISE_LOG.replace("6.8676210514e+01", "nan"), "garbled"),
    (NOISE_LOG.replace("6.8676210514e+01", "6.86e+01 uV"), "garbled"),
    (NOISE_LOG.replace("6.8676210514e+01", "0"), "not the noise"),
    (NOISE_LOG.replace("6.8676210514e+01", "-6.8676210514e+01"), "not the noise"),
    (NOISE_LOG + "reading_noise_uv_est = 7.0e+01\n", "different values"),
    ("Error: unknown subckt: xbuffer\n" + NOISE_LOG, "ngspice"),
])
def test_missing_or_garbled_noise_raises(tmp_path, text, message):
    log = tmp_path / "run.log"
    log.write_text(text)
    with pytest.raises(model.ModelBenchError, match=message):
        model.read_noise(log)


def test_missing_noise_log_raises(tmp_path):
    with pytest.raises(model.ModelBenchError, match="missing"):
        model.read_noise(tmp_path / "run.log")
