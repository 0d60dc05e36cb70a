#!/usr/bin/env python3
# ============================================================================
# plots.py                datasheet plots of the channel from run folders
# ============================================================================
"""Usage: plots.py FIGURE RUN PNG [--corner NAME] [--records DIR]

FIGURE is slope, noise, quench or ptc; RUN is the --out folder of a `signoff sim` run.
"""

import argparse
import csv
import re
import sys
from pathlib import Path

import numpy as np

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.ticker import EngFormatter, LogLocator, NullFormatter  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402
import slope_sweep  # noqa: E402

DRAWN   = {"ctia_limiter", "ctia_amp", "ctia_bank"}
CORNERS = ["tt", "ss_cold", "ff_hot"]
RANGES  = {1: "50 fF", 2: "150 fF", 3: "350 fF", 4: "450 fF"}
SIZE    = (6, 4)
DPI     = 100

# a quench ends when the avalanche current stays below this, as measure.py
QUENCH_LIMIT = 10e-9


class PlotError(Exception):
    pass


# ---------------------------------------------------------------- run folders
def bench_folder(run, bench):
    folder = Path(run) / "spec" / bench
    if not folder.is_dir():
        raise PlotError(f"{run} holds no run of the {bench} bench (no {folder})")
    return folder


def corner_folder(run, bench, corner):
    folder = bench_folder(run, bench) / corner
    if not folder.is_dir():
        raise PlotError(f"{run} holds no {bench} run at {corner} (no {folder})")
    return folder


def corner_folders(run, bench):
    """The corners of a run, the specification's three first; mismatch samples are left out."""
    found = [path.name for path in bench_folder(run, bench).iterdir() if path.is_dir() and "_sample_" not in path.name]
    if not found:
        raise PlotError(f"{bench_folder(run, bench)} holds no corner")
    order = sorted(found, key=lambda name: (CORNERS.index(name) if name in CORNERS else len(CORNERS), name))
    return {name: bench_folder(run, bench) / name for name in order}


def netlist(folder):
    """Schematic, extracted core, or the cells that were extracted, from the run's cells.spice."""
    path = Path(folder) / "cells.spice"
    if not path.is_file():
        raise PlotError(f"{path} is missing, so the netlist of the run is unknown")
    cells = re.findall(r"(?m)^\* (ctia_\w+)(, extracted by Magic)?$", path.read_text())
    if not cells:
        raise PlotError(f"{path} names no cell")
    extracted = {name for name, mark in cells if mark}
    if not extracted:
        return "schematic"
    if extracted == DRAWN:
        return "extracted core"
    return "extracted " + ", ".join(sorted(extracted))


def one_netlist(folders):
    kinds = {netlist(folder) for folder in folders}
    if len(kinds) != 1:
        raise PlotError(f"the corners were run on different netlists: {', '.join(sorted(kinds))}")
    return kinds.pop()


