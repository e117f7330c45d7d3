"""Slack and routing figures of the routed SAR logic at the slow and fast corners."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

RESULTS = Path("build/flow/results/sky130hd/sar_ctrl/base")
REPORTS = Path("build/flow/reports/sky130hd/sar_ctrl/base")
LOGS = Path("build/flow/logs/sky130hd/sar_ctrl/base")
DATABASE = RESULTS / "6_final.odb"
NETLIST = RESULTS / "6_final.v"
PARASITICS = RESULTS / "6_final.spef"
CONSTRAINTS = Path("flow/constraint.sdc")
CONFIG = Path("flow/config.mk")
ROUTE_LOG = LOGS / "5_2_route.log"
ROUTE_REPORT = REPORTS / "5_route_drc.rpt"
CORNERS = ("slow", "fast")
DERATE = (0.95, 1.05)

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class FlowFigureError(RuntimeError):
    pass


def liberty_dir():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise FlowFigureError("PDK_ROOT is not set")
    return Path(root) / "sky130A/libs.ref/sky130_fd_sc_hd/lib"


def corner_liberty(config_text):
    """Liberty file of each corner, by name, as the flow's configuration gives it."""
    found = {}
    for corner in CORNERS:
        key = f"{corner.upper()}_LIB_FILES"
        names = re.findall(rf"^\s*export\s+{key}\s*[:?]?=\s*\$\(FLOW_LIBERTY\)/(\S+\.lib)\s*$",
                           config_text, re.MULTILINE)
        if len(names) != 1:
            raise FlowFigureError(f"{len(names)} settings of {key} in the flow's configuration, one expected")
        found[corner] = names[0]
    return found


def one_number(pattern, text, what):
    found = re.findall(pattern, text, re.MULTILINE)
    if len(found) != 1:
        raise FlowFigureError(f"{len(found)} lines of {what}, one expected")
    value = float(found[0])
    if not math.isfinite(value):
        raise FlowFigureError(f"{what} is {found[0]}")
    return value


def parse_slacks(text):
    """Worst setup and hold slack in ns from one session's report_worst_slack lines."""
    setup = one_number(rf"^worst slack max ({NUMBER})\s*$", text, "worst slack max")
    hold = one_number(rf"^worst slack min ({NUMBER})\s*$", text, "worst slack min")
    return setup, hold


def worst_over_corners(slacks):
    """Lowest setup and lowest hold slack over a mapping corner -> (setup, hold)."""
    if not slacks:
        raise FlowFigureError("no corner timed")
    setup = min(figures[0] for figures in slacks.values())
    hold = min(figures[1] for figures in slacks.values())
    return setup, hold


def parse_route_violations(log_text, report_text):
    """Violations left by the detailed router; its log and its report must agree."""
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", log_text)
    if not counts:
        raise FlowFigureError("the detailed router's log gives no count of violations")
    final = int(counts[-1])
    listed = len(re.findall(r"^\s*violation type:", report_text, re.MULTILINE))
    if listed != final:
        raise FlowFigureError(f"the router's report lists {listed} violations, its log {final}")
    return final


def run_openroad(script, log):
    """Runs a Tcl script in openroad and returns its output, which is also kept in log."""
    try:
        result = subprocess.run(
            ["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(script)],
            capture_output=True, text=True, timeout=600)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise FlowFigureError(f"openroad: {error}") from error
    output = result.stdout + result.stderr
    Path(log).write_text(output)
    if result.returncode != 0:
        raise FlowFigureError(f"openroad ended with {result.returncode}, see {log}")
    errors = [line for line in output.splitlines() if re.match(r"\s*(\[ERROR|Error)", line)]
    if errors:
        raise FlowFigureError(f"openroad: {errors[0].strip()} (see {log})")
    return output


# One session for each corner, on the SPEF that OpenRCX wrote in the flow's final stage.
def corner_script(liberty):
    early, late = DERATE
    return "\n".join([
        f"read_db {DATABASE.resolve()}",
        f"read_liberty {liberty}",
        f"read_sdc {CONSTRAINTS.resolve()}",
        f"set_timing_derate -early {early}",
        f"set_timing_derate -late {late}",
        "set_propagated_clock [all_clocks]",
        f"read_spef {PARASITICS.resolve()}",
        "report_parasitic_annotation",
        "report_worst_slack -max -digits 4",
        "report_worst_slack -min -digits 4",
        "report_checks -path_delay min_max -format end -group_path_count 3",
        "",
    ])


def measure(folder):
    for path in (DATABASE, PARASITICS, CONSTRAINTS, CONFIG, ROUTE_LOG, ROUTE_REPORT):
        if not path.is_file():
            raise FlowFigureError(f"{path}: missing (make flow)")
    libraries = corner_liberty(CONFIG.read_text())
    slacks = {}
    for corner in CORNERS:
        liberty = liberty_dir() / libraries[corner]
        if not liberty.is_file():
            raise FlowFigureError(f"{liberty}: missing")
        script = folder / f"flow_{corner}.tcl"
        script.write_text(corner_script(liberty))
        output = run_openroad(script, folder / f"flow_{corner}.log")
        slacks[corner] = parse_slacks(output)
    violations = parse_route_violations(ROUTE_LOG.read_text(errors="replace"),
                                        ROUTE_REPORT.read_text(errors="replace"))
    return libraries, slacks, violations


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = Path(argv[0] if argv else os.environ.get("SIGNOFF_DIR", "build/flow/sta"))
    folder.mkdir(parents=True, exist_ok=True)
    try:
        libraries, slacks, violations = measure(folder)
        setup, hold = worst_over_corners(slacks)
    except FlowFigureError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    print(f"database: {DATABASE}, parasitics from {PARASITICS.name} (OpenRCX in the flow's final stage)")
    for corner in CORNERS:
        print(f"corner {corner}: {libraries[corner]}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    for corner in CORNERS:
        print(f"setup_slack_{corner}_ns = {slacks[corner][0]:.4f}")
        print(f"hold_slack_{corner}_ns = {slacks[corner][1]:.4f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
