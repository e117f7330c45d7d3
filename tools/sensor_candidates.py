#!/usr/bin/env python3
"""Bare-core sweep of sensor candidates: levels, bow, gm/ID, mismatch and start-up.

Usage: sensor_candidates.py FOLDER. Writes and runs its decks in FOLDER, counts the candidates
that meet the plan's targets at the five corners, and prints mismatch and start-up of a shortlist.
"""

import itertools
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"
CORNERS = ["tt", "ss", "ff", "sf", "fs"]
TEMPERATURES = [0, 20, 35, 50, 70]
VSENS = 0.9
SEEDS = range(1, 41)
CHUNK = 200
WORKERS = int(os.environ.get("SWEEP_WORKERS", "4"))

# filter capacitor and buffer input that the start-up transient loads the core with
FILTER_PF = 2.0
BUFFER_INPUT_PF = 0.1

# settings of signoff's ngspice, so the figures agree with its runs
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"

# lower devices under upper devices, each as (model, lengths, finger widths, finger counts) in um
LOWER = [
    ("nfet_g5v0d10v5", (2, 4, 8), (4, 16, 48), (16, 64, 256)),
    ("nfet_01v8", (0.5, 1, 2), (4, 16, 48), (8, 16, 32, 64, 128, 256)),
    ("nfet_01v8_lvt", (0.5, 1), (4, 48), (16, 64)),
    ("nfet_05v0_nvt", (0.9, 4), (4,), (16, 64)),
]
UPPER = [
    ("pfet_01v8", (4, 8, 12, 16), (4, 8), (4, 8, 16, 32)),
    ("pfet_01v8_hvt", (2, 4, 8), (4,), (4, 16)),
    ("pfet_01v8_lvt", (8, 20), (4,), (1, 4)),
    ("pfet_g5v0d10v5", (2, 4), (4,), (4, 16)),
]

# shortlist: level for the follower, slope for the resolution row and bow for the trimmed-error rows,
# then the most current at ss and sf at 0 C, which start-up needs
LOWEST_LEVEL = 0.09
SHALLOWEST_SLOPE = -0.2
MOST_BOW_TYPICAL = 1.3
MOST_BOW = 2.8
SHORTLIST = 40

# targets of the plan, counted to show how far the kit lets them meet
PLAN = dict(gm_id=20, bow_typical=0.3, bow=1.0, level=0.15)


def candidates():
    def parts(table):
        return [(model, length, width, fingers) for model, lengths, widths, counts in table
                for length, width, fingers in itertools.product(lengths, widths, counts)]
    return list(itertools.product(parts(LOWER), parts(UPPER)))


# Every finger is its own device, as Magic extracts a drawn multi-finger device, because the kit's
# threshold shift scales with the width of an instance: one 256-finger instance of 4 um fingers bows
# the core by a third of what 256 extracted fingers do. The m form shares one mismatch draw, so the
# mismatch decks write each finger out.
def device(name, drain, gate, source, body, model, length, width, fingers, copies=False):
    line = (f"{drain} {gate} {source} {body} sky130_fd_pr__{model} L={length} W={width:g} nf=1 "
            f"ad={width * 0.145:g} as={width * 0.145:g} pd={width + 0.29:g} ps={width + 0.29:g}")
    if copies:
        return [f"X{name}_{finger} {line}" for finger in range(fingers)]
    return [f"X{name} {line} m={fingers}"]


def core(index, lower, upper, supply="s", cf=False, copies=False):
    lines = [*device(f"p{index}", f"m{index}", f"m{index}", supply, supply, *upper[:4], copies=copies),
             *device(f"n{index}", f"m{index}", f"m{index}", "0", "0", *lower[:4], copies=copies)]
    if cf:
        # MIM of FILTER_PF at 2 fF/um2 and the buffer's input pair as a plain capacitor to ground
        side = (FILTER_PF * 1e3 / 2 / 2) ** 0.5
        lines.append(f"Xcf{index} m{index} 0 sky130_fd_pr__cap_mim_m3_1 W={side:.2f} L={side:.2f} MF=1 m=2")
        lines.append(f"Cin{index} m{index} 0 {BUFFER_INPUT_PF}p")
    return lines


