"""Block characterisation, model fit and the model and agreement benches."""

from __future__ import annotations

import argparse
import hashlib
import math
import os
import re
import resource
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy import interpolate, optimize

from horvek import loopbench, measure, mismatch

ROOT = Path(__file__).resolve().parent.parent
HARNESS = ROOT / "build" / "model" / "horvek_harness"
CIRCUITS = ROOT / "circuits"
PERIOD = 500e-12
# ngspice runs at once, one thread each
WORKERS = int(os.environ.get("HORVEK_WORKERS", "2"))

# vctrl grid of every table, as a fraction of vdd; 0.58 is the search tap
GRID = np.round(np.arange(0.34, 0.6601, 0.02), 4)
SEARCH_TAP = 0.58
WINDOW = (0.4, 0.6)
TEMPERATURES = (0.0, 105.0)
# Bands run at the other temperatures. Every other band takes the ratio of its delay to the
# corner's own table, interpolated in band between these (checked in "Loop model", Fitting the tables).
TEMPERATURE_BANDS = (0, 7, 15)

# Line ramps. Each run starts from the operating point near RAMP_FROM and drives vctrl up to
# RAMP_TO, so the slow end is sampled first and the run ends on the shortest delay.
RAMP_FROM = 0.32
RAMP_TO = 0.72
SAMPLES_OWN = 8
SAMPLES_OTHER = 7
# the stage-averaged bias of the last edges trails the drive by about this long
RAMP_LAG = 0.6e-9
# below this a slow band swallows pulses in mid-line
RAMP_FLOOR = 0.28
# a step that divides the reference period stalls trap at a reference edge
LINE_STEP = 4.7e-12


class SimulationError(RuntimeError):
    pass


@dataclass
class Corner:
    name: str
    vdd: float
    temp: float
    header: Path
    netlist: Path
    folder: Path
    cap_scale: float

    def temperatures(self, others: bool = True) -> list[float]:
        return sorted({self.temp, *TEMPERATURES}) if others else [self.temp]


def environment() -> Corner:
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP",
             "SIGNOFF_CORNER", "SIGNOFF_CAP_SCALE")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        sys.exit(f"characterise: {', '.join(missing)} not set; run it through 'signoff sim signoff/horvek.toml model'")
    return Corner(os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"]),
                  Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]),
                  Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_CAP_SCALE"]))


# ngspice

FATAL = re.compile(r"(?im)^(error\b.*|.*timestep too small.*|.*simulation\(s\) aborted.*|.*failed!|.*no such vector.*"
                   r"|.*source stepping failed.*)$")


def simulate(folder: Path, name: str, text: str) -> str:
    """Runs one deck in its worker folder and returns the log; any abort raises."""
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    deck.with_suffix(".log").write_text(log)
    # ngspice can abort a transient and still exit 0
    fatal = FATAL.search(log)
    if done.returncode != 0 or fatal:
        reason = fatal.group(0) if fatal else f"exit code {done.returncode}"
        raise SimulationError(f"ngspice failed on {deck}: {reason}")
    return log


def figure(log: str, name: str, deck: str) -> float:
    found = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*(\S+)", log)
    if not found:
        raise SimulationError(f"{deck}: no value for {name}")
    try:
        value = float(found[-1])
    except ValueError as error:
        raise SimulationError(f"{deck}: {name} = {found[-1]} is not a number") from error
    if not np.isfinite(value):
        raise SimulationError(f"{deck}: {name} is not finite")
    return value


def head(corner: Corner, title: str, temp: float | None = None) -> str:
    lines = [f"* {title}", f'.include "{corner.header}"', f'.include "{corner.netlist}"']
    if temp is not None:
        # the last .temp wins, so this overrides the corner's own line in the header
        lines.append(f".temp {temp:g}")
    return "\n".join(lines)


# line

@dataclass
class LineRun:
    """Delays of one ramp, with the bias each edge saw as a static vctrl read from vbn and from vbp."""
    band: int
    temp: float
    from_vbn: np.ndarray
    from_vbp: np.ndarray
    delay: np.ndarray
    extended: int = 0
    held: int = 0
    swallowed: int = 0

    def vctrl(self, weight: float) -> np.ndarray:
        return weight * self.from_vbn + (1 - weight) * self.from_vbp


def bias_map(corner: Corner, folder: Path, temp: float) -> tuple[np.ndarray, np.ndarray, np.ndarray]:
    """vbn and vbp of the line's bias against a static vctrl."""
    name = f"bias_{temp:g}C"
    text = f"""{head(corner, f"Horvek bias map at {temp:g} C", temp)}
vdd vdd 0 {corner.vdd}
Xbmr nbias vdd 0 horvek_bmr
vc vctrl 0 0
Xbias vctrl nbias vbn vbp vdd 0 horvek_bias
.control
set wr_vecnames
set wr_singlescale
dc vc {0.2 * corner.vdd:g} {0.85 * corner.vdd:g} {0.0025 * corner.vdd:g}
wrdata {name}.dat v(vbn) v(vbp)
.endc
.end
"""
    simulate(folder, name, text)
    sweep, columns = measure.read_ngspice_wrdata(folder / f"{name}.dat", ["v(vbn)", "v(vbp)"])
    if np.any(np.diff(columns["v(vbn)"]) <= 0) or np.any(np.diff(columns["v(vbp)"]) >= 0):
        raise SimulationError(f"{name}: vbn and vbp are not monotonic in vctrl")
    return sweep / corner.vdd, columns["v(vbn)"], columns["v(vbp)"]


def detector_loads() -> str:
    """A copy of the detector's input on buf0 and on phase8, which drive the detector in the macro."""
    return "\n".join(f"Xdet_{node} {node} vdd 0 horvek_pfd_load" for node in ("buf0", "phase8"))


def bias_settling(corner: Corner, folder: Path, bias, weight: float, fraction: float) -> float:
    """Time for the line's bias to cover 63% of a 10 mV vctrl step, read as a static vctrl."""
    vdd = corner.vdd
    low, high = fraction * vdd - 5e-3, fraction * vdd + 5e-3
    text = f"""{head(corner, "Horvek bias step")}
vdd vdd 0 {vdd}
Xbmr nbias vdd 0 horvek_bmr
vc vctrl 0 pwl(0 {low:g} 1n {low:g} 1.001n {high:g})
Xbias vctrl nbias vbn vbp vdd 0 horvek_bias
.control
set wr_vecnames
set wr_singlescale
tran 5p 11n 0 5p
wrdata bias_step.dat v(vbn) v(vbp)
.endc
.end
"""
    simulate(folder, "bias_step", text)
    t, waves = measure.read_ngspice_wrdata(folder / "bias_step.dat", ["v(vbn)", "v(vbp)"])
    points, vbn, vbp = bias
    seen = (weight * np.interp(waves["v(vbn)"], vbn, points)
            + (1 - weight) * np.interp(waves["v(vbp)"], vbp[::-1], points[::-1]))
    start, end = np.interp(0.99e-9, t, seen), seen[-1]
    moved = (seen - start) / (end - start)
    after = np.flatnonzero((t > 1e-9) & (moved >= 1 - np.exp(-1)))
    if after.size == 0 or abs(end * vdd - high) > 1e-3:
        raise SimulationError("bias_step: the bias does not settle to the new vctrl within 10 ns")
    return float(t[after[0]] - 1.001e-9)


def line_circuit(corner: Corner, title: str, band: int, temp: float, vctrl: str, start: Path | None = None) -> str:
    """The running line with the macro's detector loads, the head of every line deck at temp.

    vctrl is the fixture's vc as written into the deck, and start names a file of .nodeset lines
    for the operating point (see line_start).
    """
    nodeset = f'.include "{start}"' if start else "* the operating point from scratch"
    return f"""{head(corner, title, temp)}
.include "{ROOT}/benches/line_fixture.inc"
.param tref={PERIOD:g} vc={vctrl} {loopbench.band_params(band)}
.include "{ROOT}/circuits/horvek_dummies.sp"
{nodeset}

* detector loads on buf0 and phase8, as the macro has them
{detector_loads()}
"""


def line_start(corner: Corner, folder: Path, temp: float) -> Path:
    """.nodeset lines from the line decks' operating point at temp, band 8 with vctrl at RAMP_FROM.

    From scratch that point takes gmin stepping, about 800 Newton iterations and a quarter of a
    ramp's CPU. Every ramp and held run at temp starts from this one instead, whatever its band
    and vctrl.
    """
    # ngspice writes the file under a lower-case name
    name = f"start_{temp:g}c"
    text = f"""{line_circuit(corner, f"Horvek line operating point at {temp:g} C", 8, temp, f"{RAMP_FROM:.4f}")}
.control
op
wrnodev {name}.ic
.endc
.end
"""
    simulate(folder, name, text)
    path = folder / f"{name}_nodeset.inc"
    path.write_text("\n".join(measure.nodesets(folder / f"{name}.ic")) + "\n")
    return path


def ramp_start(longest: float) -> float:
    """When the drive starts to move: one period in, five where a slow band may lose its first edges.

    A line over two periods long holds more than two edges, and its first transits still run on
    band loads settling from the idle state, so there the drive waits for two of its line delays.
    """
    if longest <= 1.5 * PERIOD:
        wait = 0
    elif longest <= 2 * PERIOD:
        wait = 4
    else:
        wait = max(4, math.ceil(2 * longest / PERIOD))
    return 100e-12 + PERIOD + wait * PERIOD


