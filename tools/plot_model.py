#!/usr/bin/env python3
"""Writes doc/model_trim_error.png: the real-number model's trimmed error from 0 to 70 C in 0.1 C steps.

Usage: plot_model.py SWEEP_CSV NOISE_SWEEP_CSV PNG (the noiseless and the noisy sweeps that
`make model-records` writes in build/model/).
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

COLUMNS = ("temperature_c", "code", "reading_c", "error_c")
NOISE_COLUMNS = ("temperature_c", "single_code", "single_error_c", "average_code", "average_error_c")


def read_csv(path, columns):
    path = Path(path)
    if not path.is_file():
        raise SystemExit(f"plot_model: {path}: missing")
    header = path.read_text().partition("\n")[0].strip().split(",")
    if tuple(header) != columns:
        raise SystemExit(f"plot_model: {path}: columns {header}, expected {list(columns)}")
    try:
        data = np.loadtxt(path, delimiter=",", skiprows=1, ndmin=2)
    except ValueError as error:
        raise SystemExit(f"plot_model: {path}: {error}") from None
    if data.shape[0] < 2 or data.shape[1] != len(columns) or not np.all(np.isfinite(data)):
        raise SystemExit(f"plot_model: {path}: no usable sweep")
    return data


def main(argv):
    if len(argv) != 3:
        raise SystemExit("usage: plot_model.py SWEEP_CSV NOISE_SWEEP_CSV PNG")
    sweep = read_csv(argv[0], COLUMNS)
    noisy = read_csv(argv[1], NOISE_COLUMNS)
    temps, errors = sweep[:, 0], sweep[:, 3]
    if not np.array_equal(noisy[:, 0], temps):
        raise SystemExit(f"plot_model: {argv[1]}: temperatures differ from those of {argv[0]}")
    worst = int(np.argmax(np.abs(errors)))

    figure, axes = plt.subplots(figsize=(6, 3.4), dpi=100)
    axes.plot(temps, noisy[:, 2], ".", ms=1.5, color="0.6", label="single readings, noise")
    axes.plot(temps, errors, lw=0.6, color="tab:blue", label="single readings, noiseless")
    axes.plot(temps, noisy[:, 4], lw=0.8, color="tab:green", label="16-conversion averages, noise")
    axes.plot(temps[worst], errors[worst], "o", ms=4, color="tab:red")
    axes.annotate(f"noiseless {errors[worst]:+.2f} C at {temps[worst]:.1f} C", (temps[worst], errors[worst]),
                  textcoords="offset points", xytext=(6, -10 if errors[worst] > 0 else 6), fontsize=8)
    axes.axhline(0, color="0.6", lw=0.5)
    axes.set_xlim(0, 70)
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("trimmed error (C)")
    axes.set_title("model, trimmed at its own 0 and 70 C readings (tt parameters)", fontsize=9)
    axes.legend(fontsize=7, loc="lower left")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(argv[2])


if __name__ == "__main__":
    main(sys.argv[1:])
