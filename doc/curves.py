#!/usr/bin/env python3
#------------------------------------------------------------------------------
# curves.py   datasheet plots from fresh sign-off runs
#------------------------------------------------------------------------------
import argparse
import os
import re
import shutil
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
from matplotlib.figure import Figure
import numpy as np

ROOT    = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "measure"))

import model
from records import read_card
from wake import read_record

CONFIG  = "signoff/hubshunt.toml"
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
LIMIT_V = 5.0
SIZE    = (6.4, 4.0)
DPI     = 100
RAIL    = "v(rail)"
GATE    = "v(xdut.gate)"

matplotlib.rcParams.update({"font.size": 8, "axes.grid": True, "grid.color": "0.88",
                            "lines.linewidth": 1.0, "legend.fontsize": 7})


class CurveError(Exception):
    pass


#------------------------------------------------------------------------------
# Runs
#------------------------------------------------------------------------------
class Run:
    def __init__(self, bench, corner, out, folder):
        self.bench, self.corner = bench, corner
        self.out, self.folder = out, folder
        self.temp = self.supply = None
        self.figures = {}

    def label(self):
        return f"{self.corner} ({self.temp} C)"

    def figure(self, name):
        if name not in self.figures:
            raise CurveError(f"{self.folder}/run.log prints no {name}")
        return float(self.figures[name])


def fresh(path):
    if not path.is_file():
        raise CurveError(f"missing {path}")
    if path.stat().st_size == 0:
        raise CurveError(f"empty {path}")
    if path.stat().st_mtime < START:
        raise CurveError(f"{path} is older than this run")
    return path


def figures(log):
    found = re.findall(r"(?m)^([A-Za-z_]\w*)\s*=\s*(\S+)", fresh(log).read_text(errors="replace"))
    return dict(found)


def execute(command, folder, log, env=None):
    with SLOTS, open(log, "w") as handle:
        print(f"run: {' '.join(command)} in {folder}\n", end="", flush=True)
        return subprocess.run(command, cwd=folder, env=env, stdout=handle,
                              stderr=subprocess.STDOUT).returncode


# A plot of a case that misses its rows is still drawn, but only when the
# failed run printed its figures and nothing but met and missed rows.
def only_missed_rows(log, bench):
    lines = fresh(log).read_text(errors="replace").strip().splitlines()
    if len(lines) < 3 or not lines[0].startswith(f"{bench} ") or not lines[-1].startswith("Not a sign-off."):
        return False
    return all(re.match(r"row \w+, (met|missed): ", line) for line in lines[1:-1])


def simulate(bench, corner, vdd=None, at=(), missed_only=False):
    name = f"{bench}_{corner}" + (f"_{vdd}" if vdd else "") + "".join(f"_{value}" for value in at)
    out, log = OUT / name, OUT / f"{name}.log"
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0",
               "--out", str(out), "-j", "1"]
    if vdd:
        command += ["--at", f"vdd={vdd}"]
    for value in at:
        command += ["--at", value]
    if execute(command, ROOT, log) and not (missed_only and only_missed_rows(log, bench)):
        tail = fresh(log).read_text(errors="replace").strip().splitlines()[-3:]
        raise CurveError(f"{' '.join(command)} failed: " + " | ".join(tail))

    folders = [path for path in (out / "spec" / bench).glob("*") if path.is_dir()]
    if len(folders) != 1:
        raise CurveError(f"{out}/spec/{bench} holds {len(folders)} run folders, not one")
    run = Run(bench, corner, out, folders[0])

    # Extracted netlist, corner and supply
    cells = fresh(run.folder / "cells.spice").read_text().splitlines()[:4]
    if "* hubshunt, extracted by Magic" not in cells:
        raise CurveError(f"{run.folder}/cells.spice is not the extracted layout")
    deck = run.folder / ("run.sp" if (run.folder / "run.sp").exists() else "header.spice")
    text = fresh(deck).read_text()
    temp = re.search(r"(?m)^\.temp\s+(\S+)", text)
    supply = re.findall(r"(?m)^\.param vdd=(\S+)", text)
    if not temp or not supply:
        raise CurveError(f"{deck} gives no temperature or supply")
    run.temp, run.supply = temp[1], supply[-1]
    if (run.folder / "run.log").exists():
        run.figures = figures(run.folder / "run.log")
    return run


