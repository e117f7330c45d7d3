#!/usr/bin/env python3
"""Writes doc/sensor_vctat.png: vctat of the bare sensor schematic from 0 to 70 C at the five corners.

Usage: plot_sensor.py FOLDER (run folder; needs build/netlist/elbtherm_sensor.spice).
"""

import os
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
LIBRARY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
CORNERS = ["tt", "ss", "ff", "sf", "fs"]
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"


def cell_text():
    text = (ROOT / "build/netlist/elbtherm_sensor.spice").read_text()
    return text.replace("**.subckt", ".subckt").replace("**.ends", ".ends").replace("\n.end\n", "\n")


def sweep(folder, corner):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "cell.spice").write_text(cell_text())
    deck = [f"sensor sweep at {corner}", f".lib {LIBRARY} {corner}", ".include cell.spice",
            "vsens vsens 0 0.9", "xsensor vsens 0 vctat elbtherm_sensor", ".control",
            "dc temp 0 70 5", "set wr_singlescale", "wrdata vctat.txt v(vctat)", ".endc", ".end"]
    (folder / "sweep.sp").write_text("\n".join(deck) + "\n")
    subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=folder, check=True, capture_output=True, timeout=300,
                   env=os.environ | {"SPICE_USERINIT_DIR": str(folder)})
    data = np.loadtxt(folder / "vctat.txt")
    return data[:, 0], data[:, 1]


def main(argv):
    if len(argv) != 1:
        print(__doc__, file=sys.stderr)
        return 2
    figure, axes = plt.subplots(figsize=(5, 3.4), dpi=110)
    for corner in CORNERS:
        temp, level = sweep(Path(argv[0]) / corner, corner)
        axes.plot(temp, 1000 * level, label=corner)
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("vctat (mV)")
    axes.set_title("bare sensor, schematic, VSENS 0.9 V")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(ROOT / "doc/sensor_vctat.png")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
