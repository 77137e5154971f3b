"""Random-jitter estimate of the locked loop from .noise sources and kicked-line sensitivities."""

from __future__ import annotations

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy import integrate

from horvek import characterise, loopbench, measure
from horvek.characterise import SimulationError

ROOT = Path(__file__).resolve().parent.parent
PERIOD = 500e-12
FREF = 1 / PERIOD
BAND = (1e6, 1e9)
# stage whose nodes are kicked and whose devices give the noise; every stage is the same cell
STAGE = 4
# stages between tap 0 and tap 8, which the loop sees; stage 0 sits in front of both compared taps
LOOP_STAGES = 8
FRONT_STAGES = 1

# operating point
LINE_STEP = 4.7e-12
VCTRL_START = 0.52
VCTRL_TOLERANCE = 1e-12
VCTRL_RUNS = 5

# Kicks. 2.4 ps is 208 steps a cycle and does not divide the period, which stalls trap at a
# reference edge. 0.4 fC is about 3% of the charge a stage node swings.
KICK_STEP = 2.4e-12
KICK_CHARGE = 0.4e-15
KICK_RISE = 1e-12
KICK_FLAT = 1e-12
WARM_CYCLES = 4
GROUP = 5
# offsets from the node's own half-swing crossing; the last lands in the other half cycle
OFFSETS = np.array([-90, -55, -35, -20, -8, 4, 16, 30, 60, 200]) * 1e-12
NODES = {"mid": (f"v(xline.xs{STAGE}.mid)", "fall"), "out": (f"v(xline.tap{STAGE})", "rise")}
STAGE_INPUT = f"v(xline.tap{STAGE - 1})"
PROBES = ["v(buf0)", "v(phase8)", STAGE_INPUT, *[probe for probe, _ in NODES.values()], "v(xline.vbn)",
          "v(xline.vbp)"]

# .noise sweep
NOISE_SWEEP = "dec 5 1e5 1e10"
WHITE_TOP = 1e9
GRID_POINTS = 301

ESTIMATE = ("an estimate from .noise at bias points of the locked cycle and kicked-line sensitivities; "
            "ngspice has no periodic noise analysis and its devices are silent in transient")


# measurement

def node_sensitivity(delays, schedule, charge: float) -> dict[str, tuple[np.ndarray, np.ndarray]]:
    """Delay shift per injected charge (s/C) of every kick, against its time from the node's crossing.

    delays holds one line delay per cycle, NaN where a cycle gave none. schedule holds (cycle, node,
    tau) for every kick and (cycle, None, 0) for every unkicked baseline cycle. The baseline is
    interpolated over the cycle index, so a slow drift of the line cancels.
    """
    delays = np.asarray(delays, dtype=float)
    charge = float(charge)
    if charge == 0 or not np.isfinite(charge):
        raise ValueError(f"kick charge {charge} is not usable")
    base = sorted(cycle for cycle, node, _ in schedule if node is None)
    if len(base) < 2:
        raise ValueError(f"{len(base)} baseline cycles, at least 2 needed")
    for cycle, node, _ in schedule:
        if not 0 <= cycle < delays.size or not np.isfinite(delays[cycle]):
            raise ValueError(f"cycle {cycle} ({node or 'baseline'}) has no delay")
    reference = np.interp(np.arange(delays.size), base, delays[base])
    points: dict[str, list] = {}
    for cycle, node, tau in schedule:
        if node is None:
            continue
        if not base[0] <= cycle <= base[-1]:
            raise ValueError(f"kick in cycle {cycle} lies outside the baseline cycles {base[0]} to {base[-1]}")
        points.setdefault(node, []).append((tau, (delays[cycle] - reference[cycle]) / charge))
    result = {}
    for node, pairs in points.items():
        pairs.sort()
        tau = np.array([pair[0] for pair in pairs])
        if np.any(np.diff(tau) <= 0):
            raise ValueError(f"two kicks of {node} at one time")
        result[node] = (tau, np.array([pair[1] for pair in pairs]))
    return result