# The rerun uses the run's own deck, cells and start-up file, which makes it
# the same simulation. Every figure that the run printed must come out equal.
def rerun(run, vectors, end):
    if not run.figures:
        raise CurveError(f"{run.folder}/run.log prints no figures to check a rerun against")
    folder = run.folder / "curve"
    folder.mkdir()
    shutil.copy(fresh(run.folder / "cells.spice"), folder)
    startup = fresh(run.out / "spice" / ".spiceinit").parent

    lines = []
    for line in fresh(run.folder / "run.sp").read_text().splitlines():
        if line.startswith("save "):
            saved = line.split()[1:]
            line = "save " + " ".join(saved + [vector for vector in vectors if vector not in saved])
        if line.strip() == ".endc":
            lines += ["set wr_singlescale", "set wr_vecnames",
                      "wrdata curve.dat " + " ".join(vectors)]
        lines.append(line)
    (folder / "run.sp").write_text("\n".join(lines) + "\n")

    env = dict(os.environ, SPICE_USERINIT_DIR=str(startup))
    if execute(["ngspice", "-b", "run.sp"], folder, folder / "run.log", env):
        raise CurveError(f"ngspice failed in {folder}, see run.log there")
    again = figures(folder / "run.log")
    for name, value in run.figures.items():
        if again.get(name) != value:
            raise CurveError(f"rerun in {folder} gives {name} = {again.get(name)}, the run {value}")
    return table(folder / "curve.dat", vectors, end)


def table(path, columns, end):
    try:
        data = read_record(fresh(path), columns)
    except ValueError as error:
        raise CurveError(str(error)) from None
    time = data["time"]
    if len(time) < 10 or time[-1] < end * (1 - 1e-9):
        raise CurveError(f"{path} has {len(time)} rows ending at {time[-1]:.4g} s, "
                         f"short of {end:.4g} s")
    return data


def note(bench, runs, supply=None):
    corners = " and ".join(dict.fromkeys(run.label() for run in runs))
    supplies = supply or " and ".join(dict.fromkeys(f"{run.supply} V" for run in runs))
    return f"{CONFIG}, bench {bench} at {corners}, {supplies}, netlist extracted from the layout"


#------------------------------------------------------------------------------
# Drawing
#------------------------------------------------------------------------------
def canvas(rows, columns, **options):
    figure = Figure(figsize=SIZE, dpi=DPI)
    return figure, figure.subplots(rows, columns, squeeze=False, **options).flatten()


# The picture is drawn in the run folder and then moved, to avoid leaving a
# partial PNG in the documents after a failed save.
def save(figure, name, title, footnote):
    figure.suptitle(title, fontsize=9)
    figure.text(0.01, 0.012, footnote, fontsize=6.5, color="0.35")
    figure.tight_layout(rect=(0, 0.035, 1, 1))
    drawn, path = OUT / f"curve_{name}.png", DOC / f"curve_{name}.png"
    with DRAWING:
        figure.savefig(drawn, dpi=DPI)
    shutil.move(fresh(drawn), path)
    print(f"made {path} ({path.stat().st_size // 1024} kB)\n", end="", flush=True)


#------------------------------------------------------------------------------
# HBM pulse
#------------------------------------------------------------------------------
def plot_hbm():
    with ThreadPoolExecutor(len(CORNERS)) as pool:
        runs = list(pool.map(lambda corner: simulate("hbm", corner, missed_only=True), CORNERS))
    worst = max(runs, key=lambda run: run.figure("peak_rail_v"))
    shown = list(dict.fromkeys([runs[0], worst]))
    with ThreadPoolExecutor(len(shown)) as pool:
        tables = list(pool.map(lambda run: rerun(run, [RAIL, GATE], 1e-6), shown))

    figure, (early, late) = canvas(1, 2)
    for run, data, color in zip(shown, tables, ("tab:blue", "tab:red")):
        peak = run.figure("peak_rail_v")
        for axes, scale in ((early, 1e9), (late, 1e6)):
            axes.plot(data["time"] * scale, data[RAIL], color=color,
                      label=f"rail, {run.corner}, peak {peak:.2f} V")
            axes.plot(data["time"] * scale, data[GATE], color=color, linestyle="--",
                      label=f"gate, {run.corner}")
    for axes in (early, late):
        axes.axhline(LIMIT_V, color="black", linestyle=":", label="5.0 V limit")
        axes.set_ylim(0, LIMIT_V + 0.5)
        axes.set_ylabel("Voltage (V)")
    early.set_xlim(0, 15)
    early.set_xlabel("Time (ns)")
    late.set_xlim(0, 1)
    late.set_xlabel("Time (us)")
    late.legend(loc="upper right")
    title = "Rail and gate under the 1.33 A HBM pulse, typical and worst corner"
    save(figure, "hbm", title, note("hbm", shown, "unpowered"))


