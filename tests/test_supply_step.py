import numpy as np
import pytest

from elbtherm import supply_step
from elbtherm.raw import RawFileError
from synthetic import PERIOD, conversion_record, write_raw


def record(codes, supply, steps=(), ripple=0.0):
    """A synthetic run on the given supply, with (conversion, step) pairs moving VDD in B7 to B3."""
    traces = conversion_record(codes)
    time = traces["time"]
    vdd = np.full_like(time, supply)
    for index, step in steps:
        start = PERIOD * (12 * index + 0.5)
        vdd[(time > start + 4.25 * PERIOD) & (time < start + 8.25 * PERIOD)] += step
    vdd += ripple * np.sin(2 * np.pi * 1e6 * time)
    scale = supply / traces["v(vdd)"][0]
    for name in traces:
        if name != "time":
            traces[name] = traces[name] * scale
    traces["v(vdd)"] = vdd
    return traces


def write_runs(folder, supply, step_codes, steps, ripple_codes=(500, 500)):
    (folder / "run.log").write_text("Doing analysis at TEMP = 25.000000 and TNOM = 27.000000\n")
    write_raw(folder / supply_step.STEPS, record(step_codes, supply, steps))
    write_raw(folder / supply_step.RIPPLE, record(ripple_codes, supply, ripple=0.02))


def test_known_shifts_at_low_supply(tmp_path):
    write_runs(tmp_path, 1.62, [501, 500, 503], [(2, 0.1)], ripple_codes=[499, 500])
    found = supply_step.figures(tmp_path)
    assert found["code_steady"] == 500 and found["shift_step_up"] == 3
    assert found["shift_ripple_1"] == -2 and found["shift_ripple_2"] == 0
    assert found["code_shift_max"] == 3
    assert "shift_step_down" not in found


def test_both_ways_at_nominal_supply(tmp_path):
    write_runs(tmp_path, 1.8, [500, 500, 501, 502, 499], [(2, 0.1), (4, -0.1)])
    found = supply_step.figures(tmp_path)
    assert found["shift_step_up"] == 1 and found["shift_step_down"] == -3
    assert found["code_shift_max"] == 3


def test_missing_step_fails(tmp_path):
    write_runs(tmp_path, 1.98, [500, 500, 500], [])
    with pytest.raises(supply_step.SupplyStepError, match="expected steady, steady, down"):
        supply_step.figures(tmp_path)


def test_missing_raw_fails(tmp_path):
    write_runs(tmp_path, 1.62, [500, 500, 500], [(2, 0.1)])
    (tmp_path / supply_step.RIPPLE).unlink()
    with pytest.raises(RawFileError, match="no such raw file"):
        supply_step.figures(tmp_path)


def test_garbled_raw_fails(tmp_path):
    write_runs(tmp_path, 1.62, [500, 500, 500], [(2, 0.1)])
    (tmp_path / supply_step.STEPS).write_bytes(b"Title: garbled\nBinary:\n\x00\x01\x02")
    with pytest.raises(RawFileError):
        supply_step.figures(tmp_path)