def ramp_deck(corner: Corner, band: int, temp: float, samples: int, longest: float, name: str,
              start: Path | None = None) -> str:
    """The running line at the reference period with vctrl driven up a ramp.

    The drive starts low enough that the first edges used, which see the ramp over their own
    flight, still average under the grid's low end, and ends high enough for the last ones. A
    slow band can lose its first edges to the idle line, and its next ones still run on band loads
    settling from the idle state, so there the ramp starts four periods later and the run is four
    periods longer.
    """
    vdd = corner.vdd
    first = ramp_start(longest)
    late = first - 100e-12 - PERIOD
    ramp_end = first + (samples - 1.5) * PERIOD
    # drive past RAMP_TO so that the last edges, trailing the drive, still reach it
    trail = RAMP_LAG / (ramp_end - first)
    drive = (RAMP_TO - trail * RAMP_FROM) / (1 - trail)
    slope = (drive - RAMP_FROM) / (ramp_end - first)
    low = max(RAMP_FROM - 0.5 * slope * longest, RAMP_FLOOR)
    # the last edge runs at the fast end, about 0.7 of the slowest delay
    stop = 100e-12 + late + (samples - 1) * PERIOD + 0.9 * longest + 200e-12
    pwl = f"0 {low * vdd:g} {first:g} {low * vdd:g} {ramp_end:g} {drive * vdd:g} {stop + 1e-9:g} {drive * vdd:g}"
    return f"""{line_circuit(corner, f"Horvek line ramp, band {band} at {temp:g} C", band, temp, f"{low:.4f}", start)}
.control
set wr_vecnames
set wr_singlescale
alter @vc[pwl] = [ {pwl} ]
tran {LINE_STEP:g} {stop:g} 0 {LINE_STEP:g}
wrdata {name}.dat {" ".join(TAPS)} v(xline.vbn) v(xline.vbp)
.endc
.end
"""


TAPS = [f"v(xline.tap{k})" for k in range(9)]


def line_edges(t: np.ndarray, waves: dict, vdd: float) -> tuple[np.ndarray, np.ndarray, int]:
    """Launch at tap 0 and passing times at taps 0 to 8 of the edges of a running line, and the
    number of edges swallowed between two that went through.

    The line is read from tap 0 to tap 8, not from buf0 to phase8. Those come out of matched
    latches on the two taps, so the delay is the same, but a latch drops its edges on a line near
    twice the period, which the slow ends of the ramps reach. Every edge is followed tap by tap,
    because the idle line can swallow its first pulse in a slow band. An edge counts only if the
    edge before it went through the whole line.
    """
    edges = [measure.edge_times(t, waves[tap], vdd, "rise") for tap in TAPS]
    passing = measure.follow_edges(edges, 0.6 * PERIOD)
    whole = np.all(np.isfinite(passing), axis=1)
    running = whole & np.r_[False, whole[:-1]]
    through = np.flatnonzero(whole)
    swallowed = int(np.count_nonzero(~whole[through[0]:through[-1]])) if through.size else 0
    return passing[running, 0], passing[running].T, swallowed


def line_run(corner: Corner, folder: Path, band: int, temp: float, samples: int, longest: float,
             bias: tuple[np.ndarray, np.ndarray, np.ndarray], start: Path | None = None) -> LineRun:
    name = f"line_b{band}_{temp:g}C"
    simulate(folder, name, ramp_deck(corner, band, temp, samples, longest, name, start))
    t, waves = measure.read_ngspice_wrdata(folder / f"{name}.dat", [*TAPS, "v(xline.vbn)", "v(xline.vbp)"])
    launch, passing, swallowed = line_edges(t, waves, corner.vdd)
    delay = passing[8] - launch
    # A slow band loses its first two edges to the idle line. Where it is over 1.4 periods long,
    # or its low pulse closes up on the way (band 15 at tt and 0 C under about 0.4 vdd), it loses
    # pulses in mid-line too, and three delays then have to do.
    long_line = delay.size and delay.max() > 1.4 * PERIOD
    needed = 3 if long_line or swallowed else samples - 2
    if delay.size < needed:
        raise SimulationError(f"{name}: {delay.size} delays measured, {needed} needed")
    count = delay.size

    # Each edge sees the bias stage by stage, so average the static vctrl read at every stage's
    # transit; a time average would weight the slow stages twice.
    fraction, vbn, vbp = bias
    read = {"vbn": np.interp(waves["v(xline.vbn)"], vbn, fraction),
            "vbp": np.interp(waves["v(xline.vbp)"], vbp[::-1], fraction[::-1])}
    seen = {}
    for key, values in read.items():
        stages = np.array([[values[(t >= passing[k, edge]) & (t <= passing[k + 1, edge])].mean() for k in range(8)]
                           for edge in range(count)])
        seen[key] = stages.mean(axis=1)
    held = int(np.count_nonzero(launch < ramp_start(longest)))
    return LineRun(band, temp, seen["vbn"], seen["vbp"], delay, held=held, swallowed=swallowed)


def spline(x: np.ndarray, y: np.ndarray, at: np.ndarray) -> np.ndarray:
    """Natural cubic spline through the points, read at `at` (x ascending)."""
    return interpolate.CubicSpline(x, y, bc_type="natural")(at)


def delay_at(run: LineRun, weight: float, at) -> np.ndarray:
    """Delay read from a ramp at static vctrl fractions, through a spline over its samples.

    The samples are simulated delays, so the curve goes through them; a global polynomial missed
    the flat ends of the curve by up to 4 ps.
    """
    vctrl = run.vctrl(weight)
    points, delays = [], []
    # Edges launched before the drive moved share one vctrl and are merged. The first of them
    # sees the bias before the running line has pulled it down, so it can read a higher vctrl
    # than the next one although it is slower.
    if run.held > 1:
        points.append([float(np.mean(vctrl[:run.held]))])
        delays.append([float(np.mean(run.delay[:run.held]))])
    rest = np.arange(run.held if run.held > 1 else 0, vctrl.size)
    order = rest[np.argsort(vctrl[rest])]
    for value, delay in zip(vctrl[order], run.delay[order]):
        if points and value - points[-1][-1] < 0.005:
            points[-1].append(value)
            delays[-1].append(delay)
        else:
            points.append([value])
            delays.append([delay])
    merged = np.array([np.mean(group) for group in delays])
    if len(points) < 3:
        raise SimulationError(f"band {run.band} at {run.temp:g} C: the ramp gave {len(points)} distinct vctrl points")
    if np.any(np.diff(merged) >= 0):
        raise SimulationError(f"band {run.band} at {run.temp:g} C: delay does not fall as vctrl rises")
    return spline(np.array([np.mean(group) for group in points]), merged, np.asarray(at, dtype=float))


def fit_table(run: LineRun, weight: float) -> np.ndarray:
    """Delay of one ramp at the grid points.

    A slow band at a cold or slow corner can lose pulses at the bottom of the window, where its
    line is over 1.4 periods long or its pulses were swallowed in mid-line. Its table then
    continues the slope of its lowest 0.02 vdd down to the grid's end, and the points so made are
    counted in run.extended.
    """
    vctrl = run.vctrl(weight)
    low, high = vctrl.min(), vctrl.max()
    slow = run.swallowed > 0 or run.delay[np.argmin(vctrl)] > 1.4 * PERIOD
    if (low > GRID[0] + 0.015 and not slow) or high < GRID[-1] - 0.015:
        raise SimulationError(f"band {run.band} at {run.temp:g} C: the ramp covers {low:.3f} to {high:.3f} vdd, "
                              f"not {GRID[0]} to {GRID[-1]}")
    table = delay_at(run, weight, GRID)
    below = GRID < low - 0.015
    run.extended = int(np.count_nonzero(below))
    if run.extended:
        ends = np.array([low, low + 0.02])
        start, next_ = delay_at(run, weight, ends)
        table[below] = start + (next_ - start) / 0.02 * (GRID[below] - low)
    return table


def static_delay(corner: Corner, folder: Path, band: int, temp: float, fraction: float, tail: float,
                 start: Path | None = None) -> float:
    """Delay of the running line with vctrl held, from its third edge on."""
    name = f"static_b{band}_{temp:g}C_{fraction:.3f}"
    edges = 4
    stop = 100e-12 + edges * PERIOD + tail
    text = f"""{line_circuit(corner, f"Horvek line at a held vctrl, band {band} at {temp:g} C", band, temp, f"{fraction}", start)}
.control
set wr_vecnames
set wr_singlescale
tran {LINE_STEP:g} {stop:g} 0 {LINE_STEP:g}
wrdata {name}.dat {" ".join(TAPS)}
.endc
.end
"""
    simulate(folder, name, text)
    t, waves = measure.read_ngspice_wrdata(folder / f"{name}.dat", TAPS)
    launch, passing, _ = line_edges(t, waves, corner.vdd)
    if launch.size < 3:
        raise SimulationError(f"{name}: {launch.size} whole edges, 3 needed")
    return float(np.mean(passing[8, 1:] - launch[1:]))


def bias_weight(run: LineRun, fraction: float, target: float) -> float:
    """Share of vbn in the static vctrl that makes the ramp agree with a held-vctrl delay."""
    def miss(weight):
        return float(delay_at(run, weight, fraction)) - target

    if miss(0.0) * miss(1.0) > 0:
        raise SimulationError(f"band {run.band} at {run.temp:g} C: no bias weight between 0 and 1 meets "
                              f"the held delay {target * 1e12:.2f} ps")
    return float(optimize.brentq(miss, 0.0, 1.0, xtol=1e-9))


# pump, ladders and filter

