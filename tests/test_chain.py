import pytest

from elbtherm import chain
from elbtherm.capture import capture_codes
from elbtherm.raw import RawFileError, read_raw
from synthetic import PERIOD, VDD, conversion_record, ramp_code, write_raw

TEMPS = (0, 20, 35, 50, 70)


def write_sweep(folder, code_of=ramp_code, extra=None):
    (folder / "run.log").write_text("Doing analysis at TEMP = 0.000000 and TNOM = 27.000000\n")
    for temp in TEMPS[:-1]:
        write_raw(folder / f"chain_{temp}c.raw", conversion_record([code_of(temp)]))
    write_raw(folder / "chain_70c_reset.raw", conversion_record([code_of(70)] * 2))
    for name, codes in (extra or {}).items():
        write_raw(folder / name, conversion_record(codes))


def test_capture_reads_each_done_pulse(tmp_path):
    record = conversion_record([5, 1023, 512])
    bits = [record[f"v(code{bit})"] for bit in range(9, -1, -1)]
    found = capture_codes(record["time"], record["v(done)"], record["v(valid)"], bits, VDD / 2)
    assert [capture.code for capture in found] == [5, 1023, 512]
    assert [capture.time for capture in found] == pytest.approx([PERIOD * (12 * n + 13) for n in range(3)], rel=1e-3)


def test_capture_keeps_bit_order():
    record = conversion_record([1, 512])
    bits = [record[f"v(code{bit})"] for bit in range(9, -1, -1)]
    codes = [capture.code for capture in capture_codes(record["time"], record["v(done)"], record["v(valid)"], bits, VDD / 2)]
    assert codes == [1, 512]


def test_known_ramp_gives_exact_figures(tmp_path):
    write_sweep(tmp_path)
    found = chain.figures(tmp_path)
    assert found["code_0c"] == 900 and found["code_70c"] == 200
    assert found["falling_steps"] == 4
    assert found["trim_error_c"] == pytest.approx(0.0)
    assert found["resolution_c"] == pytest.approx(0.1)


def test_error_from_one_bent_point(tmp_path):
    write_sweep(tmp_path, code_of=lambda temp: ramp_code(temp) - (20 if temp == 35 else 0))
    found = chain.figures(tmp_path)
    assert found["error_35c_c"] == pytest.approx(2.0)
    assert found["trim_error_c"] == pytest.approx(2.0)


def test_supply_readings_count_against_the_nominal_trim(tmp_path):
    write_sweep(tmp_path, extra={"chain_35c_low.raw": [ramp_code(35) + 30], "chain_35c_high.raw": [ramp_code(35) - 5]})
    found = chain.figures(tmp_path)
    assert found["error_35c_low_c"] == pytest.approx(-3.0)
    assert found["error_35c_high_c"] == pytest.approx(0.5)
    assert found["trim_error_c"] == pytest.approx(3.0)


def test_rising_code_is_counted(tmp_path):
    write_sweep(tmp_path, code_of=lambda temp: 100 + 10 * temp)
    assert chain.figures(tmp_path)["falling_steps"] == 0


# one run of a good sweep replaced by a faulty one, and the words the post must fail with
FAULTY_RUNS = [
    ("chain_70c_reset.raw", dict(codes=[200, 202]), "differ by more than one"),
    ("chain_70c_reset.raw", dict(codes=[200]), "1 conversions finished, 2 expected"),
    ("chain_35c.raw", dict(codes=[550, 550]), "2 conversions finished, 1 expected"),
    ("chain_70c.raw", dict(codes=[200]), "second run at 70 C"),
    ("chain_70c_reset.raw", dict(codes=[200, 200], valid_from=1), "valid"),
    ("chain_35c.raw", dict(codes=[ramp_code(35)], tracks=False), "never tracked"),
    ("chain_70c_reset.raw", dict(codes=[200, 200], alert=[False, False]), "ALERT is not high"),
    ("chain_70c_reset.raw", dict(codes=[200, 200], alert=[True, True]), "ALERT is not low"),
    ("chain_35c.raw", dict(codes=[ramp_code(35)], alert=[True]), "ALERT is not low"),
    ("chain_70c_reset.raw", dict(codes=[200, 200], trip=100, alert=[True, True]), "ALERT is not low"),
]