def printed_figures(path):
    """`name = value` lines of a run's log."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+)\s*=\s*(\S+)\s*$", path.read_text())}


# ---------------------------------------------------------------- drawing
def axes_grid(rows=1, columns=1, **options):
    figure, axes = plt.subplots(rows, columns, figsize=SIZE, dpi=DPI, **options)
    for each in np.atleast_1d(axes).flat:
        each.grid(True, which="major", alpha=0.3)
    return figure, axes


def save(figure, target):
    target = Path(target)
    target.parent.mkdir(parents=True, exist_ok=True)
    figure.tight_layout()
    figure.savefig(target, pil_kwargs={"optimize": True})
    plt.close(figure)


# ---------------------------------------------------------------- slope sweep
def figure_slope(arguments):
    folders = corner_folders(arguments.run, "slope_sweep")
    rows = {corner: slope_sweep.sweep(folder) for corner, folder in folders.items()}
    kind = one_netlist(folders.values())

    figure, axes = axes_grid()
    for corner, found in rows.items():
        current = np.array([row[1] for row in found])
        error = np.array([row[3] for row in found])
        short = np.array([row[2] == slope_sweep.SHORT for row in found])
        line, = axes.plot(current, error, "-", label=corner)
        axes.plot(current[~short], error[~short], "o", color=line.get_color())
        axes.plot(current[short], error[short], "o", color=line.get_color(), markerfacecolor="white")
    axes.axhline(0, color="black", linewidth=0.6)
    axes.set_xscale("log")
    axes.xaxis.set_major_formatter(EngFormatter(unit="A"))
    axes.set_xlabel("input current")
    axes.set_ylabel("OUT slope error against 1 nA (%)")
    axes.legend()
    save(figure, arguments.png)

    short = [f"{slope_sweep.CURRENTS[name] * 1e12:.0f} pA" for name, window in slope_sweep.WINDOWS.items() if window == slope_sweep.SHORT]
    print(f"Slope error on 450 fF: slope_sweep bench at {', '.join(rows)}, {kind}, {arguments.run}; "
          f"{' and '.join(short)} (open marks) over {slope_sweep.SHORT[0]:g} to {slope_sweep.SHORT[1]:g} V below the reset level, "
          f"the others over {slope_sweep.CENTRAL[0]:g} to {slope_sweep.CENTRAL[1]:g} V, each against 1 nA over the same window.")


# ---------------------------------------------------------------- noise
def noise_spectra(run, corner):
    """(bench, folder, {range: (frequency, density)}): the model bench's four ranges, or the noise bench's 50 fF."""
    model = Path(run) / "spec" / "model" / corner
    if model.is_dir():
        spectra = {}
        for rank in RANGES:
            table = measure.read_table(model / f"noise_r{rank}.txt")
            spectra[rank] = (measure.column(table, "frequency"), measure.column(table, "onoise_spectrum"))
        return "model", model, spectra
    folder = corner_folder(run, "noise", corner)
    raw = measure.read_raw(folder / "noise1.raw")
    return "noise", folder, {1: (measure.column(raw, "frequency"), measure.column(raw, "onoise_spectrum"))}


def figure_noise(arguments):
    bench, folder, spectra = noise_spectra(arguments.run, arguments.corner)
    for rank, (frequency, density) in spectra.items():
        if len(frequency) < 10 or not np.all(np.isfinite(density)) or np.any(density <= 0):
            raise PlotError(f"the {RANGES[rank]} spectrum of {folder} is short, negative or not a number")
    kind = netlist(folder)

    figure, axes = axes_grid()
    for rank, (frequency, density) in spectra.items():
        axes.loglog(frequency, density, label=RANGES[rank])
    axes.grid(True, which="minor", alpha=0.1)
    axes.xaxis.set_major_locator(LogLocator(base=100))
    axes.xaxis.set_minor_locator(LogLocator(base=10, subs=(1.0,), numticks=20))
    axes.xaxis.set_minor_formatter(NullFormatter())
    axes.xaxis.set_major_formatter(EngFormatter(unit="Hz"))
    axes.set_xlabel("frequency")
    axes.set_ylabel("noise density at OUT (V/\u221aHz)")
    axes.legend()
    save(figure, arguments.png)

    if bench == "model":
        source = "the model bench's .noise on each range (as benches/noise.spice)"
    else:
        source = "the noise bench, which runs the 50 fF range only"
    print(f"Output noise density while integrating, dark: {source}, {arguments.corner}, {kind}, {folder}.")


# ---------------------------------------------------------------- quench
def quench_case(folder, case):
    """Time from the trigger (s), avalanche current (A), IN (V) and quench time (s) of one clamp run."""
    table = measure.read_table(folder / f"clamp_{case}.txt")
    time = measure.column(table, "time")
    onset = measure.crossing(time, measure.column(table, "v(trig)"), 0.5, falling=False)
    current = np.abs(measure.column(table, "i(v.xdet.vav)"))
    quench = measure.quench_time(time, current, onset, QUENCH_LIMIT)
    return time - onset, current, measure.column(table, "v(xdut.in)"), quench


def figure_quench(arguments):
    folder = corner_folder(arguments.run, "clamp", arguments.corner)
    cases = {
        "in a frame": quench_case(folder, "lone"),
        "0.6 \u00b5s before a 3 \u00b5s reset": quench_case(folder, "early06_3u"),
        "at the start of a 3 \u00b5s reset": quench_case(folder, "reset"),
    }
    kind = netlist(folder)
    span = max(quench for *_, quench in cases.values()) * 1.4

    figure, (upper, lower) = axes_grid(2, 1, sharex=True)
    for label, (time, current, vin, _) in cases.items():
        # one point past each end, so that a coarse tail still reaches the frame's edge
        inside = np.zeros(len(time), bool)
        inside[max(np.searchsorted(time, -0.1 * span) - 1, 0):np.searchsorted(time, span) + 1] = True
        shown = np.where(current[inside] > 0, current[inside], np.nan)
        upper.semilogy(time[inside] * 1e6, shown, label=label)
        lower.plot(time[inside] * 1e6, vin[inside], label=label)
    upper.axhline(QUENCH_LIMIT, color="grey", linestyle=":", linewidth=1)
    upper.set_ylim(1e-10, 2e-5)
    upper.set_xlim(-0.1 * span * 1e6, span * 1e6)
    upper.yaxis.set_major_formatter(EngFormatter(unit="A"))
    upper.set_ylabel("avalanche current")
    upper.legend(loc="upper right")
    lower.set_ylabel("IN (V)")
    lower.set_xlabel("time from the trigger (\u00b5s)")
    save(figure, arguments.png)

    times = ", ".join(f"{label} {quench * 1e6:.2f} \u00b5s" for label, (*_, quench) in cases.items())
    print(f"Avalanche quench, 450 fF, 150 pA of light, to below {QUENCH_LIMIT * 1e9:.0f} nA (dotted): clamp bench, "
          f"{arguments.corner}, {kind}, {folder}; {times}.")


# ---------------------------------------------------------------- photon transfer
def transfer_curves(path):
    """{range: (mean V, variance V^2, fitted line V^2)} from the ptc.csv of model/records.py."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path} is missing; model/records.py writes it")
    with path.open(newline="") as stream:
        rows = list(csv.DictReader(stream))
    if not rows:
        raise PlotError(f"{path} holds no level")
    missing = {"range", "mean_v", "variance_v2", "line_v2"} - set(rows[0])
    if missing:
        raise PlotError(f"{path} has no column {', '.join(sorted(missing))}")
    curves = {}
    for rank in RANGES:
        chosen = [row for row in rows if row["range"] == str(rank)]
        if len(chosen) < 3:
            raise PlotError(f"{path} holds fewer than three levels of range {rank}")
        try:
            curves[rank] = tuple(np.array([float(row[name]) for row in chosen]) for name in ("mean_v", "variance_v2", "line_v2"))
        except ValueError as error:
            raise PlotError(f"{path}: unreadable number ({error})") from None
    return curves