def pump_tables(corner: Corner, folder: Path) -> dict:
    """Up and down currents over the grid with the pump's own switch drive held on, and the ladder taps."""
    vdd = corner.vdd
    sweep = f"{GRID[0] * vdd:g} {(GRID[-1] + 0.001) * vdd:g} {(GRID[1] - GRID[0]) * vdd:g}"
    levels = []
    for level in range(4):
        levels.append(f"""alter vl0 dc = {vdd * (level & 1):g}
alter vl1 dc = {vdd * (level >> 1):g}
op
let tap{level} = v(vctrl)
echo tap{level} = $&tap{level}""")
    text = f"""{head(corner, "Horvek pump currents and ladder taps")}
vdd vdd 0 {vdd}
Xbmr nbias vdd 0 horvek_bmr
vup up 0 0
vdn dn 0 0
vpre preset 0 0
vl0 level0 0 0
vl1 level1 0 0
* vhold holds vctrl for the current sweeps and is cut off for the ladder taps
vhold hold 0 {0.5 * vdd:g}
Rhold hold vctrl 1m
Xpump up dn nbias preset level0 level1 vctrl ref_lo ref_hi vdd 0 horvek_pump
Cw_nbias nbias 0 {{cwire}}
Cw_vctrl vctrl 0 {{cwire}}
.option rshunt=1e10

.control
set wr_vecnames
set wr_singlescale
op
let ref_lo = v(ref_lo)
let ref_hi = v(ref_hi)
echo ref_lo = $&ref_lo
echo ref_hi = $&ref_hi
alter vup dc = {vdd:g}
dc vhold {sweep}
wrdata pump_up.dat i(vhold)
alter vup dc = 0
alter vdn dc = {vdd:g}
dc vhold {sweep}
wrdata pump_dn.dat i(vhold)
alter vdn dc = 0
alter rhold resistance = 1e15
alter vpre dc = {vdd:g}
{chr(10).join(levels)}
.endc
.end
"""
    log = simulate(folder, "pump", text)
    points, up = measure.read_ngspice_wrdata(folder / "pump_up.dat", ["i(vhold)"])
    _, down = measure.read_ngspice_wrdata(folder / "pump_dn.dat", ["i(vhold)"])
    if points.size != GRID.size or not np.allclose(points / vdd, GRID, atol=1e-6):
        raise SimulationError(f"pump: the sweep gave {points.size} points, not the grid's {GRID.size}")
    result = {"iup": up["i(vhold)"], "idn": -down["i(vhold)"],
              "ref_lo": figure(log, "ref_lo", "pump"), "ref_hi": figure(log, "ref_hi", "pump"),
              "ladder": [figure(log, f"tap{level}", "pump") for level in range(4)]}
    if np.any(result["iup"] <= 0) or np.any(result["idn"] <= 0):
        raise SimulationError("pump: an up or down current is not positive")
    return result


def filter_capacitor(corner: Corner) -> float:
    """The filter capacitor of horvek_pump as netlisted, with the corner's cap_scale."""
    text = corner.netlist.read_text()
    body = re.search(r"(?ims)^\.subckt\s+horvek_pump\b(.*?)^\.ends", text)
    if not body:
        raise SimulationError(f"{corner.netlist}: no horvek_pump")
    found = re.findall(r"(?im)^C\w*\s+vctrl\s+vss\s+\{\s*([0-9.]+)\s*f\s*\*\s*cap_scale\s*\}\s*$", body.group(1))
    if len(found) != 1:
        raise SimulationError(f"{corner.netlist}: expected one filter capacitor from vctrl to vss in horvek_pump, "
                              f"found {len(found)}")
    return float(found[0]) * 1e-15 * corner.cap_scale


# detector

# At 2 ps the reset pulse read 55.34 ps at tt against 55.17 ps at 1 ps, in 6.6 CPU s against 11.6.
# Ending the run three quarters of a period earlier, after the later of the two cycles read, changes nothing.
PFD_STEP = 2e-12


def reset_pulse(corner: Corner, folder: Path) -> float:
    """Time both pump switches are driven on, with the real detector driving the real pump."""
    vdd = corner.vdd
    text = f"""{head(corner, "Horvek detector reset pulse")}
.include "{ROOT}/circuits/horvek_dummies.sp"
vdd vdd 0 {vdd}
Xbmr nbias vdd 0 horvek_bmr

* buf0 and phase8 from sharp edges, as the latches give them in the macro, fb 20 ps behind ref
vref ref_src 0 pulse(0 {vdd} 100p 15p 15p {PERIOD / 2 - 15e-12:g} {PERIOD:g})
vfb fb_src 0 pulse(0 {vdd} 120p 15p 15p {PERIOD / 2 - 15e-12:g} {PERIOD:g})
Xref_in ref_src ref_tap vdd 0 horvek_inbuf
Xfb_in fb_src fb_tap vdd 0 horvek_inbuf
Xref_buf ref_tap buf0 ref_mid vdd 0 horvek_phasebuf
Xfb_buf fb_tap phase8 fb_mid vdd 0 horvek_phasebuf
Cref buf0 0 {{20f*cap_scale}}
Cfb phase8 0 {{20f*cap_scale}}
Cw_ref_tap ref_tap 0 {{cwire}}
Cw_fb_tap fb_tap 0 {{cwire}}
Cw_up up 0 {{cwire}}
Cw_dn dn 0 {{cwire}}
Cw_nbias nbias 0 {{cwire}}

varm arm 0 pwl(0 0 50p 0 65p {vdd})
Xpfd buf0 phase8 arm up dn vdd 0 horvek_pfd
vpre preset 0 0
vl0 level0 0 0
vl1 level1 0 0
Xpump up dn nbias preset level0 level1 vctrl ref_lo ref_hi vdd 0 horvek_pump
.ic v(vctrl)={0.5 * vdd:g}

.control
set wr_vecnames
set wr_singlescale
tran {PFD_STEP:g} {100e-12 + 3.75 * PERIOD:g} 0 {PFD_STEP:g}
wrdata pfd.dat v(up) v(dn)
.endc
.end
"""
    simulate(folder, "pfd", text)
    t, waves = measure.read_ngspice_wrdata(folder / "pfd.dat", ["v(up)", "v(dn)"])
    widths = []
    for cycle in (2, 3):
        start = 100e-12 + cycle * PERIOD - 50e-12
        window = (t >= start) & (t <= start + PERIOD)
        rises = [measure.edge_times(t[window], waves[name][window], vdd, "rise") for name in ("v(up)", "v(dn)")]
        falls = [measure.edge_times(t[window], waves[name][window], vdd, "fall") for name in ("v(up)", "v(dn)")]
        if any(edges.size != 1 for edges in rises + falls):
            raise SimulationError("pfd: up and dn do not pulse once a cycle")
        widths.append(min(falls[0][0], falls[1][0]) - max(rises[0][0], rises[1][0]))
    if not 5e-12 < widths[-1] < 0.4 * PERIOD:
        raise SimulationError(f"pfd: reset pulse of {widths[-1] * 1e12:.1f} ps")
    return float(np.mean(widths))


# sense path

# buf0s carries the macro's trim load, so its edge lands with sense8's from the same source
SENSE_STEP = 2e-12
SENSE_CYCLES = 26
SENSE_FROM = -30e-12
# At 2.5 ps the offset read 8.52 ps at tt against 8.51 ps at 1.5 ps and both windows 0.3 ps
# longer, in 23.8 CPU s against 34.7. A 3 ps walk over 18 cycles moved the offset by 1.5 ps.
SENSE_TIME_STEP = 2.5e-12


