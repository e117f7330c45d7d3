import pytest

from elbtherm import power
from elbtherm.power import PowerFigureError, parse_annotation, parse_power_report, parse_shares, parse_simulation

DECK_LOG = """Doing analysis at TEMP = 25.000000 and TNOM = 27.000000
analog_uw = 1.812000e+00
sensor_uw = 3.100000e-03
buffer_uw = 1.380000e+00
dac_uw = 1.500000e-02
comparator_uw = 4.020000e-01
interface_uw = 1.190000e-02
"""

REPORT = """Group                    Internal    Switching      Leakage        Total
                            Power        Power        Power        Power (Watts)
------------------------------------------------------------------------
Sequential           1.500000e-07 1.000000e-08 3.000000e-10 1.603000e-07  50.0%
Combinational        3.000000e-08 4.000000e-08 4.000000e-10 7.040000e-08  22.0%
Clock                5.000000e-08 4.000000e-08 4.000000e-11 9.004000e-08  28.0%
Macro                0.000000e+00 0.000000e+00 0.000000e+00 0.000000e+00   0.0%
Pad                  0.000000e+00 0.000000e+00 0.000000e+00 0.000000e+00   0.0%
------------------------------------------------------------------------
Total                2.300000e-07 9.000000e-08 7.400000e-10 3.207400e-07 100.0%
                            71.7%        28.1%         0.2%
"""

ANNOTATION = """Annotated 412 pin activities.
vcd           412
unannotated     0
"""


def test_shares_known_answer():
    shares = parse_shares(DECK_LOG)
    assert shares["analog_uw"] == pytest.approx(1.812)
    assert shares["sensor_uw"] == pytest.approx(0.0031)
    assert shares["interface_uw"] == pytest.approx(0.0119)


def test_missing_share_raises():
    with pytest.raises(PowerFigureError, match="0 lines 'dac_uw"):
        parse_shares(DECK_LOG.replace("dac_uw = 1.500000e-02\n", ""))


def test_repeated_share_raises():
    with pytest.raises(PowerFigureError, match="2 lines 'buffer_uw"):
        parse_shares(DECK_LOG + "buffer_uw = 1.4\n")


def test_garbled_share_raises():
    with pytest.raises(PowerFigureError, match="comparator_uw"):
        parse_shares(DECK_LOG.replace("4.020000e-01", "4.02O000e-01"))


def test_power_report_known_answer():
    logic = parse_power_report(REPORT)
    assert logic["internal"] == pytest.approx(2.3e-7)
    assert logic["switching"] == pytest.approx(9.0e-8)
    assert logic["leakage"] == pytest.approx(7.4e-10)
    assert logic["total"] == pytest.approx(3.2074e-7)


def test_power_report_without_total_raises():
    with pytest.raises(PowerFigureError, match="0 Total rows"):
        parse_power_report(REPORT.replace("Total   ", "Sum     "))


def test_garbled_total_raises():
    with pytest.raises(PowerFigureError):
        parse_power_report(REPORT.replace("3.207400e-07", "3.2O7400e-07"))


def test_total_disagreeing_with_parts_raises():
    with pytest.raises(PowerFigureError, match="add up"):
        parse_power_report(REPORT.replace("3.207400e-07", "6.414800e-07"))


def test_annotation_complete():
    assert parse_annotation(ANNOTATION) == 412


def test_unannotated_pins_raise():
    with pytest.raises(PowerFigureError, match="not"):
        parse_annotation(ANNOTATION.replace("unannotated     0", "unannotated     7"))


def test_missing_annotation_raises():
    with pytest.raises(PowerFigureError, match="missing"):
        parse_annotation("Annotated 412 pin activities.\n")


def test_simulation_known_answer():
    assert parse_simulation(f"readings = {len(power.CODES)}\nerrors = 0\n") == len(power.CODES)


def test_simulation_with_wrong_code_raises():
    with pytest.raises(PowerFigureError, match="wrongly"):
        parse_simulation(f"readings = {len(power.CODES)}\nerrors = 1\n")


def test_simulation_with_short_window_raises():
    with pytest.raises(PowerFigureError, match="readings in the window"):
        parse_simulation(f"readings = {len(power.CODES) - 1}\nerrors = 0\n")


def test_unfinished_simulation_raises():
    with pytest.raises(PowerFigureError, match="did not finish"):
        parse_simulation("VCD info: dumpfile activity.vcd opened for output.\n")


def test_missing_deck_log_fails(tmp_path, capsys):
    assert power.main([str(tmp_path)]) == 1
    assert "run.log: missing" in capsys.readouterr().err


def test_total_adds_single_reading_logic_to_analog(tmp_path, monkeypatch, capsys):
    (tmp_path / "run.log").write_text(DECK_LOG)
    averaging = {name: 2 * value for name, value in parse_power_report(REPORT).items()}
    monkeypatch.setattr(power, "measure",
                        lambda folder: (parse_shares(DECK_LOG), parse_power_report(REPORT), averaging))
    assert power.main([str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["logic_uw"]) == pytest.approx(0.32074)
    assert float(printed["total_uw"]) == pytest.approx(1.812 + 0.32074)
    assert float(printed["logic_average_uw"]) == pytest.approx(0.64148)
    assert float(printed["dac_uw"]) == pytest.approx(0.015)


def test_testbench_modes():
    single = power.TESTBENCH.format(period=1.0, count=5, mean=1, settle=2, trip=500, hysteresis=4, average=0,
                                    codes="1, 2, 3, 4, 5", decision=200)
    averaging = power.TESTBENCH.format(period=1.0, count=5, mean=16, settle=2, trip=500, hysteresis=4, average=1,
                                       codes="1, 2, 3, 4, 5", decision=200)
    assert "logic average = 1'b0;" in single and "localparam int MEAN = 1;" in single
    assert "logic average = 1'b1;" in averaging and "localparam int MEAN = 16;" in averaging