def figure_ptc(arguments):
    if arguments.records is None:
        raise PlotError("--records is needed: the folder where model/records.py wrote ptc.csv")
    folder = corner_folder(arguments.run, "model", arguments.corner)
    curves = transfer_curves(Path(arguments.records) / "ptc.csv")
    figures = printed_figures(folder / "command.log")
    missing = [f"ramp_gain_r{rank}_uv_e" for rank in RANGES if f"ramp_gain_r{rank}_uv_e" not in figures]
    if missing:
        raise PlotError(f"{folder / 'command.log'} gives no {', '.join(missing)}")
    kind = netlist(folder)

    figure, axes = axes_grid(2, 2, sharex=True)
    for (rank, (mean, variance, line)), each in zip(curves.items(), axes.flat):
        fitted = np.polyfit(mean, line, 1)[0]
        transistor = figures[f"ramp_gain_r{rank}_uv_e"] * 1e-6
        each.plot(mean, variance * 1e6, ".", markersize=4, label="model frames")
        each.plot(mean, line * 1e6, "-", linewidth=1, label="fitted line")
        each.plot(mean, (line + (transistor - fitted) * mean) * 1e6, "--", linewidth=1, label="transistor gain")
        each.text(0.03, 0.95, f"{RANGES[rank]}\nfit {fitted * 1e6:.4f} \u00b5V/e\u207b\ntransistor {transistor * 1e6:.4f} \u00b5V/e\u207b",
                  transform=each.transAxes, va="top", fontsize=8)
    for each in axes[1]:
        each.set_xlabel("mean at OUT (V)")
    for each in axes[:, 0]:
        each.set_ylabel("variance (mV\u00b2)")
    axes[0, 1].legend(loc="lower right", fontsize=8)
    save(figure, arguments.png)

    print(f"Photon transfer of the model against the transistor ramp gain: model/records.py on the model bench, "
          f"{arguments.corner}, {kind}, {folder}; records in {arguments.records}.")


# ---------------------------------------------------------------- main
FIGURES = {"slope": figure_slope, "noise": figure_noise, "quench": figure_quench, "ptc": figure_ptc}


def main(argv):
    parser = argparse.ArgumentParser(prog="plots.py", description="Datasheet plots of the channel from run folders.")
    parser.add_argument("figure", choices=FIGURES)
    parser.add_argument("run", help="the --out folder of a signoff sim run")
    parser.add_argument("png")
    parser.add_argument("--corner", default="tt", help="corner of noise, quench and ptc (default tt)")
    parser.add_argument("--records", help="ptc only: folder of ptc.csv from model/records.py")
    arguments = parser.parse_args(argv[1:])
    if not Path(arguments.run).is_dir():
        print(f"Error: plots: no run folder {arguments.run}", file=sys.stderr)
        return 1
    try:
        FIGURES[arguments.figure](arguments)
    except (PlotError, measure.MeasureError) as error:
        print(f"Error: plots: {arguments.figure}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
