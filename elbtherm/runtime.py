"""Run time of a deck per simulated microsecond, for the benches whose cost sets the chain's settings.

The deck prints simulated_us, the length of all its transients together. signoff writes run.sp just
before it starts ngspice and starts the post when ngspice has ended, so the time from run.sp's last
write to the post's start is the deck's wall time, loading of models included.
"""

import os
import re
import sys
import time
from pathlib import Path

SIMULATED = re.compile(r"^\s*simulated_us\s*=\s*([-+0-9.eE]+)\s*$", re.MULTILINE)


class RuntimeFigureError(RuntimeError):
    pass


def seconds_per_us(folder, now=None):
    folder = Path(folder)
    deck, log = folder / "run.sp", folder / "run.log"
    for path in (deck, log):
        if not path.is_file():
            raise RuntimeFigureError(f"{path}: missing")
    found = SIMULATED.findall(log.read_text(errors="replace"))
    if len(found) != 1:
        raise RuntimeFigureError(f"{log}: {len(found)} lines 'simulated_us = ...', one expected")
    simulated = float(found[0])
    if simulated <= 0:
        raise RuntimeFigureError(f"{log}: simulated_us = {simulated} is not a length")
    wall = (time.time() if now is None else now) - deck.stat().st_mtime
    if wall <= 0:
        raise RuntimeFigureError(f"{deck}: written after the post started")
    return wall / simulated


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR", ".")
    try:
        figure = seconds_per_us(folder)
    except RuntimeFigureError as error:
        print(f"runtime: {error}", file=sys.stderr)
        return 1
    print(f"seconds_per_us = {figure:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
