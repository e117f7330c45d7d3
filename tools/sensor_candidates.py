#!/usr/bin/env python3
"""Bare-core sweep of sensor candidates at the five process corners, 0 and 70 C.

Usage: sensor_candidates.py FOLDER. Writes one deck per corner in FOLDER, runs them
and prints a table, best worst-corner slope first.
"""

import itertools
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

LIBRARY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
CORNERS = ["tt", "ss", "ff", "sf", "fs"]
FINGER = 4.0
NMOS = ["nfet_01v8", "nfet_01v8_lvt"]
PMOS = ["pfet_01v8", "pfet_01v8_lvt", "pfet_01v8_hvt"]

# settings of signoff's ngspice, so the figures agree with its runs
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"


def candidates():
    # equal lengths, with the strength ratio set by fingers
    for nmos, pmos, length, (n_fingers, p_fingers) in itertools.product(NMOS, PMOS, (1, 2, 4, 8), ((8, 1), (1, 1), (1, 4))):
        yield nmos, pmos, length, length, n_fingers, p_fingers
    # short wide lower device under a long narrow upper one
    for (nmos, n_length), p_length, n_fingers in itertools.product(
            (("nfet_01v8", 0.18), ("nfet_01v8", 0.25), ("nfet_01v8", 0.5), ("nfet_01v8_lvt", 0.35), ("nfet_01v8_lvt", 0.5)),
            (8, 15, 20), (8, 24, 32, 48, 64)):
        yield nmos, "pfet_01v8_lvt", n_length, p_length, n_fingers, 1


def device(name, drain, source, model, length, fingers):
    width = FINGER * fingers
    drains, sources = (fingers + 1) // 2, (fingers + 2) // 2
    return (f"X{name} {drain} {drain} {source} {source} sky130_fd_pr__{model} L={length} W={width} nf={fingers} "
            f"ad={drains * FINGER * 0.29:g} as={sources * FINGER * 0.29:g} "
            f"pd={2 * drains * (FINGER + 0.29):g} ps={2 * sources * (FINGER + 0.29):g}")


def write_deck(folder, corner, table):
    lines = [f"sensor candidates at {corner}", f".lib {LIBRARY} {corner}"]
    for index, (nmos, pmos, n_length, p_length, n_fingers, p_fingers) in enumerate(table):
        lines.append(f"vs{index} s{index} 0 0.9")
        lines.append(device(f"p{index}", f"m{index}", f"s{index}", pmos, p_length, p_fingers))
        lines.append(device(f"n{index}", f"m{index}", "0", nmos, n_length, n_fingers))
    vectors = " ".join(f"v(m{index})" for index in range(len(table))) + " " + " ".join(f"i(vs{index})" for index in range(len(table)))
    lines += [".control", "foreach temperature 0 35 70", "  option temp=$temperature", "  op", "end",
              "set wr_vecnames", "set wr_singlescale", "option numdgt=7",
              f"wrdata cold.txt {' '.join(f'op1.v(m{i}) op1.i(vs{i})' for i in range(len(table)))}",
              f"wrdata middle.txt {' '.join(f'op2.v(m{i}) op2.i(vs{i})' for i in range(len(table)))}",
              f"wrdata hot.txt {' '.join(f'op3.v(m{i}) op3.i(vs{i})' for i in range(len(table)))}",
              ".endc", ".end"]
    (folder / "sensor.sp").write_text("\n".join(lines) + "\n")


def read(folder, name, count):
    """Levels and currents of every candidate, from a one-point wrdata file with one scale column."""
    numbers = np.loadtxt(folder / name, skiprows=1).reshape(-1)[1:]
    if numbers.size != 2 * count:
        raise RuntimeError(f"{folder / name}: {numbers.size} values, {2 * count} expected")
    return numbers[0::2], -numbers[1::2]


def main(argv):
    if len(argv) != 1:
        print(__doc__, file=sys.stderr)
        return 2
    root = Path(argv[0])
    table = list(candidates())
    runs = []
    for corner in CORNERS:
        folder = root / corner
        folder.mkdir(parents=True, exist_ok=True)
        (folder / ".spiceinit").write_text(SPICEINIT)
        write_deck(folder, corner, table)
        log = open(folder / "run.log", "w")
        runs.append(subprocess.Popen(["ngspice", "-b", "sensor.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                     env=os.environ | {"SPICE_USERINIT_DIR": str(folder)}))
    if any(run.wait(timeout=600) != 0 for run in runs):
        print("an ngspice run failed; see run.log under", root, file=sys.stderr)
        return 1

    level, current = {}, {}
    for corner in CORNERS:
        cold, cold_current = read(root / corner, "cold.txt", len(table))
        middle, _ = read(root / corner, "middle.txt", len(table))
        hot, hot_current = read(root / corner, "hot.txt", len(table))
        level[corner], current[corner] = (cold, hot, middle), (cold_current, hot_current)

    rows = []
    for index, (nmos, pmos, n_length, p_length, n_fingers, p_fingers) in enumerate(table):
        slopes = {corner: 1000 * (level[corner][1][index] - level[corner][0][index]) / 70 for corner in CORNERS}
        lowest = min(min(level[corner][0][index], level[corner][1][index]) for corner in CORNERS)
        least = 1e9 * min(current["ss"][0][index], current["sf"][0][index])
        most = 1e9 * max(current["ff"][1][index], current["fs"][1][index])
        cold, hot, middle = (level["tt"][n][index] for n in range(3))
        bow = 70 * (middle - cold) / (hot - cold) - 35
        rows.append((max(slopes.values()), slopes["tt"], lowest, least, most, bow, nmos, n_length, n_fingers, pmos, p_length, p_fingers))
    rows.sort()
    print("| lower device | L um | fingers | upper device | L um | fingers | tt mV/C | worst mV/C | lowest vctat V | least nA (ss, sf, 0 C) | most nA (ff, fs, 70 C) | tt bow at 35 C (C) |")
    print("|---|---|---|---|---|---|---|---|---|---|---|---|")
    for worst, typical, lowest, least, most, bow, nmos, n_length, n_fingers, pmos, p_length, p_fingers in rows:
        print(f"| {nmos} | {n_length:g} | {n_fingers} | {pmos} | {p_length:g} | {p_fingers} | {typical:.3f} | {worst:.3f} | {lowest:.3f} | {least:.2f} | {most:.1f} | {bow:.2f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