def sense_path(corner: Corner, folder: Path) -> dict:
    """Sense-flop offset and both window delays, with the loads the macro puts on buf0s and sense8.

    The data clock runs SENSE_STEP slower than the reference, so each cycle tries sense8 a little
    later against buf0s, and the s8 flop's own output tells where it stops reading 1.
    """
    vdd = corner.vdd
    data_period = PERIOD + SENSE_STEP
    stop = 100e-12 + (SENSE_CYCLES + 0.5) * PERIOD
    text = f"""{head(corner, "Horvek sense offset and window delays")}
.include "{ROOT}/circuits/horvek_dll.sp"
.option rshunt=1e10
vdd vdd 0 {vdd}

* buf0s for the sense clock and sense8 for the data, from edges shaped as in the line. Each tap
* also drives an edge detector, and sense8's first inverter drives tap 7's edge detector.
vclk clk_src 0 pulse(0 {vdd} 100p 15p 15p {PERIOD / 2 - 15e-12:g} {PERIOD:g})
vdata data_src 0 pulse(0 {vdd} {100e-12 + SENSE_FROM:g} 15p 15p {data_period / 2 - 15e-12:g} {data_period:g})
Xclk_in clk_src tap0 vdd 0 horvek_inbuf
Xdata_in data_src tap8 vdd 0 horvek_inbuf
Xb0s tap0 buf0s mid0s vdd 0 horvek_phasebuf
Xb8s tap8 sense8 tap8_n vdd 0 horvek_phasebuf
Xedge0 tap0 vdd 0 drive0a drive0b q0 vdd 0 horvek_duty
Xedge8 tap8 vdd 0 drive8a drive8b q8 vdd 0 horvek_duty
Xedge7 vdd tap8_n 0 drive7a drive7b q7 vdd 0 horvek_duty
Cw_tap0 tap0 0 {{cwire}}
Cw_tap8 tap8 0 {{cwire}}
Cw_q0 q0 0 {{cwire}}
Cw_q8 q8 0 {{cwire}}
Cw_q7 q7 0 {{cwire}}
Cw_drive0a drive0a 0 {{10*cwire}}
Cw_drive0b drive0b 0 {{10*cwire}}
Cw_drive8a drive8a 0 {{10*cwire}}
Cw_drive8b drive8b 0 {{10*cwire}}
Cw_drive7a drive7a 0 {{10*cwire}}
Cw_drive7b drive7b 0 {{10*cwire}}

* sense8: s8, late and the early window, as in the macro
Xs8 sense8 buf0s clk_logic s8 vdd 0 horvek_sampler
Xwin_early sense8 sense8_w vdd 0 horvek_window
Xearly sense8_w buf0s clk_logic early vdd 0 horvek_sampler
Xwin_late buf0s buf0s_w vdd 0 horvek_window
Xlate sense8 buf0s_w clk_logic late_n vdd 0 horvek_sampler
Cw_sense8 sense8 0 {{cwire}}

* the rest of the buf0s load: the other sense flops, the divider and the logic's clock
Xs2 tie buf0s clk_logic s2 vdd 0 horvek_sampler
Xs3 tie buf0s clk_logic s3 vdd 0 horvek_sampler
Xs5 tie buf0s clk_logic s5 vdd 0 horvek_sampler
vtie tie 0 0
Xdiv buf0s clk_logic vdd 0 horvek_div4
Xtrim0s buf0s 0 horvek_buf0s_trim
Cw_buf0s buf0s 0 {{cwire}}
Cw_sense8_w sense8_w 0 {{cwire}}
Cw_buf0s_w buf0s_w 0 {{cwire}}
Cw_clk_logic clk_logic 0 {{cwire}}

.control
set wr_vecnames
set wr_singlescale
tran {SENSE_TIME_STEP:g} {stop:g} 0 {SENSE_TIME_STEP:g}
wrdata sense.dat v(buf0s) v(sense8) v(sense8_w) v(buf0s_w) v(xs8.sense)
.endc
.end
"""
    simulate(folder, "sense", text)
    names = ["v(buf0s)", "v(sense8)", "v(sense8_w)", "v(buf0s_w)", "v(xs8.sense)"]
    t, waves = measure.read_ngspice_wrdata(folder / "sense.dat", names)
    clock = measure.edge_times(t, waves["v(buf0s)"], vdd, "rise")
    data = measure.edge_times(t, waves["v(sense8)"], vdd, "rise")
    clock = clock[clock < t[-1] - PERIOD / 2]
    pairs = measure.follow_edges([clock - PERIOD / 4, data], PERIOD / 2)[:, 1]
    offset = pairs - clock
    # A data edge right at the flop's aperture resolves slowly, so the bit is read late in the
    # cycle and an edge still between the rails then is left out.
    bits = np.interp(clock + 0.45 * PERIOD, t, waves["v(xs8.sense)"])
    clear = (bits < 0.2 * vdd) | (bits > 0.8 * vdd)
    known = np.isfinite(offset) & clear
    if np.count_nonzero(np.isfinite(offset) & ~clear) > 1:
        raise SimulationError("sense: the s8 flop output sits between the rails in more than one cycle")
    offset, read = offset[known], bits[known] > vdd / 2
    if offset.size < 10 or np.any(np.diff(offset) <= 0):
        raise SimulationError("sense: the data edges do not sweep across buf0s")
    flips = np.flatnonzero(read[:-1] != read[1:])
    if flips.size != 1 or not read[0] or read[-1]:
        raise SimulationError(f"sense: s8 reads {read.astype(int)} over the sweep, not ones then zeros")
    edge = flips[0]

    def delay(source, target):
        start = measure.edge_times(t, waves[source], vdd, "rise")
        end = measure.follow_edges([start, measure.edge_times(t, waves[target], vdd, "rise")], PERIOD / 2)[:, 1]
        return float(np.nanmean((end - start)[2:]))

    return {"sense_offset": float(0.5 * (offset[edge] + offset[edge + 1])),
            "window_early": delay("v(sense8)", "v(sense8_w)"),
            "window_late": delay("v(buf0s)", "v(buf0s_w)")}


# range comparators

# Steps across each tap, with two cycles first in which the switched hold capacitors pull the
# ladder taps to their running level.
COMPARE_STEPS = np.r_[0.0, 0.0, np.arange(-9.0, 3.1, 1.5)] * 1e-3
COMPARE_WARMUP = 2
LADDER_NODES = {"vdd", "vss", "ref_lo", "ref_hi"}


def comparator_ladder(netlist: Path) -> str:
    """horvek_pump's comparator ladder alone, as the subcircuit horvek_ladder ref_lo ref_hi vdd vss.

    Nothing else in the pump touches ref_lo or ref_hi, and the pump's other 171 devices
    took three quarters of the staircase run's CPU.
    """
    subckts, top = {}, []
    mismatch.read_netlist(netlist, subckts, top)
    pump = subckts.get("horvek_pump")
    if pump is None:
        raise SimulationError(f"{netlist}: no subcircuit horvek_pump")
    ladder = [line for line in pump.lines if line.startswith("r") and set(line.split()[1:3]) <= LADDER_NODES]
    reached = {node for line in ladder for node in line.split()[1:3]}
    if reached != LADDER_NODES:
        raise SimulationError(f"horvek_pump's ladder reaches {sorted(reached)}, not vdd, ref_hi, ref_lo and vss")
    touched = [line for line in pump.lines if line not in ladder and {"ref_lo", "ref_hi"} & set(line.split()[1:])]
    if touched:
        raise SimulationError(f"horvek_pump has more on its ladder taps: {touched[0]}")
    return "\n".join([".subckt horvek_ladder ref_lo ref_hi vdd vss", *ladder, ".ends horvek_ladder"])


def comparators(corner: Corner, folder: Path) -> dict:
    """vctrl at which each range comparator changes its decision.

    Each comparator reads its own copy of vctrl, a 200 fF node driven through 1k, which steps
    across the nominal tap (0.4 or 0.6 vdd) one step a logic cycle. The comparators load the
    pump's own ladder as in the macro, which pulls its taps down by several millivolts.
    """
    vdd = corner.vdd
    cycle = 4 * PERIOD
    steps = COMPARE_STEPS.size

    def staircase(centre):
        points = [f"0 {centre + COMPARE_STEPS[0]:g}"]
        for index in range(1, steps):
            at = (index + 0.5) * cycle
            points.append(f"{at - 10e-12:g} {centre + COMPARE_STEPS[index - 1]:g} {at:g} {centre + COMPARE_STEPS[index]:g}")
        return " ".join(points)

    ref_lo, ref_hi = WINDOW[0] * vdd, WINDOW[1] * vdd
    stop = (steps + 0.75) * cycle
    text = f"""{head(corner, "Horvek range comparator thresholds")}
.option rshunt=1e10
vdd vdd 0 {vdd}
{comparator_ladder(corner.netlist)}
Xladder ref_lo ref_hi vdd 0 horvek_ladder

* clk_logic, falling half a cycle after each step
vclk clk_src 0 pulse(0 {vdd} {0.5 * cycle + 0.25 * cycle:g} 15p 15p {cycle / 2 - 15e-12:g} {cycle:g})
Xclk clk_src clk_logic vdd 0 horvek_inbuf

vlo lo_src 0 pwl({staircase(ref_lo)})
Rlo lo_src vctrl_lo 1k
Clo vctrl_lo 0 {{200f*cap_scale}}
vhi hi_src 0 pwl({staircase(ref_hi)})
Rhi hi_src vctrl_hi 1k
Chi vctrl_hi 0 {{200f*cap_scale}}
Xcomp_lo ref_lo vctrl_lo clk_logic range_lo vdd 0 horvek_comp
Xcomp_hi vctrl_hi ref_hi clk_logic range_hi vdd 0 horvek_comp
Cw_clk clk_logic 0 {{cwire}}
Cw_lo range_lo 0 {{cwire}}
Cw_hi range_hi 0 {{cwire}}

.control
set wr_vecnames
set wr_singlescale
tran 0.5p {stop:g} 0 1p
wrdata comp.dat v(clk_logic) v(range_lo) v(range_hi) v(vctrl_lo) v(vctrl_hi)
.endc
.end
"""
    simulate(folder, "comp", text)
    t, waves = measure.read_ngspice_wrdata(folder / "comp.dat",
                                           ["v(clk_logic)", "v(range_lo)", "v(range_hi)", "v(vctrl_lo)", "v(vctrl_hi)"])
    falls = measure.edge_times(t, waves["v(clk_logic)"], vdd, "fall")
    if falls.size < steps:
        raise SimulationError(f"comp: {falls.size} clock falls, {steps} needed")
    falls = falls[COMPARE_WARMUP:steps]
    result = {}
    for name, node, low_reads in (("comp_lo", "lo", 1), ("comp_hi", "hi", 0)):
        level = np.interp(falls, t, waves[f"v(vctrl_{node})"])
        out = np.interp(falls + cycle / 2 - 20e-12, t, waves[f"v(range_{node})"])
        if np.any((out > 0.2 * vdd) & (out < 0.8 * vdd)):
            raise SimulationError(f"comp: range_{node} sits between the rails")
        high = (out > vdd / 2).astype(int)
        below = high if low_reads else 1 - high
        flips = np.flatnonzero(below[:-1] != below[1:])
        if flips.size != 1 or below[0] != 1 or below[-1] != 0:
            raise SimulationError(f"comp: range_{node} reads {high} across its tap, not one change")
        result[name] = float(0.5 * (level[flips[0]] + level[flips[0] + 1]))
    return result


# characterisation

@dataclass
class Blocks:
    corner: Corner
    runs: dict = field(default_factory=dict)
    weights: dict = field(default_factory=dict)
    tables: dict = field(default_factory=dict)
    pump: dict = field(default_factory=dict)
    sense: dict = field(default_factory=dict)
    thresholds: dict = field(default_factory=dict)
    reset: float = 0.0
    filter_c: float = 0.0
    check: float = 0.0
    settle: float = 0.0
    # bands with tables at the corner's own temperature, and a way to ramp one more into them
    bands: list = field(default_factory=lambda: list(range(16)))
    ramp_more: object = None


