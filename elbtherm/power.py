"""Total power of the monitor: the power deck's analog shares and the routed logic's share."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

from elbtherm.flow import CONSTRAINTS, DATABASE, NETLIST, NUMBER, PARASITICS, FlowFigureError, run_openroad

SHARES = ("analog_uw", "sensor_uw", "buffer_uw", "dac_uw", "comparator_uw", "interface_uw")
TYPICAL = "sky130_fd_sc_hd__tt_025C_1v80.lib"
SCOPE = "power_tb/dut"

# the codes of 0, 20, 35, 50 and 70 C at tt, one conversion each
CODES = (590, 542, 506, 470, 421)
TRIP = 500
HYSTERESIS = 4
SETTLE = 2
MEAN = 16
PERIOD_NS = 8333.333
DECISION_NS = 200

TESTBENCH = """`timescale 1ns/1ps
module power_tb;
  localparam real PERIOD = {period};
  localparam int COUNT = {count};
  localparam int MEAN = {mean};
  localparam int SETTLE = {settle};

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic start = 1'b1;
  logic cmp = 1'b0;
  logic [9:0] trip = 10'd{trip};
  logic [3:0] hyst = 4'd{hysteresis};
  logic average = 1'b{average};
  wire sample, sample_top, cmp_clk, done, valid, alert;
  wire [9:0] dac, code;
  wire [1:0] code_fine;
  int codes [COUNT] = '{{{codes}}};
  int conversion = 0;
  int sum = 0;
  int finished = 0;
  int errors = 0;

  sar_ctrl dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  // comparator: keeps the trial bit while the input code is at or above the DAC
  always @(posedge cmp_clk) cmp <= #{decision} codes[conversion % COUNT] >= dac;

  // sample rises as each conversion ends, and once in reset
  always @(posedge sample)
    if (rst_n) begin
      sum += codes[conversion % COUNT];
      conversion++;
    end

  always @(posedge clk)
    if (done) begin
      if (code !== sum / MEAN || code_fine !== 4 * sum / MEAN % 4) begin
        $display("reading %0d gave %0d and %0d quarters, not %0d and %0d",
                 finished, code, code_fine, sum / MEAN, 4 * sum / MEAN % 4);
        errors++;
      end
      sum = 0;
      finished++;
    end

  // The window opens a quarter cycle after a conversion has begun, where nothing
  // switches, and holds whole readings, in which every code comes equally often.
  initial begin
    #(2.25 * PERIOD) rst_n = 1'b1;
    wait (finished == SETTLE);
    #(PERIOD / 4);
    $dumpfile("activity.vcd");
    $dumpvars(2, dut);
    #(COUNT * MEAN * 12 * PERIOD);
    $display("readings = %0d", finished - SETTLE);
    $display("errors = %0d", errors);
    $finish;
  end
endmodule
"""


class PowerFigureError(RuntimeError):
    pass


def parse_shares(text):
    """Each analog share in uW, printed exactly once by the deck."""
    shares = {}
    for name in SHARES:
        found = re.findall(rf"^\s*{name}\s*=\s*({NUMBER})\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise PowerFigureError(f"{len(found)} lines '{name} = ...' in the deck's log, one expected")
        shares[name] = float(found[0])
    return shares


def parse_power_report(text):
    """Internal, switching, leakage and total power in W from the Total row of report_power."""
    rows = re.findall(rf"^Total\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+[\d.]+%\s*$",
                      text, re.MULTILINE)
    if len(rows) != 1:
        raise PowerFigureError(f"{len(rows)} Total rows in the power report, one expected")
    internal, switching, leakage, total = (float(value) for value in rows[0])
    parts = internal + switching + leakage
    if not all(math.isfinite(value) and value >= 0 for value in (internal, switching, leakage, total)):
        raise PowerFigureError(f"power report: Total row {rows[0]}")
    if abs(parts - total) > 0.01 * max(total, 1e-15):
        raise PowerFigureError(f"power report: parts add up to {parts:.4e} W, Total is {total:.4e} W")
    return {"internal": internal, "switching": switching, "leakage": leakage, "total": total}


def parse_annotation(text):
    """Pins annotated from the VCD; every pin must be."""
    annotated = re.findall(r"^vcd\s+(\d+)\s*$", text, re.MULTILINE)
    missing = re.findall(r"^unannotated\s+(\d+)\s*$", text, re.MULTILINE)
    if len(annotated) != 1 or len(missing) != 1:
        raise PowerFigureError("the activity annotation report is missing")
    if int(annotated[0]) == 0 or int(missing[0]) != 0:
        raise PowerFigureError(f"{annotated[0]} pins annotated from the VCD, {missing[0]} not")
    return int(annotated[0])


def parse_simulation(text):
    readings = re.findall(r"^readings = (\d+)\s*$", text, re.MULTILINE)
    errors = re.findall(r"^errors = (\d+)\s*$", text, re.MULTILINE)
    if len(readings) != 1 or len(errors) != 1:
        raise PowerFigureError("the logic simulation did not finish")
    if int(errors[0]) != 0:
        raise PowerFigureError(f"the routed netlist read wrongly {errors[0]} times")
    if int(readings[0]) != len(CODES):
        raise PowerFigureError(f"{readings[0]} readings in the window, {len(CODES)} expected")
    return int(readings[0])


def kit_path(*parts):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise PowerFigureError("PDK_ROOT is not set")
    path = Path(root, "sky130A/libs.ref/sky130_fd_sc_hd", *parts)
    if not path.is_file():
        raise PowerFigureError(f"{path}: missing")
    return path


def run(command, folder, log):
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=600)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise PowerFigureError(f"{command[0]}: {error}") from error
    output = result.stdout + result.stderr
    (folder / log).write_text(output)
    if result.returncode != 0:
        raise PowerFigureError(f"{command[0]} ended with {result.returncode}, see {folder / log}")
    return output


def simulate(folder, mean=1):
    """Gate-level activity of the routed netlist over whole back-to-back readings of mean conversions."""
    models = [kit_path("verilog", "primitives.v"), kit_path("verilog", "sky130_fd_sc_hd.v")]
    folder.mkdir(parents=True, exist_ok=True)
    bench = folder / "power_tb.sv"
    bench.write_text(TESTBENCH.format(period=PERIOD_NS, count=len(CODES), mean=mean, settle=SETTLE,
                                      trip=TRIP, hysteresis=HYSTERESIS, average=int(mean > 1),
                                      codes=", ".join(str(code) for code in CODES),
                                      decision=DECISION_NS))
    run(["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-o", "power_tb.vvp",
         bench.name, str(NETLIST.resolve()), *map(str, models)], folder, "iverilog.log")
    output = run(["vvp", "-n", "power_tb.vvp"], folder, "vvp.log")
    parse_simulation(output)
    vcd = folder / "activity.vcd"
    if not vcd.is_file() or vcd.stat().st_size == 0:
        raise PowerFigureError(f"{vcd}: missing")
    return vcd


def logic_power(folder, vcd):
    script = folder / "power.tcl"
    script.write_text("\n".join([
        f"read_db {DATABASE.resolve()}",
        f"read_liberty {kit_path('lib', TYPICAL)}",
        f"read_sdc {CONSTRAINTS.resolve()}",
        "set_propagated_clock [all_clocks]",
        f"read_spef {PARASITICS.resolve()}",
        f"read_vcd -scope {SCOPE} {vcd.resolve()}",
        "report_activity_annotation",
        "report_power -digits 6",
        "",
    ]))
    try:
        output = run_openroad(script, folder / "power_sta.log")
    except FlowFigureError as error:
        raise PowerFigureError(str(error)) from error
    parse_annotation(output)
    return parse_power_report(output)


def measure(folder):
    log = folder / "run.log"
    if not log.is_file():
        raise PowerFigureError(f"{log}: missing")
    shares = parse_shares(log.read_text(errors="replace"))
    for path in (DATABASE, NETLIST, PARASITICS, CONSTRAINTS):
        if not path.is_file():
            raise PowerFigureError(f"{path}: missing (make flow)")
    logic = logic_power(folder, simulate(folder))
    averaged = folder / "average"
    logic_average = logic_power(averaged, simulate(averaged, MEAN))
    return shares, logic, logic_average


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = Path(argv[0] if argv else os.environ.get("SIGNOFF_DIR", ".")).resolve()
    try:
        shares, logic, logic_average = measure(folder)
    except PowerFigureError as error:
        print(f"power: {error}", file=sys.stderr)
        return 1
    codes = " ".join(str(code) for code in CODES)
    print(f"logic netlist: {NETLIST} simulated with the kit's cell models at unit delay, "
          f"timed on {DATABASE.name} with {PARASITICS.name} and {TYPICAL}")
    print(f"logic activity: {len(CODES)} back-to-back conversions at 120 kHz with START high "
          f"(codes {codes}), VCD scope {SCOPE}")
    print(f"averaging activity: {len(CODES)} readings of {MEAN} conversions with AVERAGE high "
          f"and the same codes in turn, in the folder average")
    logic_uw = 1e6 * logic["total"]
    for name in SHARES:
        print(f"{name} = {shares[name]:.6g}")
    print(f"logic_internal_uw = {1e6 * logic['internal']:.6g}")
    print(f"logic_switching_uw = {1e6 * logic['switching']:.6g}")
    print(f"logic_leakage_uw = {1e6 * logic['leakage']:.6g}")
    print(f"logic_uw = {logic_uw:.6g}")
    print(f"total_uw = {shares['analog_uw'] + logic_uw:.6g}")
    print(f"logic_average_uw = {1e6 * logic_average['total']:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