def split_psd(frequency, psd) -> tuple[float, np.ndarray]:
    """White level and the flicker part above it.

    The white level is the lowest value up to WHITE_TOP. Above it the node capacitances inside a
    cascode or a stack roll the short-circuit current off (the pump's falls five times by 10 GHz),
    which is not a property of the sources.
    """
    frequency = np.asarray(frequency, dtype=float)
    psd = np.asarray(psd, dtype=float)
    if frequency.size < 3 or frequency.size != psd.size:
        raise ValueError("a noise spectrum needs at least three points and one value a frequency")
    if np.any(np.diff(frequency) <= 0) or not np.all(np.isfinite(psd)) or np.any(psd < 0):
        raise ValueError("a noise spectrum needs rising frequencies and finite non-negative values")
    below = frequency <= WHITE_TOP * (1 + 1e-9)
    if np.count_nonzero(below) < 2:
        raise ValueError(f"a noise spectrum needs two points up to {WHITE_TOP:g} Hz")
    white = float(psd[below].min())
    return white, np.clip(psd - white, 0, None)


def white_variance(tau, gamma, white) -> float:
    """Variance (s^2) of one edge from white noise currents of one-sided level white(tau) (A^2/Hz)."""
    return float(0.5 * np.trapezoid(np.asarray(gamma) ** 2 * np.asarray(white), tau))


def flicker_psd(tau, gamma, flicker) -> np.ndarray:
    """One-sided PSD (s^2/Hz) of the edge time from flicker currents flicker[tau, f] (A^2/Hz).

    Flicker moves slowly against a cycle, so each device's noise is taken as one current scaled by
    its bias through the transition, and the amplitudes add before squaring.
    """
    gamma = np.asarray(gamma, dtype=float)
    return np.trapezoid(gamma[:, None] * np.sqrt(np.asarray(flicker)), tau, axis=0) ** 2


def bias_coupling(tau, gamma, transfer) -> float:
    """Delay shift per volt on a bias line (s/V), from the node current per volt along the transition."""
    return float(np.trapezoid(np.asarray(gamma) * np.asarray(transfer), tau))


def loop_gain(current: float, kdl: float, capacitance: float) -> float:
    gain = current * kdl / capacitance
    if not 0 < gain < 1:
        raise ValueError(f"loop gain per cycle {gain:.3f} is outside 0 to 1")
    return gain


def bandwidth(gain: float, reference: float) -> float:
    """-3 dB frequency of the first-order loop, in Hz."""
    return -np.log(1 - gain) * reference / (2 * np.pi)


def error_response(frequency, gain: float, reference: float) -> np.ndarray:
    """X/D of the loop for a delay disturbance d on the line, x = d + c, c' = c - g x."""
    z = np.exp(2j * np.pi * np.asarray(frequency) / reference)
    return (z - 1) / (z - 1 + gain)


def highpass(frequency, gain: float, reference: float) -> np.ndarray:
    return np.abs(error_response(frequency, gain, reference)) ** 2


def flight_average(frequency, reference: float, stages: int = LOOP_STAGES) -> np.ndarray:
    """Transfer from a bias-line voltage to the line delay, per stage, as the edge meets it stage by stage.

    The edge passes stage k (1 to stages) k / stages of a period after tap 0, so a fast bias wobble
    partly averages out along the line.
    """
    passing = np.arange(1, stages + 1) / (stages * reference)
    return np.mean(np.exp(2j * np.pi * np.asarray(frequency, dtype=float)[:, None] * passing), axis=1)


def lowpass(frequency, gain: float, reference: float) -> np.ndarray:
    """|X/U|^2 of the loop for a delay step u added to the control each cycle, c' = c - g x + u."""
    z = np.exp(2j * np.pi * np.asarray(frequency) / reference)
    return 1 / np.abs(z - 1 + gain) ** 2


def pump_charge_psd(frequency, spectrum_on, spectrum_off, on_time: float, period: float) -> np.ndarray:
    """One-sided PSD (C^2/Hz) of the charge the pump adds each cycle, from its current noise on and off."""
    if not 0 < on_time < period:
        raise ValueError(f"pump on time {on_time} outside 0 to the period")
    total = np.zeros(np.asarray(frequency).size)
    for (points, psd), window in ((spectrum_on, on_time), (spectrum_off, period - on_time)):
        white, flicker = split_psd(points, psd)
        total += window ** 2 * log_interp(frequency, points, flicker) + window * period * white
    return total