class LineQueue:
    """Line ramps in the order the workers take them: every band at the corner's own temperature
    first, the other temperatures after. A run's length comes from the slowest delay known so far."""

    GROWTH = 1.15

    def __init__(self, corner: Corner, temperatures: list[float], bands: int = 16):
        self.corner = corner
        self.jobs = [(band, corner.temp) for band in range(bands)]
        self.jobs += [(band, temp) for temp in temperatures if temp != corner.temp for band in TEMPERATURE_BANDS]
        self.lock = threading.Lock()
        self.longest: dict[tuple[int, float], float] = {}

    def take(self):
        with self.lock:
            return self.jobs.pop(0) if self.jobs else None

    def cancel(self):
        with self.lock:
            self.jobs.clear()

    def estimate(self, band: int, temp: float) -> float:
        with self.lock:
            own = self.longest.get((band, self.corner.temp))
            if own is not None:
                return own * (1.0 if temp == self.corner.temp else 1.3)
            lower = [(known, delay) for (known, at), delay in self.longest.items() if known < band and at == temp]
            if not lower:
                lower = [(known, delay) for (known, at), delay in self.longest.items()
                         if known < band and at == self.corner.temp]
            if not lower:
                return 0.9 * PERIOD * self.GROWTH ** band
            known, delay = max(lower)
            return delay * self.GROWTH ** (band - known) * 1.1

    def record(self, run: LineRun, estimate: float, samples: int):
        # A slow band that swallowed its first pulses measured only its faster edges, so its own
        # maximum understates the line and the next band's run would end too early. Keep the estimate.
        longest = float(run.delay.max())
        if run.delay.size < samples - 2:
            longest = max(longest, estimate)
        with self.lock:
            self.longest[(run.band, run.temp)] = longest


def search_band(table: np.ndarray, period: float) -> int:
    """The band the logic keeps: the slowest one that still reads short at the search tap, of the bands with a table."""
    column = int(np.flatnonzero(np.isclose(GRID, SEARCH_TAP))[0])
    short = [band for band in range(16) if table[band, column] < period]
    if not short:
        raise SimulationError(f"no band reads short at the search tap for a period of {period * 1e12:.1f} ps")
    return max(short)


def searched_bands(reads_short) -> list[int]:
    """The bands a four-step search tries, in order; reads_short(band) runs one and says if it is shorter than T.

    Band 0 is run last when every trial reads long, so the band the search keeps always has a run.
    """
    band, tried = 0, []
    for bit in (3, 2, 1, 0):
        trial = band | 1 << bit
        tried.append(trial)
        if reads_short(trial):
            band = trial
    if band == 0:
        tried.append(0)
        reads_short(0)
    return tried


def crossing(curve: np.ndarray, period: float) -> float:
    """vctrl fraction at which a falling delay curve on the grid reaches the period."""
    if not curve[-1] < period < curve[0]:
        raise SimulationError(f"the band does not reach {period * 1e12:.1f} ps on the grid")
    return float(np.interp(period, curve[::-1], GRID[::-1]))


def scaled_table(own: np.ndarray, measured: dict) -> np.ndarray:
    """Every band's table at another temperature, from the corner's own table and a few bands measured there.

    The ratio of the two delays moves slowly with band and vctrl, so it is interpolated in band
    between the measured bands, column by column.
    """
    bands = sorted(measured)
    if len(bands) < 2 or bands[0] != 0 or bands[-1] != 15:
        raise SimulationError(f"bands {bands} measured at another temperature; 0 and 15 are needed to span the rest")
    if own.shape != (16, GRID.size) or any(np.shape(measured[band]) != (GRID.size,) for band in bands):
        raise SimulationError("a delay table at another temperature does not have one value per grid point")
    ratio = np.array([measured[band] / own[band] for band in bands])
    if not np.all(np.isfinite(ratio)) or np.any(ratio <= 0):
        raise SimulationError("a delay at another temperature is not a positive multiple of the corner's own")
    table = np.array([own[band] * np.array([np.interp(band, bands, ratio[:, column]) for column in range(GRID.size)])
                      for band in range(16)])
    if np.any(np.diff(table, axis=1) >= 0):
        raise SimulationError("a scaled delay table does not fall as vctrl rises")
    return table


def characterise(corner: Corner, others: bool = True, search_only: bool = False, bands: int = 16) -> Blocks:
    """Fits every block at the corner. Without others the delay tables are at the corner's own temperature only.

    With search_only the line is ramped only in the bands that the search tries at 2.0 GHz, in the
    order it tries them, for a run of the model at 2.0 GHz alone. Otherwise bands 0 to bands - 1
    are ramped first, and with fewer than 16 a model that reads a slower band gets it ramped then.
    """
    blocks = Blocks(corner, filter_c=filter_capacitor(corner))
    temperatures = corner.temperatures(others and not search_only)
    queue = LineQueue(corner, temperatures, bands)
    bias, starts = {}, {}
    folders = [corner.folder / f"worker{index}" for index in range(2)]
    column = int(np.flatnonzero(np.isclose(GRID, SEARCH_TAP))[0])

    def line_job(folder, band, temp):
        samples = SAMPLES_OWN if temp == corner.temp else SAMPLES_OTHER
        estimate = queue.estimate(band, temp)
        run = line_run(corner, folder, band, temp, samples, estimate, bias[temp], starts[temp])
        queue.record(run, estimate, samples)
        blocks.runs[(band, temp)] = run
        return run

    def line_jobs(folder):
        while (job := queue.take()) is not None:
            try:
                line_job(folder, *job)
            except Exception:
                queue.cancel()
                raise

    def search_jobs(folder):
        # each trial is read at the provisional bias weight, as the full fit picks its band below
        searched_bands(lambda band: fit_table(line_job(folder, band, corner.temp), 0.42)[column] < PERIOD)

    def first(folder):
        blocks.pump = pump_tables(corner, folder)
        blocks.reset = reset_pulse(corner, folder)
        blocks.thresholds = comparators(corner, folder)
        line_jobs(folder)

    def second(folder):
        blocks.sense = sense_path(corner, folder)
        line_jobs(folder)

    def other_blocks(folder):
        first(folder)
        second(folder)

    for temp in temperatures:
        bias[temp] = bias_map(corner, folders[1], temp)
        starts[temp] = line_start(corner, folders[1], temp)
    if search_only:
        queue.cancel()
        work = [(search_jobs, folders[0]), (other_blocks, folders[1])]
    else:
        work = [(first, folders[0]), (second, folders[1])]
    with ThreadPoolExecutor(WORKERS) as pool:
        jobs = [pool.submit(task, folder) for task, folder in work]
        for job in jobs:
            job.result()
    blocks.bands = sorted(band for band, temp in blocks.runs if temp == corner.temp)

    # Calibrate the bias weight once a temperature, with vctrl held where the band the search
    # keeps at 2.0 GHz reaches T at the corner's own temperature, and check the corner's table
    # at the search tap. At the other temperatures the nearest band that was run stands in.
    provisional = np.full((16, GRID.size), np.nan)
    for line in blocks.bands:
        provisional[line] = fit_table(blocks.runs[(line, corner.temp)], 0.42)
    band = search_band(provisional, PERIOD)
    point = crossing(provisional[band], PERIOD)
    nearest = min(TEMPERATURE_BANDS, key=lambda line: abs(line - band))
    holds = [(temp, band if temp == corner.temp else nearest, point) for temp in temperatures]
    holds.append((corner.temp, band, SEARCH_TAP))

    def held(job, folder):
        temp, line, fraction = job
        run = blocks.runs[(line, temp)]
        return static_delay(corner, folder, line, temp, fraction, 1.1 * float(run.delay.max()), starts[temp])

    with ThreadPoolExecutor(WORKERS) as pool:
        delays = list(pool.map(held, holds, [folders[index % len(folders)] for index in range(len(holds))]))
    for (temp, line, fraction), target in zip(holds[:-1], delays[:-1]):
        weight = bias_weight(blocks.runs[(line, temp)], fraction, target)
        blocks.weights[temp] = (weight, line, fraction, target)
    own = np.full((16, GRID.size), np.nan)
    for line in blocks.bands:
        own[line] = fit_table(blocks.runs[(line, corner.temp)], blocks.weights[corner.temp][0])
    blocks.tables[corner.temp] = own
    for temp in temperatures:
        if temp != corner.temp:
            weight = blocks.weights[temp][0]
            measured = {line: fit_table(blocks.runs[(line, temp)], weight) for line in TEMPERATURE_BANDS}
            blocks.tables[temp] = scaled_table(own, measured)
    blocks.check = float(blocks.tables[corner.temp][band, column] - delays[-1])
    blocks.settle = bias_settling(corner, folders[0], bias[corner.temp], blocks.weights[corner.temp][0], point)

    def ramp_more(line):
        """Ramps one band more at the corner's own temperature, for a model that reads a band with no table."""
        if line in blocks.bands:
            raise SimulationError(f"band {line} already has a table")
        run = line_job(folders[0], line, corner.temp)
        blocks.tables[corner.temp][line] = fit_table(run, blocks.weights[corner.temp][0])
        blocks.bands = sorted(blocks.bands + [line])

    if search_only or bands < 16:
        blocks.ramp_more = ramp_more
    return blocks


# parameter file