@pytest.mark.parametrize("name, record, words", FAULTY_RUNS)
def test_faulty_run_fails(tmp_path, name, record, words):
    write_sweep(tmp_path)
    write_raw(tmp_path / name, conversion_record(**record))
    with pytest.raises(chain.ChainError, match=words):
        chain.figures(tmp_path)


def test_alert_rises_on_the_second_hot_reading_only(tmp_path):
    write_sweep(tmp_path)
    found = chain.figures(tmp_path)
    assert found["alert_70c"] == 1 and found["alert_runs_high"] == 1


def test_alert_stays_low_when_trip_lies_below_the_codes(tmp_path):
    write_sweep(tmp_path)
    write_raw(tmp_path / "chain_70c_reset.raw", conversion_record([200, 200], trip=150))
    assert chain.figures(tmp_path)["alert_70c"] == 0


def test_expected_alert_follows_the_rule():
    codes = [500, 400, 399, 500, 404, 403, 410, 405, 406, 300]
    assert chain.expected_alert(codes, trip=400, hysteresis=4) == [
        False, False, True, True, True, True, True, False, False, False]
    assert chain.expected_alert([1023, 1023], trip=1023, hysteresis=15) == [False, True]
    assert chain.expected_alert([0, 0, 16, 16], trip=0, hysteresis=15) == [False, True, True, False]


def test_untied_trip_pin_fails(tmp_path):
    write_sweep(tmp_path)
    record = conversion_record([ramp_code(35)])
    record["v(trip3)"] = record["v(done)"]
    write_raw(tmp_path / "chain_35c.raw", record)
    with pytest.raises(chain.ChainError, match="not tied"):
        chain.figures(tmp_path)


def test_codes_after_reset_one_apart_pass_with_the_first(tmp_path):
    write_sweep(tmp_path)
    write_raw(tmp_path / "chain_70c_reset.raw", conversion_record([201, 200]))
    assert chain.figures(tmp_path)["code_70c"] == 201
    write_raw(tmp_path / "chain_70c_reset.raw", conversion_record([199, 200]))
    assert chain.figures(tmp_path)["code_70c"] == 199


def test_missing_temperature_fails(tmp_path):
    write_sweep(tmp_path)
    (tmp_path / "chain_50c.raw").unlink()
    with pytest.raises(chain.ChainError, match="50 C"):
        chain.figures(tmp_path)


def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(RawFileError, match="no such raw file"):
        read_raw(tmp_path / "chain_0c.raw")


def test_garbled_raw_file_fails(tmp_path):
    (tmp_path / "chain_0c.raw").write_bytes(b"Title: x\n\x00\x07 line noise \xff\xfe" * 40)
    with pytest.raises(RawFileError):
        read_raw(tmp_path / "chain_0c.raw")


def test_cut_raw_file_fails(tmp_path):
    path = tmp_path / "chain_0c.raw"
    write_raw(path, conversion_record([900, 900]))
    data = path.read_bytes()
    path.write_bytes(data[: len(data) * 2 // 3])
    with pytest.raises(RawFileError):
        read_raw(path)


def test_main_fails_on_garbled_file_and_prints_figures_otherwise(tmp_path, capsys):
    write_sweep(tmp_path)
    assert chain.main([str(tmp_path)]) == 0
    printed = capsys.readouterr().out
    assert "falling_steps = 4" in printed and "resolution_c = 0.1" in printed
    (tmp_path / "chain_20c.raw").write_bytes(b"garbage")
    assert chain.main([str(tmp_path)]) == 1


def test_failed_operating_point_in_the_log_fails(tmp_path):
    write_sweep(tmp_path)
    (tmp_path / "run.log").write_text("Warning: source stepping failed\nNote: Transient op started\n")
    with pytest.raises(chain.ChainError, match="did not converge"):
        chain.figures(tmp_path)


def test_missing_log_fails(tmp_path):
    write_sweep(tmp_path)
    (tmp_path / "run.log").unlink()
    with pytest.raises(chain.ChainError, match="log is missing"):
        chain.figures(tmp_path)
