"""Figures of the SAR logic from its two Icarus testbenches around the real-number model.

sar_logic_tb prints failures and checked_codes, and sar_reset_tb prints reset_unknowns. Each bench
ends on its own cycle limit, and a run that exceeds the wall-time limit here is a failure.
"""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ("model/elbtherm.sv", "rtl/sar_ctrl.sv")
BENCHES = {
    "sar_logic_tb": ("benches/sar_logic_tb.sv", ("failures", "checked_codes")),
    "sar_reset_tb": ("benches/sar_reset_tb.sv", ("reset_unknowns",)),
}
TOOLS = ("iverilog", "vvp")
TIMEOUT_S = 600
FINISHED = re.compile(r"^\S+: \$finish called at \d+", re.MULTILINE)
SHOWN_FAILURES = 20


class LogicError(RuntimeError):
    pass


def summary(text, names):
    """The unsigned count on the one line 'NAME = N' of each name, from a bench's output."""
    found = {}
    for name in names:
        lines = [line.strip() for line in text.splitlines() if re.match(rf"\s*{name}\b", line)]
        if not lines:
            raise LogicError(f"no line '{name} = N'")
        if len(lines) > 1:
            raise LogicError(f"{len(lines)} lines '{name} = ...', one expected")
        match = re.fullmatch(rf"{name} = (\d+)", lines[0])
        if not match:
            raise LogicError(f"garbled line '{lines[0]}'")
        found[name] = int(match[1])
    return found


def run_tool(command, log, what):
    try:
        done = subprocess.run(command, cwd=ROOT, stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise LogicError(f"{what} cut short after {TIMEOUT_S} s") from None
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        tail = (done.stdout + done.stderr).strip().splitlines()[-5:]
        raise LogicError(f"{what} exited with {done.returncode} (log {log}): " + " | ".join(tail))
    return done.stdout


def run_bench(top, folder):
    source, names = BENCHES[top]
    folder = Path(folder)
    image = folder / f"{top}.vvp"
    run_tool(
        ["iverilog", "-g2012", "-s", top, "-o", str(image), *(str(ROOT / path) for path in (*DESIGN, source))],
        folder / f"{top}_compile.log",
        f"iverilog on {top}",
    )

    # -n turns a $stop into a $finish, so that vvp never waits for a prompt
    output = run_tool(["vvp", "-n", str(image)], folder / f"{top}.log", f"vvp on {top}")
    if not FINISHED.search(output):
        raise LogicError(f"{top} did not reach its $finish")
    try:
        found = summary(output, names)
    except LogicError as error:
        raise LogicError(f"{top}: {error}") from None

    failed = [line for line in output.splitlines() if line.startswith(("FAIL", "unknown"))]
    for line in failed[:SHOWN_FAILURES]:
        print(f"{top}: {line}", file=sys.stderr)
    if len(failed) > SHOWN_FAILURES:
        print(f"{top}: {len(failed) - SHOWN_FAILURES} more in {folder / f'{top}.log'}", file=sys.stderr)
    return found


def figures(folder):
    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    if missing:
        raise LogicError(f"{', '.join(missing)} not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    found = {}
    for top in BENCHES:
        found |= run_bench(top, folder)
    return found


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("logic: no run folder (give one or set SIGNOFF_DIR)", file=sys.stderr)
        return 1
    try:
        found = figures(folder)
    except (LogicError, OSError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