#------------------------------------------------------------------------------
# Wake
#------------------------------------------------------------------------------
def plot_wake():
    supplies = ("1.62", "1.98")
    with ThreadPoolExecutor(len(supplies)) as pool:
        runs = list(pool.map(lambda vdd: simulate("wake", "tt", vdd), supplies))

    # Waveforms written by the bench itself
    tables = [table(run.folder / "wake.dat", ["iclamp"], 60e-6) for run in runs]

    # Reverse current beyond 1 nA is an error, because the log axis would hide it
    figure, (early, whole) = canvas(1, 2)
    for run, data in zip(runs, tables):
        current = data["iclamp"]
        if current.min() < -1e-9:
            raise CurveError(f"{run.folder}/wake.dat holds a reverse clamp current "
                             f"of {current.min():.3g} A")
        early.plot(data["time"] * 1e6, current, label=f"{run.supply} V")
        whole.plot(data["time"] * 1e6, current, label=f"{run.supply} V")
    early.set_xlim(0, 2)
    whole.set_xlim(0, 60)
    for axes in (early, whole):
        axes.set_yscale("log", nonpositive="mask")
        axes.set_ylim(1e-8, 1e-2)
        axes.set_xlabel("Time (us)")
        axes.set_ylabel("Clamp current (A)")
    whole.legend(loc="upper right")
    title = "Clamp current after a 10 ns wake of the domain"
    save(figure, "wake", title, note("wake", runs))


#------------------------------------------------------------------------------
# HBM pulse into a powered domain
#------------------------------------------------------------------------------
def plot_powered():
    pulse, end = 20e-6, 52e-6
    runs = [simulate("powered_hbm", corner, "1.98", ("ipeak=2.67",), missed_only=True)
            for corner in ("tt", "ss_cold")]
    with ThreadPoolExecutor(len(runs)) as pool:
        tables = list(pool.map(lambda run: rerun(run, [RAIL, "iclamp"], end), runs))

    # Current on a log axis, so the hold and the release show beside the peak
    figure, (rail, current) = canvas(1, 2)
    for run, data, color in zip(runs, tables, ("tab:blue", "tab:red")):
        after = (data["time"] - pulse) * 1e6
        peak = run.figure("peak_rail_v")
        rail.plot(after * 1e3, data[RAIL], color=color, label=f"{run.corner}, peak {peak:.2f} V")
        current.plot(after, np.abs(data["iclamp"]), color=color, label=run.corner)
    rail.axhline(LIMIT_V, color="black", linestyle=":", label="5.0 V limit")
    rail.set_xlim(-20, 500)
    rail.set_ylim(0, 8)
    rail.set_xlabel("Time after the pulse start (ns)")
    rail.set_ylabel("Rail (V)")
    rail.legend(loc="upper right")
    current.axhline(10e-6, color="black", linestyle=":", label="10 uA")
    current.set_yscale("log", nonpositive="mask")
    current.set_xlim(-1, end * 1e6 - pulse * 1e6)
    current.set_ylim(1e-8, 10)
    current.set_xlabel("Time after the pulse start (us)")
    current.set_ylabel("Clamp current (A)")
    current.legend(loc="upper right")
    title = "2.67 A HBM pulse into the domain powered at 1.98 V through 2 ohm and 500 pF"
    save(figure, "powered", title, note("powered_hbm", runs))


#------------------------------------------------------------------------------
# Power-up ramp and supply ripple
#------------------------------------------------------------------------------
def plot_rail_and_gate(bench, corner, vdd, start, end, title):
    run = simulate(bench, corner, vdd)
    data = rerun(run, [RAIL, GATE], end)
    figure, (rail, gate) = canvas(2, 1, sharex=True)
    rail.plot(data["time"] * 1e6, data[RAIL], color="tab:blue")
    gate.plot(data["time"] * 1e6, data[GATE] * 1e3, color="tab:red")
    rail.set_ylabel("Rail (V)")
    gate.set_ylabel("Gate (mV)")
    gate.set_xlabel("Time (us)")
    gate.set_xlim(start * 1e6, end * 1e6)
    peak = run.figure("gate_peak_v") * 1e3
    gate.axhline(peak, color="0.5", linestyle=":", label=f"gate peak {peak:.1f} mV")
    gate.legend(loc="best")
    save(figure, bench, title, note(bench, [run]))


def plot_ramp():
    title = "Rail and gate during a 100 us power-up to 1.98 V"
    plot_rail_and_gate("ramp", "ff_hot", "1.98", 0, 120e-6, title)


def plot_ripple():
    title = "Rail and gate under the 500 Mb/s PRBS9 supply ripple"
    plot_rail_and_gate("ripple", "ff_hot", None, 119.8e-6, 121.1e-6, title)