def log_interp(frequency, points, values) -> np.ndarray:
    points = np.asarray(points, dtype=float)
    frequency = np.asarray(frequency, dtype=float)
    if frequency.min() < points[0] * (1 - 1e-9) or frequency.max() > points[-1] * (1 + 1e-9):
        raise ValueError(f"the spectrum covers {points[0]:g} to {points[-1]:g} Hz, not {frequency.min():g} to "
                         f"{frequency.max():g} Hz")
    return np.interp(np.log(frequency), np.log(points), np.asarray(values, dtype=float))


def rms_in_band(frequency, psd, low: float, high: float) -> float:
    """Square root of a one-sided PSD integrated from low to high.

    We integrate over log frequency, where a flicker part is flat and a white part is smooth, so
    Simpson's rule holds both on the bench's grid of 100 points a decade.
    """
    frequency = np.asarray(frequency, dtype=float)
    psd = np.asarray(psd, dtype=float)
    if frequency.size < 2 or frequency[0] > low * (1 + 1e-9) or frequency[-1] < high * (1 - 1e-9):
        raise ValueError(f"the spectrum does not span {low:g} to {high:g} Hz")
    if not np.all(np.isfinite(psd)) or np.any(psd < 0):
        raise ValueError("the spectrum holds a negative or non-finite value")
    inside = (frequency > low) & (frequency < high)
    points = np.r_[low, frequency[inside], high]
    values = np.interp(points, frequency, psd)
    return float(np.sqrt(integrate.simpson(values * points, x=np.log(points))))


def read_spectrum(path) -> tuple[np.ndarray, np.ndarray]:
    """One .noise output spectrum (wrdata of onoise_spectrum), returned as a PSD in V^2/Hz."""
    frequency, columns = measure.read_ngspice_wrdata(path, ["onoise_spectrum"])
    density = columns["onoise_spectrum"]
    if frequency.size < 3 or np.any(np.diff(frequency) <= 0) or np.any(density < 0):
        raise ValueError(f"{path}: not a noise spectrum")
    return frequency, density ** 2


# decks

def band_pins(band: int, vdd: float) -> str:
    return "\n".join(f"vb{bit} b{bit} 0 {vdd * ((band >> bit) & 1):g}" for bit in range(4))


def line_deck(corner, band: int, fraction: float, step: float, cycles: int, name: str, kicks: str = "") -> str:
    stop = 100e-12 + cycles * PERIOD + 1.3 * PERIOD
    return f"""* Horvek noise: running line, band {band}, vctrl {fraction:.5f} vdd
{loopbench.line_head(corner.header, corner.netlist)}
.param vc={fraction:.6f} tref={PERIOD:g} {loopbench.band_params(band)}
.include "{ROOT}/circuits/horvek_dummies.sp"

* detector loads on buf0 and phase8, as the macro has them
{characterise.detector_loads()}
{kicks}
.control
set wr_vecnames
set wr_singlescale
save {" ".join(PROBES)}
tran {step:g} {stop:g} 0 {step:g}
wrdata {name}.dat {" ".join(PROBES)}
.endc
.end
"""


@dataclass
class LineRecord:
    delay: np.ndarray
    crossings: dict
    t: np.ndarray
    waves: dict