def circuits_hash(folder: Path = CIRCUITS) -> str:
    """The fit's stamp: sha256 over every circuits/*.sp in name order, each file's name and its netlist lines.

    Comment lines and blank lines are left out, so that a mended comment keeps the fit, and every other
    line counts as written, trailing blanks stripped, each with a newline.
    """
    files = sorted(folder.glob("*.sp"))
    if not files:
        raise ValueError(f"no circuits in {folder}")
    digest = hashlib.sha256()
    for path in files:
        digest.update(path.name.encode() + b"\n")
        for line in path.read_text().splitlines():
            if line.strip() and not line.lstrip().startswith("*"):
                digest.update(line.rstrip().encode() + b"\n")
    return digest.hexdigest()


def parameter_text(blocks: Blocks, origin: str, stamp: str | None = None) -> str:
    corner = blocks.corner
    vdd = corner.vdd

    def numbers(values):
        return " ".join(f"{value:.6g}" for value in values)

    lines = [f"# Generated by horvek/characterise.py ({origin}); do not edit"]
    if stamp:
        lines.append(f"# circuits sha256 {stamp} (circuits/*.sp in name order, each file's name and its netlist "
                     f"lines without comments)")
    lines += [f"corner {corner.name}",
              f"vdd {vdd:g}",
              f"temp {corner.temp:g}",
              f"filter_c {blocks.filter_c:.6g}",
              f"reset_pulse {blocks.reset:.6g}",
              f"sense_offset {blocks.sense['sense_offset']:.6g}",
              f"window_early {blocks.sense['window_early']:.6g}",
              f"window_late {blocks.sense['window_late']:.6g}",
              f"bias_tau {blocks.settle:.6g}",
              f"comp_lo {blocks.thresholds['comp_lo']:.6g}",
              f"comp_hi {blocks.thresholds['comp_hi']:.6g}",
              f"ladder {numbers(blocks.pump['ladder'])}",
              f"vgrid {numbers(GRID * vdd)}"]
    if len(blocks.bands) < 16:
        lines.append(f"bands {' '.join(str(band) for band in blocks.bands)}")
    for temp in sorted(blocks.tables):
        for band in blocks.bands:
            lines.append(f"delay {temp:g} {band} {numbers(blocks.tables[temp][band])}")
    lines += [f"pgrid {numbers(GRID * vdd)}",
              f"iup {numbers(blocks.pump['iup'])}",
              f"idn {numbers(blocks.pump['idn'])}",
              f"period {PERIOD:g}"]
    return "\n".join(lines) + "\n"


# model harness

def harness(params: Path, *arguments, trace: Path | None = None) -> dict:
    if not HARNESS.is_file():
        raise SimulationError(f"{HARNESS} is missing; build it with 'make -C model'")
    command = [str(HARNESS), "--params", str(params), *[str(argument) for argument in arguments]]
    if trace is not None:
        command += ["--trace", str(trace)]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode != 0:
        raise SimulationError(f"{' '.join(command)} exited {done.returncode}: {done.stderr.strip()}")
    values = {}
    for line in done.stdout.splitlines():
        found = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if not found:
            raise SimulationError(f"harness printed an unparsed line: {line!r}")
        values[found.group(1)] = float(found.group(2))
    return values


def mode_args(frequency: float) -> list:
    return ["--freq-ghz", f"{frequency / 1e9:g}"]


# The step makes the line short, so the model's armed detector pairs the first edges as the
# logic's closing would; a long line opens with one wrong pairing.
BANDWIDTH_STEP = -4e-12
BANDWIDTH_CYCLES = 400
SETTLED_TAIL = 50
FREQUENCIES = (1.6e9, 1.8e9, 2.0e9, 2.2e9, 2.4e9)
# Lock is the later of the logic's locked and the error staying within 1% of T, and the record must
# go on this many cycles after it.
LOCK_RUN = 1500
LOCK_HOLD = 256


def model_figures(params: Path, folder: Path, frequencies=FREQUENCIES) -> dict:
    """Lock from reset and the closed-loop bandwidth at each reference frequency."""
    figures = {}
    for frequency in frequencies:
        tag = f"{frequency / 1e6:.0f}"
        trace = folder / f"reset_{tag}.csv"
        printed = harness(params, *mode_args(frequency), "--cycles", LOCK_RUN, "--from-reset", trace=trace)
        rows = measure.read_trace(trace)
        band = int(rows["band"][-1])
        if int(printed.get("band", band)) != band or int(printed.get("search_fail", 0)) != int(rows["search_fail"][-1]):
            raise SimulationError(f"model at {tag} MHz: the trace and stdout disagree on the band or search_fail")

        # A reference the loop cannot lock to is a result, not a broken run: its lock figure is
        # left unprinted, so its row reads as not met, and the bench says why.
        if rows["search_fail"][-1] or rows["locked"][-1] != 1:
            print(f"no_lock_{tag} = 1")
            print(f"model at {tag} MHz: no lock, {'search_fail' if rows['search_fail'][-1] else 'unlocked'} in band "
                  f"{band} after {rows['locked'].size} cycles")
            continue
        try:
            logic, settled, lock = measure.loop_lock(rows, 1 / frequency, LOCK_HOLD)
        except ValueError as error:
            print(f"no_lock_{tag} = 1")
            print(f"model at {tag} MHz: locked, but the lock cannot be judged: {error}")
            continue
        if int(printed.get("lock_cycle", -1)) != logic:
            raise SimulationError(f"model at {tag} MHz: the harness reports lock at cycle "
                                  f"{printed.get('lock_cycle')}, the trace at {logic}")

        period = 1 / frequency
        start = harness(params, *mode_args(frequency), "--query-vctrl", band, f"{period + BANDWIDTH_STEP:.6e}")["vctrl"]
        trace = folder / f"open_{tag}.csv"
        harness(params, *mode_args(frequency), "--cycles", BANDWIDTH_CYCLES, "--open", band, f"{start:.6f}", trace=trace)
        bandwidth = measure.closed_loop_bandwidth(measure.read_trace(trace)["error_s"], frequency, SETTLED_TAIL)
        figures[frequency] = {"band": band, "lock": lock, "lock_logic": logic, "lock_settled": settled,
                              "bandwidth": bandwidth}
    return figures


# range step while locked
#
# The bench fits the corner's own temperature only, so it has no delay coefficient, and the drift is
# an assumption: 10 ppm of the line's delay a reference cycle, 2% a microsecond at 2.0 GHz. That is
# far faster than a die heats and still slow beside the loop (2 and 50 ppm move the excursion at tt
# by under 1 ps).
RANGE_DRIFT = 10e-6
RANGE_STEP_AFTER = 1000


def range_step_figures(params: Path, folder: Path, frequency: float = 2.0e9) -> dict:
    """A locked loop whose line drifts until a range flag steps the band: the line slowing (range_hi,
    a band down) and quickening (range_lo, a band up)."""
    period = 1 / frequency
    results = {}
    for flag, rate, direction in (("hi", RANGE_DRIFT, -1), ("lo", -RANGE_DRIFT, 1)):
        trace = folder / f"range_step_{flag}.csv"
        try:
            printed = harness(params, *mode_args(frequency), "--cycles", RANGE_STEP_AFTER, "--range-step",
                              f"{rate * 1e6:g}", trace=trace)
            step = measure.range_step(measure.read_trace(trace), period, LOCK_HOLD)
        except (SimulationError, ValueError) as error:
            print(f"range step on range_{flag}: no figure, {error}")
            continue
        if step["band_after"] - step["band_before"] != direction or printed["lost_lock"] or \
                not printed["range_step_seen"] or int(printed["step_cycle"]) != step["step"]:
            raise SimulationError(f"range step on range_{flag}: band {step['band_before']} to {step['band_after']} "
                                  f"at cycle {step['step']}, range_step_seen {printed['range_step_seen']:g}, "
                                  f"lost_lock {printed['lost_lock']:g}, where the harness stepped at cycle "
                                  f"{printed['step_cycle']:g}")
        results[flag] = {**step, "drift": printed["drift_at_step"]}
    return results


def range_step_report(results: dict) -> None:
    for flag, item in results.items():
        report({f"range_step_{flag}_band": item["band_after"],
                f"range_step_{flag}_drift_pct": 100 * item["drift"],
                f"range_step_{flag}_excursion_ps": float(np.max(np.abs(item["excursion"]))) * 1e12,
                f"range_step_{flag}_relock_cycles": item["relock"]})
    if not results:
        return
    worst = max(results.values(), key=lambda item: np.max(np.abs(item["excursion"])))
    print(f"range_step_phases_ps: {' '.join(f'{move * 1e12:.2f}' for move in worst['excursion'])}")
    report({"range_step_excursion_ps": float(np.max(np.abs(worst["excursion"]))) * 1e12,
            "range_step_relock_cycles": max(item["relock"] for item in results.values())})


# comparator offsets
#
# Mean and sigma of each comparator's offset (trip point less its tap) over the mismatch seeds, in V,
# from "Mismatch bench", section "Whole macro mismatched, pump with matched cascode gates" (runs x1 to x3)
COMPARATOR_OFFSETS = {"tt": {"lo": (-5.2e-3, 4.8e-3), "hi": (-2.4e-3, 4.1e-3)},
                      "ss": {"lo": (-4.9e-3, 5.1e-3), "hi": (-2.8e-3, 4.3e-3)},
                      "ff": {"lo": (-5.7e-3, 4.6e-3), "hi": (-1.9e-3, 4.1e-3)}}
OFFSET_SIGMAS = 4
OFFSET_REFERENCES = 9
# bisection of the band's ends, to about 0.01 ps
EDGE_STEPS = 10
EDGE_REACH = 5e-12