def probe(index, side, model):
    return f"@m.x{side}{index}.msky130_fd_pr__{model}"


def mismatch_header(corner, seed):
    fets = {"tt": "tt", "ss": "ss", "ff": "ff", "sf": "sf", "fs": "fs"}[corner]
    return [".param MC_MM_SWITCH=1 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1",
            f".include {PDK}/continuous/parameters_fet_{fets}.spice",
            f".include {PDK}/continuous/parameters_res_nom.spice",
            f".include {PDK}/continuous/parameters_cap_nom.spice",
            *(f".include {PDK}/continuous/models_{kind}.spice" for kind in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")),
            f".include {PDK}/corners/{corner}.spice",
            f".include {PDK}/corners/{corner}/specialized_cells.spice",
            f".include {PDK}/rescap/res_typical__cap_typical.spice",
            f".include {PDK}/rescap/res_typical__cap_typical__lin.spice",
            f".option seed={seed}"]


def run(folder, deck_lines):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "deck.sp").write_text("\n".join(deck_lines) + "\n.end\n")
    with open(folder / "run.log", "w") as log:
        code = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                              env=os.environ | {"SPICE_USERINIT_DIR": str(folder)}, timeout=3600).returncode
    text = (folder / "run.log").read_text()
    if code != 0 or "rror" in text:
        raise RuntimeError(f"ngspice failed in {folder}, see run.log")


def write_lines(stem, vectors):
    """wrdata takes a limited number of arguments, so the vectors go out in chunks."""
    return [f"wrdata {stem}_{start // CHUNK}.txt " + " ".join(vectors[start:start + CHUNK])
            for start in range(0, len(vectors), CHUNK)]


def save_lines(vectors):
    return ["save " + " ".join(vectors[start:start + CHUNK]) for start in range(0, len(vectors), CHUNK)]