#------------------------------------------------------------------------------
# Array and model
#------------------------------------------------------------------------------
def array_iv(folder):
    path = fresh(folder / "array_iv.csv")
    with open(path) as handle:
        if handle.readline().strip() != "vg,vd,id":
            raise CurveError(f"{path} does not start with the line vg,vd,id")
    data = np.loadtxt(path, delimiter=",", skiprows=1, ndmin=2)
    if data.shape[0] < 10 or data.shape[1] != 3:
        raise CurveError(f"{path} holds {data.shape[0]} rows of {data.shape[1]} columns")
    parameters = read_card(fresh(folder / "hubshunt_clamp.model"))
    array = [parameters[name] for name in model.ARRAY_NAMES]

    # Points with the gate above the rail carry the driver's reverse current,
    # and the fit leaves them out, so they are not drawn.
    figure, (axes,) = canvas(1, 1)
    levels = [level for level in np.unique(data[:, 0]) if 0.59 <= level <= 3.01]
    colors = matplotlib.colormaps["viridis"](np.linspace(0, 0.9, len(levels)))
    for level, color in zip(levels, colors):
        rows = data[(data[:, 0] == level) & (data[:, 1] >= level - 0.05)]
        axes.plot(rows[:, 1], rows[:, 2], color=color, linestyle="none", marker="o",
                  markersize=2.5, label=f"{level:g}")
        rail = np.linspace(max(level, 0.05), rows[:, 1].max(), 60)
        axes.plot(rail, model.array_current(level, rail, *array), color=color)
    axes.set_xlabel("Rail (V)")
    axes.set_ylabel("Array current (A)")
    axes.set_xlim(left=0)
    axes.set_ylim(bottom=0)
    axes.legend(title="Gate (V), points: transistors, lines: model", ncol=3, loc="upper left")
    return figure


def model_against_transistors(folder):
    transistors = table(folder / "hbm_transistor.dat", ["rail", "gate"], 1e-6)
    model = table(folder / "hbm_model.dat", ["rail", "gate"], 1e-6)
    figure, (early, late) = canvas(1, 2)
    for data, name, style in ((transistors, "transistors", "-"), (model, "model", "--")):
        window = data["time"] <= 1e-6
        peak = data["rail"][window].max()
        for axes, scale in ((early, 1e9), (late, 1e6)):
            axes.plot(data["time"] * scale, data["rail"], color="tab:blue", linestyle=style,
                      label=f"rail, {name}, peak {peak:.2f} V")
            axes.plot(data["time"] * scale, data["gate"], color="tab:red", linestyle=style,
                      label=f"gate, {name}")
    for axes in (early, late):
        axes.set_ylim(bottom=0)
        axes.set_ylabel("Voltage (V)")
    early.set_xlim(0, 15)
    early.set_xlabel("Time (ns)")
    late.set_xlim(0, transistors["time"][-1] * 1e6)
    late.set_xlabel("Time (us)")
    late.legend(loc="upper right")
    return figure


def plot_model():
    run = simulate("model", "tt")
    save(array_iv(run.folder), "array_iv", "Array current against rail, gate forced",
         note("model", [run], "rail swept"))
    save(model_against_transistors(run.folder), "model",
         "HBM pulse on the Verilog-A model and on the transistors",
         note("model", [run], "unpowered"))


#------------------------------------------------------------------------------
# Main
#------------------------------------------------------------------------------
PLOTS = {"hbm": plot_hbm, "powered": plot_powered, "wake": plot_wake, "ramp": plot_ramp, "ripple": plot_ripple,
         "model": plot_model}


def attempt(name):
    try:
        PLOTS[name]()
        return None
    except (CurveError, OSError, ValueError) as error:
        return f"{name}: {error}"


def main():
    global OUT, DOC, SLOTS, DRAWING, START
    parser = argparse.ArgumentParser(description="Datasheet plots from fresh sign-off runs.")
    parser.add_argument("plots", nargs="*", metavar="PLOT",
                        help="any of " + " ".join(PLOTS) + " (default all)")
    parser.add_argument("--out", default="build/curves", help="folder of the runs")
    parser.add_argument("--doc", default="doc", help="folder of the PNG files")
    parser.add_argument("-j", "--jobs", type=int, default=3, help="runs at once")
    options = parser.parse_args()
    unknown = [name for name in options.plots if name not in PLOTS]
    if unknown:
        parser.error("unknown plot " + " ".join(unknown))

    OUT = (ROOT / options.out).resolve()
    DOC = (ROOT / options.doc).resolve()
    SLOTS = threading.BoundedSemaphore(max(1, options.jobs))
    DRAWING = threading.Lock()
    START = time.time() - 1
    OUT.mkdir(parents=True, exist_ok=True)

    chosen = list(dict.fromkeys(options.plots or PLOTS))
    with ThreadPoolExecutor(len(chosen)) as pool:
        errors = [error for error in pool.map(attempt, chosen) if error]
    for error in errors:
        print("error:", error, file=sys.stderr)
    if errors:
        sys.exit(f"curves: {len(errors)} of {len(chosen)} plots failed")


if __name__ == "__main__":
    main()
