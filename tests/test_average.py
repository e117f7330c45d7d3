import numpy as np
import pytest

from elbtherm import average
from elbtherm.raw import RawFileError
from synthetic import PERIOD, VDD, write_raw


def averaged_record(codes, reported=None, average_level=VDD, done_at=195):
    """One reading of sixteen conversions with each code on the DAC lines in B0 and its last bit
    on the comparator at the end of B0, and CODE with CODE_FINE as reported (by default the sum >> 2)."""
    time = np.arange(0, 197.5 * PERIOD, PERIOD / 20)
    quarters = sum(codes) >> 2 if reported is None else reported
    traces = {"time": time, "v(vdd)": np.full_like(time, VDD), "v(average)": np.full_like(time, average_level)}
    done = np.where((time >= done_at * PERIOD) & (time < (done_at + 1) * PERIOD), VDD, 0.0)
    after = time >= done_at * PERIOD
    traces["v(done)"] = done
    traces["v(valid)"] = np.where(after, VDD, 0.0)
    traces["v(xdut.xcore.sample_d)"] = np.where(time < 3 * PERIOD, VDD, 0.0)
    for bit in range(10):
        traces[f"v(code{bit})"] = np.where(after, VDD * ((quarters >> (bit + 2)) & 1), 0.0)
    traces["v(code_fine1)"] = np.where(after, VDD * ((quarters >> 1) & 1), 0.0)
    traces["v(code_fine0)"] = np.where(after, VDD * (quarters & 1), 0.0)
    lines = {bit: np.zeros_like(time) for bit in range(1, 10)}
    decision = np.zeros_like(time)
    for index, code in enumerate(codes):
        b0 = (14 + 12 * index) * PERIOD
        inside = (time >= b0) & (time < b0 + PERIOD)
        for bit in range(1, 10):
            lines[bit][inside] = VDD * ((code >> bit) & 1)
        decision[inside] = VDD * (code & 1)
    traces |= {f"v(xdut.xcore.d{bit}_d)": lines[bit] for bit in range(1, 10)}
    traces["v(xdut.xcore.cmp_out)"] = decision
    return traces


def write_run(folder, record):
    (folder / "run.log").write_text("Doing analysis at TEMP = 35.000000 and TNOM = 27.000000\n")
    write_raw(folder / average.RAW, record)


def test_mean_of_sixteen_codes_to_a_quarter_code(tmp_path):
    codes = [513] * 10 + [514] * 6
    write_run(tmp_path, averaged_record(codes))
    found = average.figures(tmp_path)
    assert found["average_code"] == pytest.approx(513.25)
    assert (found["conversion_code_min"], found["conversion_code_max"]) == (513, 514)
    assert [found[f"conversion_code_{index}"] for index in range(16)] == codes


def test_both_ends_of_the_range(tmp_path):
    write_run(tmp_path, averaged_record([1023] * 16))
    assert average.figures(tmp_path)["average_code"] == pytest.approx(1023.0)
    write_run(tmp_path, averaged_record([0] * 15 + [3]))
    assert average.figures(tmp_path)["average_code"] == pytest.approx(0.0)


@pytest.mark.parametrize("record, words", [
    (dict(codes=[513] * 16, reported=4 * 513 + 1), "CODE 513 and CODE_FINE 1"),
    (dict(codes=[513] * 16, average_level=0.0), "AVERAGE is not held high"),
    (dict(codes=[513] * 16, done_at=183), "done rose at"),
])
def test_wrong_reading_fails(tmp_path, record, words):
    write_run(tmp_path, averaged_record(**record))
    with pytest.raises(average.AverageError, match=words):
        average.figures(tmp_path)


def test_missing_raw_file_fails(tmp_path):
    (tmp_path / "run.log").write_text("")
    with pytest.raises(RawFileError):
        average.figures(tmp_path)


def test_main_prints_figures_and_fails_on_a_bad_run(tmp_path, capsys):
    write_run(tmp_path, averaged_record([500] * 16))
    assert average.main([str(tmp_path)]) == 0
    assert "average_code = 500" in capsys.readouterr().out
    (tmp_path / average.RAW).write_bytes(b"garbage")
    assert average.main([str(tmp_path)]) == 1