def read_line(path: Path, vdd: float, cycles: int) -> LineRecord:
    """Delay and node crossings of every launched edge, relative to its reference edge."""
    t, waves = measure.read_ngspice_wrdata(path, PROBES)
    lists = [measure.edge_times(t, waves["v(buf0)"], vdd, "rise"),
             measure.edge_times(t, waves[STAGE_INPUT], vdd, "rise"),
             *[measure.edge_times(t, waves[probe], vdd, edge) for probe, edge in NODES.values()],
             measure.edge_times(t, waves["v(phase8)"], vdd, "rise")]
    # a long trial line has its phase8 edge over half a period after tap 4
    followed = measure.follow_edges(lists, 0.9 * PERIOD)
    starts = 100e-12 + PERIOD * np.arange(cycles)
    rows = np.full((cycles, followed.shape[1]), np.nan)
    for row in followed:
        cycle = int((row[0] - 100e-12) // PERIOD)
        if 0 <= cycle < cycles:
            rows[cycle] = row
    names = ["buf0", "input", *NODES, "phase8"]
    crossings = {name: rows[:, k] - starts for k, name in enumerate(names)}
    return LineRecord(rows[:, -1] - rows[:, 0], crossings, t, waves)


def line_delay(corner, folder: Path, band: int, fraction: float, index: int) -> LineRecord:
    name = f"line_{index}"
    characterise.simulate(folder, name, line_deck(corner, band, fraction, LINE_STEP, 6, name))
    record = read_line(folder / f"{name}.dat", corner.vdd, 6)
    if not np.isfinite(record.delay[5]):
        raise SimulationError(f"{name}: no delay for the sixth edge")
    return record


def closest_pair(tried, target: float) -> tuple[tuple[float, float], tuple[float, float]]:
    """The two (vctrl, delay) trials whose delays lie closest to the target."""
    if len(tried) < 2:
        raise ValueError(f"{len(tried)} trials, two needed")
    first, second = sorted(tried, key=lambda pair: (abs(pair[1] - target), pair[0]))[:2]
    if first[0] == second[0] or first[1] == second[1]:
        raise ValueError("the two closest trials share a vctrl or a delay")
    return first, second


def secant(tried, target: float) -> float:
    """vctrl at which the line through the two closest trials reaches the target delay."""
    (low, d_low), (high, d_high) = closest_pair(tried, target)
    return low + (target - d_low) * (high - low) / (d_high - d_low)


def delay_gain(tried, target: float, vdd: float) -> float:
    """-dD/dvctrl (s/V) from the two closest trials, vctrl given as a fraction of vdd."""
    (low, d_low), (high, d_high) = closest_pair(tried, target)
    return -(d_high - d_low) / ((high - low) * vdd)


def lock_point(corner, folder: Path, band: int, searched: float) -> tuple[float, float, LineRecord]:
    """vctrl (fraction of vdd) at which the band's running line delays one period, and the delay gain (s/V).

    The search's own trial of the band at the search tap is the first point.
    """
    tried = [(loopbench.SEARCH_LEVEL, searched)]
    for index in range(VCTRL_RUNS):
        fraction = VCTRL_START if index == 0 else float(np.clip(secant(tried, PERIOD), 0.3, 0.7))
        record = line_delay(corner, folder, band, fraction, index)
        tried.append((fraction, float(record.delay[5])))
        print(f"trial_{index}_vctrl_frac = {fraction:.5f}")
        print(f"trial_{index}_delay_ps = {record.delay[5] * 1e12:.3f}")
        if abs(record.delay[5] - PERIOD) < VCTRL_TOLERANCE:
            break
    else:
        raise SimulationError(f"band {band}: the line does not reach one period within {VCTRL_RUNS} runs")
    kdl = delay_gain(tried, PERIOD, corner.vdd)
    if kdl <= 0:
        raise SimulationError(f"band {band}: the delay does not fall as vctrl rises")
    return fraction, kdl, record


def kick_schedule() -> list:
    """(cycle, node, offset) for every cycle after the warm-up; each group starts with a baseline cycle."""
    kicks = [(node, offset) for offset in OFFSETS for node in NODES]
    schedule, cycle = [], WARM_CYCLES
    while kicks:
        schedule.append((cycle, None, 0.0))
        cycle += 1
        for node, offset in kicks[:GROUP - 1]:
            schedule.append((cycle, node, offset))
            cycle += 1
        kicks = kicks[GROUP - 1:]
    schedule.append((cycle, None, 0.0))
    return schedule


def kick_sources(schedule, crossings: dict) -> tuple[str, dict]:
    """One current source a kicked node, a trapezoid of KICK_CHARGE in every one of its cycles."""
    current = KICK_CHARGE / (KICK_RISE + KICK_FLAT)
    centres = {}
    lines = []
    for node, (probe, _) in NODES.items():
        corners = ["0 0"]
        for cycle, kicked, offset in schedule:
            if kicked != node:
                continue
            centre = 100e-12 + cycle * PERIOD + crossings[node] + offset
            start = centre - KICK_RISE - KICK_FLAT / 2
            # corners to 1 fs, so rounding leaves the 2 ps pulse's charge alone
            times = start + np.array([0, KICK_RISE, KICK_RISE + KICK_FLAT, 2 * KICK_RISE + KICK_FLAT])
            corners += [f"{time:.12g} {level:g}" for time, level in zip(np.round(times, 15), (0, current, current, 0))]
            centres[cycle] = centre
        net = probe[2:-1]
        lines.append(f"* {KICK_CHARGE * 1e15:g} fC kicks into {net}")
        lines.append(f"Ikick_{node} 0 {net} pwl({' '.join(corners)})")
    return "\n".join(lines), centres


def kick_run(corner, folder: Path, band: int, fraction: float, previous: LineRecord):
    """Sensitivity of the tap 8 delay to charge on the stage's two switching nodes."""
    settled = {node: float(np.nanmean(previous.crossings[node][3:6])) for node in NODES}
    schedule = kick_schedule()
    cycles = schedule[-1][0] + 1
    sources, centres = kick_sources(schedule, settled)
    name = "kicks"
    characterise.simulate(folder, name, line_deck(corner, band, fraction, KICK_STEP, cycles, name, sources))
    record = read_line(folder / f"{name}.dat", corner.vdd, cycles)

    # each kick's time from its node's crossing, read from the baseline cycles around it
    base = [cycle for cycle, node, _ in schedule if node is None]
    timed = []
    for cycle, node, offset in schedule:
        if node is None:
            timed.append((cycle, None, 0.0))
            continue
        crossing = np.interp(cycle, base, record.crossings[node][base])
        timed.append((cycle, node, centres[cycle] - (100e-12 + cycle * PERIOD + crossing)))
    sensitivity = node_sensitivity(record.delay, timed, KICK_CHARGE)
    return sensitivity, record, base


# At a few held points the model's operating point is not physical (26 MA through vmid at ss and
# 105 C, with the input at 0.6147 V), so its noise would be meaningless. Moving the input by 1 mV,
# a thousandth of the edge, finds the physical point; a point still over the limit fails the bench.
HELD_LIMIT = 1e-2
NUDGE = 1e-3


def stage_deck(corner, band: int, bias: tuple[float, float], points: list, operating_points: bool = False) -> str:
    """One stage with its input and both switching nodes held at each bias point of the transition.

    With operating_points, the deck only solves each point and prints the current its sources hold.
    """
    vdd = corner.vdd
    runs = []
    for index, (node, levels) in enumerate(points):
        if operating_points:
            runs.append(f"""alter vin dc = {levels[0]:.6f}
alter vmid dc = {levels[1]:.6f}
alter vout dc = {levels[2]:.6f}
op
let held = abs(i(vmid)) + abs(i(vout))
echo held_{index} = $&held""")
            continue
        probe = "vmid" if node == "mid" else "vout"
        runs.append(f"""alter vin dc = {levels[0]:.6f}
alter vmid dc = {levels[1]:.6f}
alter vout dc = {levels[2]:.6f}
noise v(s{node}) vin {NOISE_SWEEP}
setplot noise{2 * index + 1}
wrdata stage_{index}.dat onoise_spectrum
alter @vbn[acmag] = 1
ac lin 1 1e6 1e6
let coupling = real(i({probe}))
echo gn_{index} = $&coupling
alter @vbn[acmag] = 0
alter @vbp[acmag] = 1
ac lin 1 1e6 1e6
let coupling = real(i({probe}))
echo gp_{index} = $&coupling
alter @vbp[acmag] = 0""")
    return f"""* Horvek noise: stage {STAGE} at bias points of its transition
.include "{corner.header}"
.include "{corner.netlist}"
.option rshunt=1e10
vdd vdd 0 {vdd}
{band_pins(band, vdd)}
* bias lines as in the running line; their own noise is taken from the bias deck
vbn vbn 0 dc {bias[0]:.6f} ac 0
vbp vbp 0 dc {bias[1]:.6f} ac 0
vin in 0 dc 0 ac 0
vmid xst.mid 0 dc 0
vout out 0 dc 0
Xst in out b0 b1 b2 b3 vbn vbp vdd 0 horvek_stage
* noiseless read-out of the current each held node takes, 1 V per A
Hmid smid 0 vmid 1
Hout sout 0 vout 1
.control
set wr_vecnames
set wr_singlescale
{chr(10).join(runs)}
.endc
.end
"""


def held_currents(corner, folder: Path, name: str, band: int, bias, points: list) -> list[float]:
    log = characterise.simulate(folder, name, stage_deck(corner, band, bias, points, operating_points=True))
    return [characterise.figure(log, f"held_{index}", name) for index in range(len(points))]


def physical_points(corner, folder: Path, band: int, bias, points: list) -> list:
    """The bias points, each moved by NUDGE at its input where the first solution is not physical."""
    held = held_currents(corner, folder, "stage_op", band, bias, points)
    if all(current <= HELD_LIMIT for current in held):
        return points
    moved = [(node, [levels[0] + NUDGE, *levels[1:]]) if current > HELD_LIMIT else (node, levels)
             for (node, levels), current in zip(points, held)]
    for index, current in enumerate(held_currents(corner, folder, "stage_op_moved", band, bias, moved)):
        if not current <= HELD_LIMIT:
            raise SimulationError(f"stage_op_moved: bias point {index} holds {current:g} A in its sources, "
                                  "not a physical operating point")
    print(f"stage_points_moved = {sum(current > HELD_LIMIT for current in held)}")
    return moved


def stage_noise(corner, folder: Path, band: int, record: LineRecord, base: list, sensitivity: dict):
    """Node current noise and bias coupling at every kick's point of the transition."""
    t = record.t
    waves = record.waves
    bias = (float(np.mean(waves["v(xline.vbn)"][t > 2e-9])), float(np.mean(waves["v(xline.vbp)"][t > 2e-9])))
    points = []
    for node in NODES:
        crossing = float(np.nanmean(record.crossings[node][base]))
        for tau in sensitivity[node][0]:
            levels = []
            for probe in (STAGE_INPUT, NODES["mid"][0], NODES["out"][0]):
                samples = [np.interp(100e-12 + cycle * PERIOD + crossing + tau, t, waves[probe]) for cycle in base]
                levels.append(float(np.mean(samples)))
            points.append((node, levels))
    points = physical_points(corner, folder, band, bias, points)
    log = characterise.simulate(folder, "stage_noise", stage_deck(corner, band, bias, points))
    result = {node: {"psd": [], "gn": [], "gp": []} for node in NODES}
    for index, (node, _) in enumerate(points):
        frequency, psd = read_spectrum(folder / f"stage_{index}.dat")
        result[node]["psd"].append(psd)
        result[node]["gn"].append(characterise.figure(log, f"gn_{index}", "stage_noise"))
        result[node]["gp"].append(characterise.figure(log, f"gp_{index}", "stage_noise"))
    for node in NODES:
        result[node] = {key: np.array(value) for key, value in result[node].items()}
    return frequency, result, bias


def bias_deck(corner, band: int, fraction: float, coupling: tuple[float, float]) -> str:
    return f"""* Horvek noise: bias lines of the static line at vctrl {fraction:.5f} vdd
{loopbench.line_head(corner.header, corner.netlist)}
.param vc={fraction:.6f} {loopbench.band_params(band)}
* noiseless weighted sum of the two lines, in ps of one stage's delay per volt
Ecn cn 0 xline.vbn 0 {coupling[0] * 1e12:.6e}
Ecomb comb cn xline.vbp 0 {coupling[1] * 1e12:.6e}
.control
set wr_vecnames
set wr_singlescale
* the fixture's vctrl source has no ac value, which noise needs on its input source
alter @vc[acmag] = 1
noise v(comb) vc {NOISE_SWEEP}
setplot noise1
wrdata bias.dat onoise_spectrum
ac lin 1 1e6 1e6
let gain = real(v(comb))
echo stage_ps_per_v = $&gain
.endc
.end
"""


def pump_deck(corner, vctrl: float) -> str:
    vdd = corner.vdd
    return f"""* Horvek noise: pump output current at vctrl {vctrl:.4f} V
.include "{corner.header}"
.include "{corner.netlist}"
.option rshunt=1e10
vdd vdd 0 {vdd}
Xbmr nbias vdd 0 horvek_bmr
vup up 0 dc 0 ac 0
vdn dn 0 dc 0
vpre preset 0 0
vl0 level0 0 0
vl1 level1 0 0
vctl vctrl 0 dc {vctrl:.6f}
Xpump up dn nbias preset level0 level1 vctrl ref_lo ref_hi vdd 0 horvek_pump
Cw_nbias nbias 0 {{cwire}}
* noiseless read-out of the pump's output current, 1 V per A
Hq sq 0 vctl 1
.control
set wr_vecnames
set wr_singlescale
noise v(sq) vup {NOISE_SWEEP}
setplot noise1
wrdata pump_off.dat onoise_spectrum
alter vup dc = {vdd:g}
op
let current = i(vctl)
echo iup = $&current
alter vdn dc = {vdd:g}
noise v(sq) vup {NOISE_SWEEP}
setplot noise3
wrdata pump_on.dat onoise_spectrum
alter vup dc = 0
op
let current = -i(vctl)
echo idn = $&current
.endc
.end
"""


# bench

def estimate(corner) -> dict:
    folder = corner.folder / "noise"
    folder.mkdir(parents=True, exist_ok=True)
    vdd = corner.vdd

    band, trials = loopbench.search(folder, corner.header, corner.netlist, vdd)
    for trial, delay in trials:
        print(f"search_band{trial}_ps = {delay * 1e12:.2f}")
    searched = [delay for trial, delay in trials if trial == band]
    if not searched:
        raise SimulationError(f"the search kept band {band} without a trial of it")
    fraction, kdl, record = lock_point(corner, folder, band, searched[-1])

    sensitivity, kicked, base = kick_run(corner, folder, band, fraction, record)
    frequency, currents, bias = stage_noise(corner, folder, band, kicked, base, sensitivity)

    # one stage: white variance, flicker PSD and bias coupling summed over its two nodes
    variance, flicker, coupling = 0.0, np.zeros(frequency.size), np.zeros(2)
    for node, (tau, gamma) in sensitivity.items():
        parts = [split_psd(frequency, psd) for psd in currents[node]["psd"]]
        variance += white_variance(tau, gamma, [part[0] for part in parts])
        flicker += flicker_psd(tau, gamma, [part[1] for part in parts])
        coupling += [bias_coupling(tau, gamma, currents[node]["gn"]), bias_coupling(tau, gamma, currents[node]["gp"])]

    log = characterise.simulate(folder, "bias_noise", bias_deck(corner, band, fraction, tuple(coupling)))
    bias_frequency, bias_psd = read_spectrum(folder / "bias.dat")
    # the sum is in ps
    bias_psd = bias_psd * 1e-24
    kdl_isf = -LOOP_STAGES * characterise.figure(log, "stage_ps_per_v", "bias_noise") * 1e-12

    log = characterise.simulate(folder, "pump_noise", pump_deck(corner, fraction * vdd))
    current = 0.5 * (characterise.figure(log, "iup", "pump_noise") + characterise.figure(log, "idn", "pump_noise"))
    pump_on = read_spectrum(folder / "pump_on.dat")
    pump_off = read_spectrum(folder / "pump_off.dat")
    on_time = characterise.reset_pulse(corner, folder)
    capacitance = characterise.filter_capacitor(corner)

    gain = loop_gain(current, kdl, capacitance)
    grid = np.geomspace(*BAND, GRID_POINTS)
    shaped = highpass(grid, gain, FREF)
    stage = 2 * variance * PERIOD + log_interp(grid, frequency, flicker)
    spectra = {
        "line": stage * (LOOP_STAGES * shaped + FRONT_STAGES),
        "bias": log_interp(grid, bias_frequency, bias_psd)
        * np.abs(LOOP_STAGES * flight_average(grid, FREF) * error_response(grid, gain, FREF) + FRONT_STAGES) ** 2,
        "pump": (kdl / capacitance) ** 2 * pump_charge_psd(grid, pump_on, pump_off, on_time, PERIOD)
        * lowpass(grid, gain, FREF),
    }
    total = sum(spectra.values())
    write_spectra(corner.folder / "noise_spectra.csv", grid, spectra, corner.name, band, fraction)

    figures = {"band": band, "vctrl_frac": fraction, "vctrl_v": fraction * vdd,
               "line_delay_ps": float(np.nanmean(kicked.delay[base])) * 1e12,
               "kdl_ps_per_mv": kdl * 1e9, "kdl_isf_ps_per_mv": kdl_isf * 1e9,
               "pump_ua": current * 1e6, "reset_pulse_ps": on_time * 1e12, "filter_c_ff": capacitance * 1e15,
               "gain_per_cycle": gain, "bandwidth_mhz": bandwidth(gain, FREF) / 1e6,
               "bias_vbn_v": bias[0], "bias_vbp_v": bias[1],
               "stage_white_fs": np.sqrt(variance) * 1e15}
    for node, (tau, gamma) in sensitivity.items():
        peak = int(np.argmax(np.abs(gamma)))
        figures[f"isf_{node}_peak_ps_per_fc"] = gamma[peak] * 1e-3
        figures[f"isf_{node}_peak_at_ps"] = tau[peak] * 1e12
    for name, psd in spectra.items():
        figures[f"rj_{name}_ps"] = rms_in_band(grid, psd, *BAND) * 1e12
    figures["rj_rms_ps"] = rms_in_band(grid, total, *BAND) * 1e12
    return figures


def write_spectra(path: Path, grid, spectra: dict, corner: str, band: int, fraction: float) -> None:
    header = (f"Generated by horvek/noise.py at {corner}, band {band}, vctrl {fraction:.4f} vdd: {ESTIMATE}\n"
              "frequency_hz," + ",".join(f"{name}_s2_per_hz" for name in spectra))
    np.savetxt(path, np.column_stack([grid, *spectra.values()]), delimiter=",", header=header, comments="# ")


def read_spectra(path) -> tuple[np.ndarray, dict]:
    path = Path(path)
    lines = path.read_text().splitlines()
    names = [line[2:].split(",") for line in lines[:2] if line.startswith("# frequency_hz")]
    if len(lines) < 4 or not lines[0].startswith("# Generated by horvek/noise.py") or len(names) != 1:
        raise ValueError(f"{path}: not a spectra file of the noise bench")
    try:
        data = np.loadtxt(lines[2:], delimiter=",", ndmin=2)
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from error
    if data.shape[1] != len(names[0]) or not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: {data.shape[1]} columns under {len(names[0])} names")
    return data[:, 0], {name.removesuffix("_s2_per_hz"): data[:, k] for k, name in enumerate(names[0]) if k}


def plot(path: Path, out: Path, run: str) -> None:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    frequency, spectra = read_spectra(path)
    total = sum(spectra.values())
    figure, axes = plt.subplots(figsize=(5.2, 3.6), dpi=90)
    carrier = (2 * np.pi * FREF) ** 2 / 2
    for name, psd in [*spectra.items(), ("total", total)]:
        jitter = rms_in_band(frequency, psd, *BAND) * 1e12
        axes.semilogx(frequency, 10 * np.log10(carrier * psd), linewidth=1.4 if name == "total" else 1,
                      color="black" if name == "total" else None, label=f"{name}, {jitter:.2f} ps rms")
    axes.set_xlabel("offset frequency (Hz)")
    axes.set_ylabel("phase8 phase noise (dBc/Hz)")
    axes.set_title(f"Phase noise by source at tt, 2.0 GHz, an estimate\n(schematic, {run})", fontsize=8)
    axes.legend(fontsize=7)
    axes.grid(True, which="both", linewidth=0.3)
    figure.text(0.01, 0.01, f"made by 'python3 -m horvek.noise plot' from the bench's {path.name}", fontsize=5,
                color="grey")
    figure.tight_layout()
    figure.savefig(out, metadata={"Software": "horvek/noise.py", "Description": ESTIMATE})


def main() -> None:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("action", nargs="?", choices=["bench", "plot"], default="bench")
    parser.add_argument("spectra", nargs="?", type=Path, help="with plot: the bench's noise_spectra.csv")
    parser.add_argument("--run", default="'signoff sim signoff/horvek.toml noise --corner tt'",
                        help="with plot: the run named in the title")
    args = parser.parse_args()
    if args.action == "plot":
        if args.spectra is None:
            parser.error("plot needs the spectra file")
        plot(args.spectra, ROOT / "plots" / "phase_noise_tt.png", args.run)
        return
    corner = characterise.environment()
    corner.folder.mkdir(parents=True, exist_ok=True)
    try:
        figures = estimate(corner)
    except (SimulationError, ValueError) as error:
        sys.exit(f"noise: {error}")
    print(f"estimate: every rj figure is {ESTIMATE}")
    characterise.report(figures)
    characterise.report({"cpu_s": characterise.cpu_seconds()})


if __name__ == "__main__":
    main()
