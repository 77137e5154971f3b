"""Makes the committed plots in plots/ from the tuning, loop and agreement runs at tt (name some to make only those)."""

from __future__ import annotations

import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from horvek import loopbench, measure

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "plots"
BUILD = ROOT / "build" / "signoff"
LEVELS = np.array([0.40, 0.45, 0.50, 0.55, 0.60])
PLOTS = ("tuning", "lock", "agreement")


def run_bench(name: str, needs: str, rerun: bool) -> Path:
    """The run folder of one bench at tt; the bench is run through signoff unless its result is there."""
    folder = BUILD / f"horvek.sim.{name}" / "spec" / name / "tt"
    if rerun or not (folder / needs).is_file():
        subprocess.run(["signoff", "sim", "signoff/horvek.toml", name, "--corner", "tt"], cwd=ROOT, check=True)
    if not (folder / needs).is_file():
        raise SystemExit(f"plots: signoff left no {needs} in {folder}")
    return folder


def tuning_table(log: Path) -> np.ndarray:
    rows = re.findall(r"(?m)^band (\d+): (.+)$", log.read_text())
    if len(rows) != 16:
        raise SystemExit(f"plots: {log} holds {len(rows)} bands, 16 expected")
    table = np.zeros((16, LEVELS.size))
    for band, values in rows:
        numbers = [float(value) for value in values.split()]
        if len(numbers) != LEVELS.size:
            raise SystemExit(f"plots: band {band} has {len(numbers)} points, {LEVELS.size} expected")
        table[int(band)] = numbers
    return table


def plot_tuning(plt, table: np.ndarray) -> None:
    """Delay against vctrl in every band, read on a running line as the delay-line bench reads its band ends."""
    figure, axes = plt.subplots(figsize=(5.2, 3.6), dpi=90)
    for band in range(16):
        axes.plot(LEVELS, table[band], marker=".", linewidth=1, color=plt.cm.viridis(band / 15))
        axes.annotate(str(band), (LEVELS[0], table[band, 0]), fontsize=6, ha="right", va="center")
    for period, label in ((625, "1.6 GHz"), (500, "2.0 GHz"), (416.7, "2.4 GHz")):
        axes.axhline(period, color="grey", linewidth=0.6, linestyle="--")
        axes.text(0.605, period, label, fontsize=7, va="center")
    axes.set_xlabel("vctrl / vdd")
    axes.set_ylabel("line delay, buf0 to phase8 (ps)")
    axes.set_title("Tuning curves, every band, running line, tt (schematic)", fontsize=9)
    axes.set_xlim(0.385, 0.64)
    figure.tight_layout()
    figure.savefig(OUT / "tuning_tt.png")


def plot_lock(plt, folder: Path) -> None:
    names = ["v(xdut.buf0)", "v(phase8)", "v(xdut.vctrl)"]
    t, waves = measure.read_ngspice_wrdata(folder / "loop.dat", names)
    vdd = 0.70
    ref = measure.edge_times(t, waves["v(xdut.buf0)"], vdd)
    fb = measure.edge_times(t, waves["v(phase8)"], vdd)
    times, errors = measure.phase_error(ref, fb, loopbench.PERIOD)
    ripple_from = loopbench.run_marks((folder / "loop.log").read_text())["ripple_from_run"]
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5.2, 4.2), dpi=90, sharex=True)
    top.plot(times * 1e9, errors * 1e12, marker=".", linewidth=0.8)
    top.axhline(0, color="grey", linewidth=0.6)
    top.set_ylabel("phase error (ps)")
    top.set_title("Lock transient at tt, 2.0 GHz (schematic)", fontsize=9)
    bottom.plot(t * 1e9, waves["v(xdut.vctrl)"] / vdd, linewidth=0.8)
    bottom.set_ylabel("vctrl / vdd")
    bottom.set_xlabel("time (ns)")
    for axes in (top, bottom):
        axes.axvline(loopbench.RELEASE_AT * 1e9, color="grey", linewidth=0.6, linestyle="--")
        axes.axvspan((ripple_from + loopbench.RIPPLE_LEAD) * 1e9,
                     (ripple_from + loopbench.RIPPLE_LEAD + loopbench.RIPPLE_TIME) * 1e9, color="orange", alpha=0.12)
    figure.tight_layout()
    figure.savefig(OUT / "lock_tt.png")


def plot_agreement(plt, folder: Path) -> None:
    rows = np.loadtxt(folder / "agreement_errors.csv", delimiter=",", skiprows=1, ndmin=2)
    if rows.shape[1] != 4 or rows.shape[0] < 10:
        raise SystemExit(f"plots: {folder / 'agreement_errors.csv'} is not an agreement record")
    cycle, model, transistors = rows[:, 0], rows[:, 1] * 1e12, rows[:, 2] * 1e12
    figure, axes = plt.subplots(figsize=(5.2, 3.2), dpi=90)
    axes.plot(cycle, transistors, marker="o", markersize=3, linewidth=0.8, label="transistors")
    axes.plot(cycle, model, marker="x", markersize=3, linewidth=0.8, label="model")
    axes.axhline(0, color="grey", linewidth=0.6)
    axes.set_xlabel("reference cycle after the first pairing")
    axes.set_ylabel("phase error (ps)")
    axes.set_title("25 ps step inside the loop at tt: model against schematic", fontsize=9)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(OUT / "agreement_tt.png")


def main() -> None:
    try:
        import matplotlib
    except ImportError:
        sys.exit("plots: matplotlib is needed for the plots (pip install matplotlib)")
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    words = sys.argv[1:]
    rerun = "--rerun" in words
    chosen = [word for word in words if word != "--rerun"] or list(PLOTS)
    unknown = [word for word in chosen if word not in PLOTS]
    if unknown:
        sys.exit(f"plots: no plot {', '.join(unknown)}; choose from {', '.join(PLOTS)}")
    OUT.mkdir(exist_ok=True)
    if "tuning" in chosen:
        plot_tuning(plt, tuning_table(run_bench("tuning", "run.log", rerun) / "run.log"))
    if "lock" in chosen:
        plot_lock(plt, run_bench("loop", "loop.dat", rerun))
    if "agreement" in chosen:
        plot_agreement(plt, run_bench("agreement", "agreement_errors.csv", rerun))


if __name__ == "__main__":
    main()