@dataclass
class ReferenceRun:
    period: float
    searched: int
    band: int
    steps: int
    vctrl: float
    lock: int | None


def reference_run(params: Path, folder: Path, period: float, offsets: tuple[float, float] | None = None) -> ReferenceRun:
    """From reset at one reference: the band the search keeps, the band and vctrl at the end, the band
    steps after the search, and the lock as loop_lock judges it (None without one)."""
    extra = [] if offsets is None else ["--range-lo-offset", f"{offsets[0]:.6e}", "--range-hi-offset", f"{offsets[1]:.6e}"]
    trace = folder / "reference.csv"
    harness(params, "--freq-ghz", f"{1e-9 / period:.12g}", "--cycles", LOCK_RUN, *extra, "--from-reset", trace=trace)
    rows = measure.read_trace(trace)
    closing = np.flatnonzero(rows["level"] == 2)
    if closing.size == 0:
        return ReferenceRun(period, -1, int(rows["band"][-1]), 0, float(rows["vctrl"][-1]), None)
    bands = rows["band"][closing[0]:]
    try:
        lock = measure.loop_lock(rows, period, LOCK_HOLD)[2]
    except ValueError:
        lock = None
    return ReferenceRun(period, int(bands[0]), int(bands[-1]), int(np.count_nonzero(np.diff(bands))),
                        float(rows["vctrl"][-1]), lock)


def band_edge(params: Path, folder: Path, band: int, inside: float, outside: float) -> float:
    """The reference nearest `outside` at which the search still keeps the band."""
    if reference_run(params, folder, inside).searched != band:
        raise SimulationError(f"comparator offsets: the search does not keep band {band} at {inside * 1e12:.2f} ps")
    if reference_run(params, folder, outside).searched == band:
        raise SimulationError(f"comparator offsets: the search keeps band {band} as far out as {outside * 1e12:.2f} ps")
    for _ in range(EDGE_STEPS):
        middle = 0.5 * (inside + outside)
        if reference_run(params, folder, middle).searched == band:
            inside = middle
        else:
            outside = middle
    return inside


def comparator_offset_figures(blocks: Blocks, params: Path, folder: Path, band: int) -> None:
    """Comparators at 4 sigma of their offsets toward the lock point, over the references that the
    search keeps in the 2.0 GHz band."""
    corner = blocks.corner
    if band + 1 >= 16:
        print(f"comparator offsets: band {band} has no slower neighbour to bound its references")
        return
    if corner.name not in COMPARATOR_OFFSETS:
        print(f"comparator offsets: no mismatch figures for corner {corner.name}")
        return
    vdd = corner.vdd
    (lo_mean, lo_sigma), (hi_mean, hi_sigma) = COMPARATOR_OFFSETS[corner.name]["lo"], COMPARATOR_OFFSETS[corner.name]["hi"]
    trip_lo = WINDOW[0] * vdd + lo_mean + OFFSET_SIGMAS * lo_sigma
    trip_hi = WINDOW[1] * vdd + hi_mean - OFFSET_SIGMAS * hi_sigma
    offsets = (trip_lo - blocks.thresholds["comp_lo"], trip_hi - blocks.thresholds["comp_hi"])

    # the band's references run from its own delay at the search tap to the next band's, less the sense offset
    column = int(np.flatnonzero(np.isclose(GRID, SEARCH_TAP))[0])
    table = blocks.tables[corner.temp]
    fast, slow = (table[band][column] - blocks.sense["sense_offset"],
                  table[band + 1][column] - blocks.sense["sense_offset"])
    middle = 0.5 * (fast + slow)
    fastest = band_edge(params, folder, band, middle, fast - EDGE_REACH)
    slowest = band_edge(params, folder, band, middle, slow + EDGE_REACH)

    runs = []
    for period in np.linspace(fastest, slowest, OFFSET_REFERENCES):
        nominal = reference_run(params, folder, period)
        shifted = reference_run(params, folder, period, offsets)
        runs.append((nominal, shifted))
        print(f"comparator offsets: T {period * 1e12:.3f} ps, search band {shifted.searched}, lock vctrl "
              f"{nominal.vctrl:.4f} V without offsets, with them band {shifted.band} after {shifted.steps} steps, "
              f"lock {'none' if shifted.lock is None else shifted.lock}")
    locked = [shifted for _, shifted in runs if shifted.lock is not None]
    report({"comp_offset_band": band,
            "comp_offset_trip_lo_v": trip_lo,
            "comp_offset_trip_hi_v": trip_hi,
            "comp_offset_fastest_ps": fastest * 1e12,
            "comp_offset_slowest_ps": slowest * 1e12})

    # margins from the lock points without offsets, which must stay in the band
    fast_run, slow_run = runs[0][0], runs[-1][0]
    if all(run.lock is not None and run.steps == 0 and run.band == band for run in (fast_run, slow_run)):
        report({"comp_offset_margin_hi_nominal_mv": (blocks.thresholds["comp_hi"] - fast_run.vctrl) * 1e3,
                "comp_offset_margin_hi_mv": (trip_hi - fast_run.vctrl) * 1e3,
                "comp_offset_margin_lo_mv": (slow_run.vctrl - trip_lo) * 1e3})
    else:
        print(f"comparator offsets: without offsets the band's end references do not both lock in band {band}, "
              f"so no margin is read")
    report({"comp_offset_references": len(runs),
            "comp_offset_locked": len(locked),
            "comp_offset_stepped": sum(shifted.steps > 0 for _, shifted in runs),
            "comp_offset_steps_max": max(shifted.steps for _, shifted in runs)})
    if len(locked) == len(runs):
        report({"comp_offset_lock_cycles_max": max(shifted.lock for shifted in locked)})
    else:
        print(f"comparator offsets: {len(runs) - len(locked)} of {len(runs)} references do not lock")


# figures

def block_figures(blocks: Blocks, figures: dict) -> dict:
    corner = blocks.corner
    vdd = corner.vdd
    band = figures[2.0e9]["band"]
    table = blocks.tables[corner.temp][band]
    lock = crossing(table, PERIOD)
    slope = np.gradient(table, GRID * vdd)
    kdl = -float(np.interp(lock, GRID, slope))
    iup = float(np.interp(lock, GRID, blocks.pump["iup"]))
    idn = float(np.interp(lock, GRID, blocks.pump["idn"]))
    inside = (GRID >= WINDOW[0] - 1e-9) & (GRID <= WINDOW[1] + 1e-9)
    mismatch = 200 * np.abs(blocks.pump["iup"] - blocks.pump["idn"]) / (blocks.pump["iup"] + blocks.pump["idn"])
    weight = blocks.weights[corner.temp][0]
    return {
        "reset_pulse_ps": blocks.reset * 1e12,
        "sense_offset_ps": blocks.sense["sense_offset"] * 1e12,
        "window_early_ps": blocks.sense["window_early"] * 1e12,
        "window_late_ps": blocks.sense["window_late"] * 1e12,
        "comp_lo_frac": blocks.thresholds["comp_lo"] / vdd,
        "comp_hi_frac": blocks.thresholds["comp_hi"] / vdd,
        "ladder_search_frac": blocks.pump["ladder"][3] / vdd,
        "filter_c_ff": blocks.filter_c * 1e15,
        "vctrl_lock_frac": lock,
        "kdl_ps_per_mv": kdl * 1e12 * 1e-3,
        "pump_up_ua": iup * 1e6,
        "pump_dn_ua": idn * 1e6,
        "pump_mismatch_pct": float(mismatch[inside].max()),
        "gain_per_cycle": iup * kdl / blocks.filter_c,
        "bias_weight_vbn": weight,
        "table_check_ps": blocks.check * 1e12,
        "table_extended_points": sum(run.extended for run in blocks.runs.values()),
        "bias_settle_ps": blocks.settle * 1e12,
    }


def report(values: dict) -> None:
    for name, value in values.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


def cpu_seconds() -> float:
    return sum(getattr(resource.getrusage(who), part) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)
               for part in ("ru_utime", "ru_stime"))


# The model bench ramps bands 0 to 12 first. In the CI run of commit 848f58b no model read a slower
# band at tt or ss (band_1600 was 12 and 9), and at ff the 1.6 GHz search reads bands 13 to 15,
# which are then ramped one by one. The slow bands take the longest ramps.
MODEL_BANDS = 13


def model_bench(corner: Corner, others: bool = True, search_only: bool = False) -> tuple[Blocks, Path, dict]:
    """The model bench's fit and figures. With search_only the fit has the searched bands alone and the model runs at 2.0 GHz."""
    blocks = characterise(corner, others, search_only, 16 if others or search_only else MODEL_BANDS)
    params = corner.folder / f"params_{corner.name}.txt"
    bench = "agreement" if search_only else "model"
    origin = (f"{bench} bench at {corner.name}; 'signoff sim signoff/horvek.toml {bench} --corner {corner.name}' "
              f"writes it into the run folder")

    # A model that reads a band without a table gets that band ramped, and runs again
    while True:
        params.write_text(parameter_text(blocks, origin))
        try:
            figures = model_figures(params, corner.folder / "model", (2.0e9,) if search_only else FREQUENCIES)
            break
        except SimulationError as error:
            wanted = re.search(r"no delay table for band (\d+)", str(error))
            if wanted is None or blocks.ramp_more is None:
                raise
            blocks.ramp_more(int(wanted.group(1)))
    if search_only:
        report({"fit_bands": len(blocks.bands)})
    if not figures:
        raise SimulationError("the model locks at none of the reference frequencies")
    for name, frequency in (("lock_cycles", 2.0e9), ("lock_cycles_1600", 1.6e9), ("lock_cycles_2400", 2.4e9)):
        if frequency in figures:
            report({name: figures[frequency]["lock"],
                    f"{name}_logic": figures[frequency]["lock_logic"],
                    f"{name}_settled": figures[frequency]["lock_settled"]})
    if 2.0e9 in figures:
        report({"bandwidth_mhz": figures[2.0e9]["bandwidth"] / 1e6})
    if not search_only:
        report({"bandwidth_min_mhz": min(item["bandwidth"] for item in figures.values()) / 1e6,
                "bandwidth_max_mhz": max(item["bandwidth"] for item in figures.values()) / 1e6,
                "bandwidth_frequencies": len(figures)})
    for frequency, item in figures.items():
        report({f"band_{frequency / 1e6:.0f}": item["band"],
                f"bandwidth_{frequency / 1e6:.0f}_mhz": item["bandwidth"] / 1e6})
    if 2.0e9 not in figures:
        raise SimulationError("the model does not lock at 2.0 GHz, so there is no lock point for the block figures")
    report(block_figures(blocks, figures))
    if not search_only:
        range_step_report(range_step_figures(params, corner.folder / "model"))
        comparator_offset_figures(blocks, params, corner.folder / "model", figures[2.0e9]["band"])
    return blocks, params, figures


