import os

import pytest

from elbtherm.runtime import RuntimeFigureError, seconds_per_us


def write_run(folder, log, written_at):
    (folder / "run.sp").write_text("* deck\n")
    os.utime(folder / "run.sp", (written_at, written_at))
    (folder / "run.log").write_text(log)


def test_wall_time_over_simulated_length(tmp_path):
    write_run(tmp_path, "trip_uv = 170\nsimulated_us = 400\n", written_at=1000.0)
    assert seconds_per_us(tmp_path, now=1060.0) == pytest.approx(0.15)


def test_missing_length_fails(tmp_path):
    write_run(tmp_path, "trip_uv = 170\n", written_at=1000.0)
    with pytest.raises(RuntimeFigureError, match="0 lines"):
        seconds_per_us(tmp_path, now=1060.0)


def test_two_lengths_fail(tmp_path):
    write_run(tmp_path, "simulated_us = 400\nsimulated_us = 200\n", written_at=1000.0)
    with pytest.raises(RuntimeFigureError, match="2 lines"):
        seconds_per_us(tmp_path, now=1060.0)


def test_missing_deck_fails(tmp_path):
    (tmp_path / "run.log").write_text("simulated_us = 400\n")
    with pytest.raises(RuntimeFigureError, match="missing"):
        seconds_per_us(tmp_path)
