#!/usr/bin/env python3
"""Writes doc/model_alert_ramp.png: the model's thermal alert on a slow ramp from 0 to 70 C and back.

Usage: plot_alert_ramp.py RAMP_CSV PNG (the ramp that `make model-records` writes in build/model/).
"""

import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

COLUMNS = ("mode", "time_ms", "temperature_c", "code", "fine", "alert", "trip", "release")
MODES = {"single": "single readings", "average": "16-conversion averages"}
MARGIN = 8


def read_ramp(path):
    path = Path(path)
    if not path.is_file():
        raise SystemExit(f"plot_alert_ramp: {path}: missing")
    with open(path, newline="") as source:
        rows = list(csv.reader(source))
    if not rows or tuple(rows[0]) != COLUMNS:
        raise SystemExit(f"plot_alert_ramp: {path}: columns {rows[0] if rows else []}, expected {list(COLUMNS)}")
    ramps = {}
    for number, row in enumerate(rows[1:], 2):
        if len(row) != len(COLUMNS) or row[0] not in MODES:
            raise SystemExit(f"plot_alert_ramp: {path}: line {number} is not understood: {row}")
        try:
            ramps.setdefault(row[0], []).append([float(value) for value in row[1:]])
        except ValueError:
            raise SystemExit(f"plot_alert_ramp: {path}: line {number} is not understood: {row}") from None
    if set(ramps) != set(MODES):
        raise SystemExit(f"plot_alert_ramp: {path}: modes {sorted(ramps)}, expected {sorted(MODES)}")
    found = {}
    for mode, values in ramps.items():
        data = np.array(values)
        if data.shape[0] < 3 or not np.all(np.isfinite(data)):
            raise SystemExit(f"plot_alert_ramp: {path}: no usable {mode} ramp")
        found[mode] = dict(zip(COLUMNS[1:], data.T))
    return found


def main(argv):
    if len(argv) != 2:
        raise SystemExit("usage: plot_alert_ramp.py RAMP_CSV PNG")
    ramps = read_ramp(argv[0])

    figure, axes = plt.subplots(3, 2, figsize=(8, 6.4), dpi=90, gridspec_kw={"height_ratios": [1.1, 1.3, 0.7]})
    for column, (mode, title) in enumerate(MODES.items()):
        ramp = ramps[mode]
        seconds = ramp["time_ms"] / 1e3
        temps = ramp["temperature_c"]
        readings = ramp["code"] + ramp["fine"] / 4
        alert = ramp["alert"]
        trip, release = ramp["trip"][0], ramp["release"][0]
        turn = int(np.argmax(temps))
        rising = np.arange(len(temps)) <= turn

        # temperature against time
        top = axes[0, column]
        top.plot(seconds, temps, lw=0.8, color="black")
        top.fill_between(seconds, 0, 1, where=alert > 0, transform=top.get_xaxis_transform(), color="tab:orange",
                         alpha=0.3, lw=0, label="ALERT")
        top.set_xlabel("time (s)")
        top.set_ylabel("temperature (C)")
        top.set_title(title, fontsize=9)
        top.legend(fontsize=7, loc="upper right")

        # codes and ALERT near the trip
        near = (readings >= trip - MARGIN) & (readings <= release + MARGIN)
        span = (temps[near].min(), temps[near].max())
        middle = axes[1, column]
        middle.plot(temps[rising], readings[rising], ".", ms=1.5, color="tab:red", label="warming")
        middle.plot(temps[~rising], readings[~rising], ".", ms=1.5, color="tab:blue", label="cooling")
        middle.axhline(trip, color="black", lw=0.8, label=f"TRIP {trip:.0f}")
        middle.axhline(release, color="black", lw=0.8, ls="--", label=f"TRIP + HYST {release:.0f}")
        middle.set_xlim(*span)
        middle.set_ylim(trip - MARGIN, release + MARGIN)
        middle.set_ylabel("reading (codes)")
        middle.legend(fontsize=7, loc="upper right", markerscale=4)

        bottom = axes[2, column]
        bottom.step(temps[rising], alert[rising], where="post", lw=1.0, color="tab:red")
        bottom.step(temps[~rising], alert[~rising] - 0.03, where="post", lw=1.0, color="tab:blue")
        bottom.set_xlim(*span)
        bottom.set_ylim(-0.2, 1.2)
        bottom.set_yticks([0, 1])
        bottom.set_xlabel("temperature (C)")
        bottom.set_ylabel("ALERT")
        for panel in (top, middle, bottom):
            panel.grid(alpha=0.3)

    figure.suptitle("model with noise, ramp of 0.01 C a reading from 0 to 70 C and back (tt parameters)", fontsize=9)
    figure.tight_layout()
    figure.savefig(argv[1])


if __name__ == "__main__":
    main(sys.argv[1:])