# agreement run
#
# The armed detector takes the first reference edge after the enabling tap 8 edge only if that
# edge leads it by more than about 40 ps (tt). From a line 25 ps off T it would skip it and pump a
# whole period, so the run closes the loop as the logic does: the detector is armed while preset
# holds the pump off and vctrl on the search tap, and preset is then released. The reference period
# is chosen so that the model's line at the search tap is 25 ps short of it, which makes the tap
# the model's lock voltage offset by 25 ps of delay.

AGREEMENT_STEP = 25e-12
# The transistor run is as long as the model needs to settle with twice the margin that the
# comparison asks for (its last 8 cycles within 1% of the step), in steps of 8 cycles. The slow
# loop at ss needs all 48, tt 32 and ff 24.
AGREEMENT_CYCLES = 48
AGREEMENT_FEWEST = 24
AGREEMENT_TAIL = 8
AGREEMENT_MARGIN = 0.01
AGREEMENT_STEP_TIME = 2.5e-12
RUN_IN = 4
SEARCH_LEVEL = 3


def compared_cycles(model) -> int:
    """Fewest cycles, AGREEMENT_FEWEST to AGREEMENT_CYCLES in steps of the tail, over which the model has settled."""
    model = np.asarray(model, dtype=float)
    if model.size < AGREEMENT_CYCLES:
        raise SimulationError(f"agreement: the model trace has {model.size} rows, {AGREEMENT_CYCLES} expected")
    if not np.all(np.isfinite(model)) or model[0] == 0:
        raise SimulationError("agreement: the model trace has no step or a value that is not a number")
    for count in range(AGREEMENT_FEWEST, AGREEMENT_CYCLES + 1, AGREEMENT_TAIL):
        try:
            measure.settled_response(model[:count], AGREEMENT_TAIL, quiet=AGREEMENT_MARGIN)
        except ValueError:
            continue
        return count
    return AGREEMENT_CYCLES


def agreement_deck(corner: Corner, band: int, period: float, name: str,
                   cycles: int = AGREEMENT_CYCLES) -> tuple[str, float]:
    """The whole macro, preset to the search tap and armed, then released with the pump on."""
    arm = loopbench.FIRST_EDGE + 0.5 * period
    release = loopbench.FIRST_EDGE + (RUN_IN + 0.8) * period
    # the last compared edge leaves the line about a period after release plus the compared cycles
    stop = loopbench.FIRST_EDGE + (RUN_IN + cycles + 2) * period
    taps = " ".join(f"v(xdut.xline.tap{k})" for k in range(9))
    title = f"Horvek agreement run, band {band}, period {period * 1e12:.2f} ps"
    netlist = loopbench.macro_netlist(title, corner.header, corner.netlist, corner.vdd, band, period, SEARCH_LEVEL,
                                      arm, release)
    text = f"""{netlist}
.control
set wr_vecnames
set wr_singlescale
tran {AGREEMENT_STEP_TIME:g} {stop:g} 0 {AGREEMENT_STEP_TIME:g}
wrdata {name}.dat v(xdut.buf0) v(phase8) {taps} v(xdut.vctrl)
.endc
.end
"""
    return text, release


def transistor_errors(corner: Corner, folder: Path, band: int, period: float,
                      cycles: int = AGREEMENT_CYCLES) -> tuple[np.ndarray, np.ndarray]:
    """Error of every pairing after the release, tap 8 of launch n against buffered tap 0 of launch n + 1."""
    name = "agreement"
    text, release = agreement_deck(corner, band, period, name, cycles)
    simulate(folder, name, text)
    taps = [f"v(xdut.xline.tap{k})" for k in range(9)]
    t, waves = measure.read_ngspice_wrdata(folder / f"{name}.dat", ["v(xdut.buf0)", "v(phase8)", *taps, "v(xdut.vctrl)"])
    edges = {node: measure.edge_times(t, waves[node], corner.vdd, "rise") for node in ["v(xdut.buf0)", "v(phase8)", *taps]}
    passing = measure.follow_edges([edges[tap] for tap in taps] + [edges["v(phase8)"]], 0.6 * PERIOD)
    launch = measure.follow_edges([edges["v(xdut.xline.tap0)"], edges["v(xdut.buf0)"]], 0.6 * PERIOD)[:, 1]

    # cycle 0 is the first pairing that the released pump acts on, as row 0 of the model
    after = np.flatnonzero(passing[:, 9] > release + 20e-12)
    if after.size == 0:
        raise SimulationError("agreement: no phase8 edge after the release")
    span = slice(int(after[0]), int(after[0]) + cycles)
    arrive, launched = passing[span, 9], launch[span]
    if arrive.size < cycles or not np.all(np.isfinite(arrive)) or not np.all(np.isfinite(launched)):
        raise SimulationError(f"agreement: fewer than {cycles} whole edges after the release")
    vctrl = np.interp(launched, t, waves["v(xdut.vctrl)"])
    return arrive - launched - period, vctrl


def agreement_bench(corner: Corner) -> None:
    blocks, params, figures = model_bench(corner, others=False, search_only=True)
    band = figures[2.0e9]["band"]
    tap = blocks.pump["ladder"][SEARCH_LEVEL]
    probe = corner.folder / "model" / "search_tap.csv"
    harness(params, "--cycles", 2, "--open", band, f"{tap:.6f}", trace=probe)
    period = float(measure.read_trace(probe)["delay_s"][0]) + AGREEMENT_STEP
    frequency = 1 / period

    trace = corner.folder / "model" / "agreement.csv"
    harness(params, *mode_args(frequency), "--cycles", AGREEMENT_CYCLES, "--open", band, f"{tap:.6f}", trace=trace)
    model = measure.read_trace(trace)["error_s"]
    if model.size != AGREEMENT_CYCLES:
        raise SimulationError(f"agreement: the model trace has {model.size} rows, {AGREEMENT_CYCLES} expected")
    cycles = compared_cycles(model)
    model = model[:cycles]
    transistors, vctrl = transistor_errors(corner, corner.folder / "worker0", band, period, cycles)
    np.savetxt(corner.folder / "agreement_errors.csv", np.c_[np.arange(cycles), model, transistors, vctrl],
               delimiter=",", header="cycle,model_error_s,transistor_error_s,transistor_vctrl_v", comments="")

    report({"agreement_band": band,
            "agreement_cycles": cycles,
            "agreement_freq_ghz": frequency / 1e9,
            "agreement_tap_v": tap,
            "transistor_release_v": float(vctrl[0]),
            "model_opening_ps": model[0] * 1e12,
            "transistor_opening_ps": transistors[0] * 1e12,
            "model_final_ps": model[-AGREEMENT_TAIL:].mean() * 1e12,
            "transistor_final_ps": transistors[-AGREEMENT_TAIL:].mean() * 1e12})
    for label, errors in (("model", model), ("transistor", transistors)):
        ratios = measure.decay_ratios(errors, AGREEMENT_TAIL)
        print(f"{label}_ratios: {' '.join(f'{ratio:.3f}' for ratio in ratios)}")
        report({f"{label}_ratio_mean": float(np.mean(ratios))})
    report({"step_error_pct": measure.step_difference(model, transistors, AGREEMENT_STEP, AGREEMENT_TAIL)})


def main() -> None:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["model", "agreement", "fit"])
    parser.add_argument("--out", type=Path, help="with fit: where the parameter file goes")
    args = parser.parse_args()
    if (args.bench == "fit") != (args.out is not None):
        parser.error("--out goes with fit, and fit needs --out")
    corner = environment()
    corner.folder.mkdir(parents=True, exist_ok=True)
    (corner.folder / "model").mkdir(exist_ok=True)
    try:
        if args.bench == "fit":
            # stamped with the circuits as they were when the fit began
            stamp = circuits_hash()
            blocks = characterise(corner)
            origin = (f"at {corner.name}; make it again with 'python3 -m horvek.characterise fit --out {args.out}' "
                      f"in the environment of a signoff run at {corner.name}")
            args.out.write_text(parameter_text(blocks, origin, stamp))
        elif args.bench == "model":
            # no figure of the bench reads the 0 C and 105 C tables, which only fit writes for the rtl bench
            model_bench(corner, others=False)
        else:
            agreement_bench(corner)
    except (SimulationError, ValueError) as error:
        sys.exit(f"characterise: {error}")
    report({"cpu_s": cpu_seconds()})


if __name__ == "__main__":
    main()