def read_values(folder, stem, count):
    """Values of a one-point analysis written by write_lines, in the order of its vectors."""
    values = np.concatenate([np.loadtxt(folder / f"{stem}_{part}.txt", skiprows=1).reshape(-1)[1:]
                             for part in range(-(-count // CHUNK))])
    if values.size != count:
        raise RuntimeError(f"{folder / stem}: {values.size} values, {count} expected")
    return values


def operating_sweep(root, table):
    """Level, current and gm/ID of both devices at every corner and temperature."""
    vectors = []
    lines_body = []
    for index, (lower, upper) in enumerate(table):
        lines_body.append(f"vs{index} s{index} 0 {VSENS}")
        lines_body += core(index, lower, upper, supply=f"s{index}")
        vectors += [f"v(m{index})", f"i(vs{index})", f"{probe(index, 'n', lower[0])}[gm]", f"{probe(index, 'p', upper[0])}[gm]"]

    def one(corner):
        folder = root / "sweep" / corner
        lines = [f"sensor candidates at {corner}", f".lib {PDK}/sky130.lib.spice {corner}", *lines_body, ".control",
                 *save_lines(vectors), "set wr_vecnames", "set wr_singlescale", "option numdgt=7"]
        for position, temperature in enumerate(TEMPERATURES, 1):
            lines += [f"option temp={temperature}", "op", *write_lines(f"t{temperature}", vectors)]
        lines += [".endc"]
        run(folder, lines)
        return {temperature: read_values(folder, f"t{temperature}", len(vectors)).reshape(len(table), 4)
                for temperature in TEMPERATURES}

    with ThreadPoolExecutor(WORKERS) as pool:
        results = dict(zip(CORNERS, pool.map(one, CORNERS)))
    figures = []
    for index, candidate in enumerate(table):
        level = {c: np.array([results[c][t][index, 0] for t in TEMPERATURES]) for c in CORNERS}
        current = {c: np.array([-results[c][t][index, 1] for t in TEMPERATURES]) for c in CORNERS}
        gm_lower = {c: np.array([results[c][t][index, 2] for t in TEMPERATURES]) / current[c] for c in CORNERS}
        gm_upper = {c: np.array([results[c][t][index, 3] for t in TEMPERATURES]) / current[c] for c in CORNERS}
        error = {c: trimmed_error(level[c]) for c in CORNERS}
        figures.append(dict(
            candidate=candidate,
            slope_tt=1000 * (level["tt"][-1] - level["tt"][0]) / 70,
            slope_worst=max(1000 * (level[c][-1] - level[c][0]) / 70 for c in CORNERS),
            lowest=min(level[c].min() for c in CORNERS),
            highest=max(level[c].max() for c in CORNERS),
            spread=max(level[c][0] for c in CORNERS) - min(level[c][-1] for c in CORNERS),
            least_na=1e9 * min(current["ss"][0], current["sf"][0]),
            most_na=1e9 * max(current["ff"][-1], current["fs"][-1]),
            gm_lower=min(gm_lower[c].min() for c in CORNERS),
            gm_upper=min(gm_upper[c].min() for c in CORNERS),
            error_tt=np.abs(error["tt"]).max(),
            error_worst=max(np.abs(error[c]).max() for c in CORNERS),
            current_tt=1e9 * current["tt"][TEMPERATURES.index(35)],
        ))
    return figures


def trimmed_error(levels):
    """Error at 20, 35 and 50 C after a trim at 0 and 70 C, in C."""
    temperatures = np.array(TEMPERATURES, float)
    read = 70 * (levels - levels[0]) / (levels[-1] - levels[0])
    return (read - temperatures)[1:-1]


def mismatch(root, shortlist):
    """Sigma of the bare core's level and of each device's VGS at the core's own current, tt, 25 C."""
    lines_body = []
    vectors = []
    for index, row in enumerate(shortlist):
        lower, upper = row["candidate"]
        current = row["current_25"]
        lines_body.append(f"vs{index} s{index} 0 {VSENS}")
        lines_body += core(index, lower, upper, supply=f"s{index}", copies=True)
        # each device alone at the core's current
        lines_body += device(f"pa{index}", f"pg{index}", f"pg{index}", f"s{index}", f"s{index}", *upper, copies=True)
        lines_body.append(f"ip{index} pg{index} 0 {current:.4e}")
        lines_body += device(f"na{index}", f"ng{index}", f"ng{index}", "0", "0", *lower, copies=True)
        lines_body.append(f"in{index} s{index} ng{index} {current:.4e}")
        vectors += [f"v(m{index})", f"v(pg{index})", f"v(ng{index})"]

    def one(seed):
        folder = root / "mismatch" / f"seed{seed}"
        lines = ["sensor candidates over mismatch", *mismatch_header("tt", seed), *lines_body, ".control",
                 "save " + " ".join(vectors), "set wr_vecnames", "set wr_singlescale", "option numdgt=7",
                 "option temp=25", "op", *write_lines("levels", vectors), ".endc"]
        run(folder, lines)
        return read_values(folder, "levels", len(vectors)).reshape(len(shortlist), 3)

    with ThreadPoolExecutor(WORKERS) as pool:
        samples = np.array(list(pool.map(one, SEEDS)))
    sigma = 1000 * samples.std(axis=0, ddof=1)
    for index, row in enumerate(shortlist):
        row["sigma_level_mv"], row["sigma_upper_mv"], row["sigma_lower_mv"] = sigma[index]


def startup(root, shortlist):
    """Time from the VSENS ramp until the level stays within 0.1 mV of its operating point, ss and sf at 0 C."""
    lines_body = []
    vectors = []
    for index, row in enumerate(shortlist):
        lower, upper = row["candidate"]
        lines_body += core(index, lower, upper, supply="s", cf=True)
        vectors.append(f"v(m{index})")

    def one(corner):
        folder = root / "startup" / corner
        lines = [f"sensor candidates starting at {corner}", f".lib {PDK}/sky130.lib.spice {corner}", ".temp 0",
                 f"vs s 0 dc {VSENS} pwl(0 0 10u 0 30u {VSENS})", *lines_body, ".control", "save " + " ".join(vectors),
                 "set wr_vecnames", "set wr_singlescale", "option numdgt=8", "op",
                 "wrdata final.txt " + " ".join(vectors), "tran 2u 6m uic",
                 "linearize", "wrdata ramp.txt " + " ".join(vectors), ".endc"]
        run(folder, lines)
        final = np.loadtxt(folder / "final.txt", skiprows=1).reshape(-1)[1:]
        data = np.loadtxt(folder / "ramp.txt", skiprows=1)
        time, levels = data[:, 0], data[:, 1:]
        settle = []
        for index in range(len(shortlist)):
            outside = np.nonzero(np.abs(levels[:, index] - final[index]) > 1e-4)[0]
            settle.append(6000.0 if outside.size and outside[-1] == len(time) - 1 else 1e6 * time[outside[-1] + 1] if outside.size else 0.0)
        return settle

    with ThreadPoolExecutor(2) as pool:
        results = dict(zip(("ss", "sf"), pool.map(one, ("ss", "sf"))))
    for index, row in enumerate(shortlist):
        row["settle_us"] = max(results["ss"][index], results["sf"][index])


def name(part):
    model, length, width, fingers = part
    return f"{model} {fingers * width:g}/{length:g} ({fingers} x {width:g})"


def main(argv):
    if len(argv) != 1:
        print(__doc__, file=sys.stderr)
        return 2
    root = Path(argv[0])
    table = candidates()
    figures = operating_sweep(root, table)

    print(f"## Operating sweep, {len(table)} candidates at {', '.join(CORNERS)}, 0 to 70 C\n")
    falling = [row for row in figures if row["slope_worst"] < 0]
    plan = [row for row in falling if min(row["gm_lower"], row["gm_upper"]) >= PLAN["gm_id"]
            and row["error_tt"] <= PLAN["bow_typical"] and row["error_worst"] <= PLAN["bow"] and row["lowest"] >= PLAN["level"]]
    print(f"{len(falling)} fall at every corner. {len(plan)} of them keep gm/ID of both devices at or above {PLAN['gm_id']} /V, "
          f"bow by at most {PLAN['bow_typical']} C at tt and {PLAN['bow']} C at every corner and stay at or above {PLAN['level']} V.")
    if plan:
        print(f"Their most current at ss and sf at 0 C is {max(row['least_na'] for row in plan):.3f} nA "
              f"and their steepest worst-corner slope {min(row['slope_worst'] for row in plan):.3f} mV/C.")
    print()

    usable = [row for row in falling if row["lowest"] >= LOWEST_LEVEL and row["slope_worst"] <= SHALLOWEST_SLOPE
              and row["error_tt"] <= MOST_BOW_TYPICAL and row["error_worst"] <= MOST_BOW]
    print(f"{len(usable)} stay at or above {LOWEST_LEVEL} V, fall by at least {-SHALLOWEST_SLOPE} mV/C at every corner and bow by "
          f"at most {MOST_BOW_TYPICAL} C at tt and {MOST_BOW} C at every corner. Those with the most current at ss and sf at 0 C:\n")
    shortlist = sorted(usable, key=lambda row: -row["least_na"])[:SHORTLIST]
    for row in shortlist:
        row["current_25"] = 1e-9 * row["current_tt"]
    mismatch(root, shortlist)
    startup(root, shortlist)

    print(f"Mismatch at tt over {len(SEEDS)} seeds; start-up at ss and sf at 0 C with {FILTER_PF:g} pF of filter.\n")
    print("| lower (W/L, fingers) | upper (W/L, fingers) | tt mV/C | worst mV/C | vctat V | spread mV | least nA | most nA | "
          "gm/ID lower | gm/ID upper | bow tt C | bow worst C | sigma vctat mV | sigma VGS upper mV | sigma VGS lower mV | start-up us |")
    print("|" + "---|" * 16)
    for row in sorted(shortlist, key=lambda row: row["settle_us"]):
        print(f"| {name(row['candidate'][0])} | {name(row['candidate'][1])} | {row['slope_tt']:.3f} | {row['slope_worst']:.3f} | "
              f"{row['lowest']:.3f} to {row['highest']:.3f} | {1000 * row['spread']:.0f} | {row['least_na']:.3f} | {row['most_na']:.1f} | "
              f"{row['gm_lower']:.1f} | {row['gm_upper']:.1f} | {row['error_tt']:.2f} | {row['error_worst']:.2f} | "
              f"{row['sigma_level_mv']:.2f} | {row['sigma_upper_mv']:.2f} | {row['sigma_lower_mv']:.2f} | {row['settle_us']:.0f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
