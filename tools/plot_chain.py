#!/usr/bin/env python3
"""Writes doc/chain_trim_error.png: the transistor chain's trimmed error at the five corners.

Usage: plot_chain.py CHAIN_FOLDER PNG

CHAIN_FOLDER is the chain bench's folder of a signoff run (build/signoff/elbtherm/spec/chain), with
one post.log for each corner. The codes are trimmed at the chain's own 0 and 70 C codes, and a
table of codes and errors is printed for the datasheet.
"""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

CORNERS = ("tt", "ss", "ff", "sf", "fs")
TEMPS = (0, 20, 35, 50, 70)
SUPPLIES = ("low", "high")
FIGURE = re.compile(r"^(code_\w+) = (\d+)\s*$", re.MULTILINE)


def corner_codes(folder, corner):
    path = Path(folder) / corner / "post.log"
    if not path.is_file():
        raise SystemExit(f"plot_chain: {path}: missing")
    codes = dict((name, int(value)) for name, value in FIGURE.findall(path.read_text()))
    wanted = [f"code_{temp}c" for temp in TEMPS] + [f"code_35c_{supply}" for supply in SUPPLIES]
    missing = [name for name in wanted if name not in codes]
    if missing:
        raise SystemExit(f"plot_chain: {path}: no {', '.join(missing)}")
    return codes


def reading(code, code_0c, code_70c):
    return 70.0 * (code_0c - code) / (code_0c - code_70c)


def main(argv):
    if len(argv) != 2:
        raise SystemExit("usage: plot_chain.py CHAIN_FOLDER PNG")
    figure, axes = plt.subplots(figsize=(6, 3.4), dpi=100)
    print("| Corner | " + " | ".join(f"{temp} C" for temp in TEMPS) + " | 35 C, low VDD | 35 C, high VDD |")
    print("|---" * (len(TEMPS) + 3) + "|")
    for corner in CORNERS:
        codes = corner_codes(argv[0], corner)
        ends = codes["code_0c"], codes["code_70c"]
        errors = [reading(codes[f"code_{temp}c"], *ends) - temp for temp in TEMPS]
        supply_errors = [reading(codes[f"code_35c_{supply}"], *ends) - 35 for supply in SUPPLIES]
        line = axes.plot(TEMPS, errors, "o-", ms=3, lw=0.8, label=corner)[0]
        axes.plot([35, 35], supply_errors, "x", ms=5, color=line.get_color())
        cells = [f"{codes[f'code_{temp}c']} ({error:+.2f})" for temp, error in zip(TEMPS, errors)]
        cells += [f"{codes[f'code_35c_{supply}']} ({error:+.2f})" for supply, error in zip(SUPPLIES, supply_errors)]
        print(f"| {corner} | " + " | ".join(cells) + " |")

    axes.axhline(0, color="0.6", lw=0.5)
    axes.set_xlim(-2, 72)
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("trimmed error (C)")
    axes.set_title("extracted chain, trimmed at its own 0 and 70 C codes (x: 35 C at 1.62 and 1.98 V)", fontsize=8)
    axes.legend(fontsize=7, ncol=5, loc="lower right")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(argv[1])


if __name__ == "__main__":
    main(sys.argv[1:])
