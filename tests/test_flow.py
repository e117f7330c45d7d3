import pytest

from elbtherm import flow
from elbtherm.flow import FlowFigureError, corner_liberty, parse_route_violations, parse_slacks, worst_over_corners

SESSION = """Found 3 unannotated drivers.
Found 0 partially unannotated drivers.
worst slack max 812.5031
worst slack min -0.0420
min_delay/hold group clk
"""

ROUTE_LOG = """[INFO DRT-0199]   Number of violations = 41.
[INFO DRT-0199]   Number of violations = 6.
[INFO DRT-0199]   Number of violations = 2.
[INFO DRT-0198] Complete detail routing.
"""

ROUTE_REPORT = """violation type: Short
	srcs: net12 net40
	bbox = ( 10.1, 4.2 ) - ( 10.3, 4.4 ) on Layer met1
violation type: Metal Spacing
	srcs: net7 net9
	bbox = ( 20.5, 8.0 ) - ( 20.6, 8.1 ) on Layer met2
"""

CONFIG = """export CORNERS = slow fast
export SLOW_LIB_FILES = $(FLOW_LIBERTY)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(FLOW_LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib
"""


def test_slacks_known_answer():
    assert parse_slacks(SESSION) == pytest.approx((812.5031, -0.0420))


def test_missing_hold_slack_raises():
    with pytest.raises(FlowFigureError, match="worst slack min"):
        parse_slacks(SESSION.replace("worst slack min -0.0420\n", ""))


@pytest.mark.parametrize("garbled", ["worst slack max 81x.5", "worst slack max INF", "worst slack max"])
def test_garbled_setup_slack_raises(garbled):
    with pytest.raises(FlowFigureError, match="worst slack max"):
        parse_slacks(SESSION.replace("worst slack max 812.5031", garbled))


def test_repeated_slack_raises():
    with pytest.raises(FlowFigureError, match="2 lines"):
        parse_slacks(SESSION + "worst slack max 900.0\n")


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_corner_in_both_orders(order):
    figures = {"slow": (1165.49, 0.20), "fast": (1166.31, 0.13)}
    slacks = {corner: figures[corner] for corner in order}
    assert worst_over_corners(slacks) == pytest.approx((1165.49, 0.13))


def test_worst_corner_takes_each_figure_from_its_own_corner():
    assert worst_over_corners({"slow": (-1.0, 0.5), "fast": (2.0, -0.3)}) == pytest.approx((-1.0, -0.3))


def test_no_corner_raises():
    with pytest.raises(FlowFigureError):
        worst_over_corners({})


def test_route_violations_final_count():
    assert parse_route_violations(ROUTE_LOG, ROUTE_REPORT) == 2


def test_clean_route():
    assert parse_route_violations(ROUTE_LOG.replace("= 2.", "= 0."), "") == 0


def test_route_report_disagreeing_with_log_raises():
    with pytest.raises(FlowFigureError, match="lists 1"):
        parse_route_violations(ROUTE_LOG, ROUTE_REPORT.split("violation type: Metal")[0])


def test_route_log_without_count_raises():
    with pytest.raises(FlowFigureError, match="no count"):
        parse_route_violations("[INFO DRT-0198] Complete detail routing.\n", "")


def test_corner_liberty_from_configuration():
    assert corner_liberty(CONFIG) == {"slow": "sky130_fd_sc_hd__ss_100C_1v60.lib",
                                      "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib"}


def test_corner_liberty_missing_raises():
    with pytest.raises(FlowFigureError, match="FAST_LIB_FILES"):
        corner_liberty(CONFIG.splitlines()[1])


def test_missing_database_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    assert flow.main([str(tmp_path / "out")]) == 1
    assert "6_final.odb: missing" in capsys.readouterr().err
