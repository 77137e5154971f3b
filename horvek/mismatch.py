"""Mismatch bench: phase spacing and duty cycle of the line over 20 seeded threshold draws, or its range."""

from __future__ import annotations

import argparse
import ast
import fnmatch
import operator
import os
import re
import resource
import subprocess
import sys
import tomllib
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from horvek import loopbench, measure

ROOT = Path(__file__).resolve().parent.parent
FIXTURE = ROOT / "benches" / "line_fixture.inc"
LIMITS = ROOT / "signoff" / "horvek.limits.toml"

PERIOD = 500e-12
PHASES = 8
SEEDS = range(1, 21)
WORKERS = 4

# Every transistor gets its own threshold shift, sigma 15 mV/sqrt(nfin), from a numpy
# generator seeded with the seed number. ASAP7 has no mismatch models of its own.
SIGMA_ONE_FIN = 15e-3

# band search at the search tap, as the logic runs it, and the nominal line's slope from there to mid-rail
SEARCH_LEVEL = 0.58
MID_LEVEL = 0.5
SLOW_LEVEL = 0.4

# Each seed's line is set from two short runs and checked on a running line, with at most
# EXTRA_STEPS more checks. The short runs sit at least SHORT_SPAN (of vdd) apart.
SHORT_SPAN = 0.01
LINE_TOLERANCE = 1e-12
EXTRA_STEPS = 1

# A seed's threshold shifts move the beta-multiplier's current by tens of percent, so each
# seed runs its own band search, guided by the nominal line, as the logic would on that die.
BAND_TRIALS = 4
# a predicted delay within this of the period reads long
PREDICT_MARGIN = 0.5e-12

# The check run is measured on reference cycle CHECK_CYCLE, the last full one in its record.
# Trap with a 4 ps largest step moves the intervals by about 0.1 ps against a 1 ps step.
CHECK_CYCLE = 3
STEP = 4e-12

OUTPUTS = ["buf0"] + [f"phase{k}" for k in range(1, PHASES + 1)]

# The range run reads the line's ends as the delay-line bench does: band 0 at 0.6 vdd and
# band 15 at 0.4 vdd, the second edge, with the reference period within RANGE_SPREAD of the delay.
FAST_END = (0, 0.6)
SLOW_END = (15, 0.4)
RANGE_SPREAD = 0.1
RANGE_TRIES = 3
RANGE_ROWS = {"line_min": "line_reaches_2g4", "line_max": "line_reaches_1g6"}


# netlist parsing

OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv,
             ast.Pow: operator.pow}
SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?[a-z]*$")


def spice_number(text: str) -> float:
    found = NUMBER.match(text.strip().lower())
    if not found:
        raise ValueError(f"not a number: {text!r}")
    return float(found.group(1)) * SCALES.get(found.group(2) or "", 1.0)


def evaluate(text: str) -> float:
    """A number, or a braced expression of numbers and + - * / ** that a parameter left behind."""
    text = text.strip()
    if not (text.startswith("{") and text.endswith("}")):
        return spice_number(text)
    body = re.sub(r"(?<![a-z_])(\d+\.?\d*|\.\d+)(e[+-]?\d+)?(meg|[tgkmunpf])?[a-z]*",
                  lambda found: repr(spice_number(found.group(0))), text[1:-1].lower())

    def value(node):
        if isinstance(node, ast.Expression):
            return value(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.UAdd, ast.USub)):
            return value(node.operand) * (-1 if isinstance(node.op, ast.USub) else 1)
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](value(node.left), value(node.right))
        raise ValueError(f"cannot evaluate {text!r}")

    try:
        return value(ast.parse(body, mode="eval"))
    except (SyntaxError, ZeroDivisionError) as error:
        raise ValueError(f"cannot evaluate {text!r}: {error}") from None


def logical_lines(text: str) -> list[str]:
    """Lines joined across '+' continuations, in lower case, without comments."""
    lines: list[str] = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        line = re.split(r"\s[$;]|^[$;]", line, maxsplit=1)[0].strip()
        if not line:
            continue
        if line.startswith("+"):
            if not lines:
                raise ValueError(f"continuation with nothing to continue: {raw!r}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return [" ".join(line.lower().split()) for line in lines]


@dataclass
class Subckt:
    name: str
    ports: list[str]
    params: dict[str, str]
    lines: list[str] = field(default_factory=list)


def split_params(tokens: list[str]) -> tuple[list[str], dict[str, str]]:
    """Positional tokens and name=value pairs, with or without a 'params:' word."""
    positional, params = [], {}
    for token in tokens:
        if token == "params:":
            continue
        if "=" in token:
            name, _, value = token.partition("=")
            if not name or not value:
                raise ValueError(f"garbled parameter {token!r}")
            params[name] = value
        elif params:
            raise ValueError(f"positional token {token!r} after parameters")
        else:
            positional.append(token)
    return positional, params


def read_netlist(path: Path, subckts: dict[str, Subckt], top: list[str], keep: bool = False) -> None:
    """Collects the subcircuits of a file and of its includes, and the lines outside them.

    A subcircuit met twice is an error, unless keep is set: then the one read first stays,
    as the cells of the run stay against the copies that a fixture includes.
    """
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"no netlist {path}")
    current: Subckt | None = None
    for line in logical_lines(path.read_text()):
        tokens = line.split()
        word = tokens[0]
        if word in (".include", ".inc"):
            target = Path(line.split(None, 1)[1].strip().strip("'\""))
            read_netlist(target if target.is_absolute() else path.parent / target, subckts, top, keep)
        elif word == ".subckt":
            if current is not None:
                raise ValueError(f"{path}: .subckt {tokens[1]} inside {current.name}")
            if len(tokens) < 3:
                raise ValueError(f"{path}: subcircuit without ports: {line!r}")
            ports, params = split_params(tokens[2:])
            current = Subckt(tokens[1], ports, params)
        elif word == ".ends":
            if current is None:
                raise ValueError(f"{path}: .ends outside a subcircuit")
            if current.name in subckts and not keep:
                raise ValueError(f"{path}: subcircuit {current.name} defined twice")
            subckts.setdefault(current.name, current)
            current = None
        elif current is not None:
            if word.startswith("."):
                raise ValueError(f"{path}: {word} inside subcircuit {current.name} is not supported")
            current.lines.append(line)
        elif word in (".end", ".control", ".endc", ".lib"):
            raise ValueError(f"{path}: {word} in a netlist that the bench flattens")
        else:
            top.append(line)
    if current is not None:
        raise ValueError(f"{path}: subcircuit {current.name} has no .ends")


# flattening

@dataclass
class Device:
    name: str
    line: str
    nfin: float


GLOBAL_NODES = {"0", "gnd"}


def substitute(text: str, values: dict[str, str]) -> str:
    """Replaces subcircuit parameters in one value, bare or inside braces."""
    if not values:
        return text
    if text in values:
        return values[text]
    if text.startswith("{") and text.endswith("}"):
        body = re.sub(r"[a-z_][a-z0-9_]*", lambda word: f"({values[word.group(0)]})"
                      if word.group(0) in values else word.group(0), text[1:-1])
        return "{" + body + "}"
    return text


def element_nodes(tokens: list[str]) -> tuple[int, str | None]:
    """How many node tokens follow the name, and the model or subcircuit token if any."""
    kind = tokens[0][0]
    positional = [token for token in tokens[1:] if "=" not in token and token != "params:"]
    if kind in "xnm":
        if len(positional) < 2:
            raise ValueError(f"too few nodes in {' '.join(tokens)!r}")
        return len(positional) - 1, positional[-1]
    if kind in "rclvi":
        if len(positional) < 3:
            raise ValueError(f"too few fields in {' '.join(tokens)!r}")
        return 2, None
    if kind == "d":
        if len(positional) != 3:
            raise ValueError(f"a diode needs two nodes and a model: {' '.join(tokens)!r}")
        return 2, positional[2]
    raise ValueError(f"element {tokens[0]!r} is not supported by the flattening")


def flatten(top: list[str], subckts: dict[str, Subckt]) -> tuple[list[str], list[Device]]:
    """Expands every subcircuit instance of the top level.

    Returns the other top-level lines unchanged, and every element below the instances with
    its instance path as a unique name, sorted by that name. Transistors carry their fins
    (times m) for the draw.
    """
    others: list[str] = []
    devices: list[Device] = []
    shared = set(GLOBAL_NODES)
    for line in top:
        if line.startswith(".global"):
            shared.update(line.split()[1:])

    def expand(line: str, path: str, nodes: dict[str, str], values: dict[str, str], depth: int) -> None:
        if depth > 20:
            raise ValueError(f"subcircuits nest deeper than 20 levels at {path}")
        tokens = line.split()
        count, model = element_nodes(tokens)
        name = tokens[0]
        mapped = [node if node in shared else nodes.get(node, f"{path}{node}") for node in tokens[1:1 + count]]
        rest = []
        for token in tokens[1 + count:]:
            if "=" in token:
                key, _, value = token.partition("=")
                rest.append(f"{key}={substitute(value, values)}")
            else:
                rest.append(substitute(token, values))
        full = f"{path}{name}"

        if name[0] == "x":
            definition = subckts.get(model)
            if definition is None:
                raise ValueError(f"instance {full} of unknown subcircuit {model}")
            if len(mapped) != len(definition.ports):
                raise ValueError(f"instance {full} has {len(mapped)} nodes, {model} has {len(definition.ports)} ports")
            _, given = split_params(rest[1:])
            unknown = set(given) - set(definition.params)
            if unknown:
                raise ValueError(f"instance {full} sets {', '.join(sorted(unknown))}, not parameters of {model}")
            inner_values = {**definition.params, **given}
            inner_nodes = dict(zip(definition.ports, mapped))
            for inner in definition.lines:
                expand(inner, f"{full}.", inner_nodes, inner_values, depth + 1)
            return

        nfin = 0.0
        if name[0] in "nm":
            _, params = split_params(rest[1:])
            if "delvtrand" in params:
                raise ValueError(f"transistor {full} already sets delvtrand")
            if "nfin" not in params:
                raise ValueError(f"transistor {full} has no nfin")
            nfin = evaluate(params["nfin"]) * evaluate(params.get("m", "1"))
            if nfin <= 0:
                raise ValueError(f"transistor {full} has {nfin} fins")
        devices.append(Device(full, " ".join([f"{name[0]}.{full}"] + mapped + rest), nfin))

    for line in top:
        if line[0] == "x":
            expand(line, "", {}, {}, 0)
        else:
            others.append(line)
    devices.sort(key=lambda device: device.name)
    names = [device.name for device in devices]
    if len(set(names)) != len(names):
        raise ValueError("two elements flatten to one name")
    return others, devices


def threshold_shifts(devices: list[Device], seed: int, only: list[str] | None = None) -> dict[str, float]:
    """One delvtrand a transistor, drawn in name order; with only, devices that match no pattern get 0."""
    generator = np.random.default_rng(seed)
    shifts = {}
    for device in devices:
        if device.nfin <= 0:
            continue
        shift = generator.normal(0.0, SIGMA_ONE_FIN / np.sqrt(device.nfin))
        if only and not any(fnmatch.fnmatchcase(device.name, pattern) for pattern in only):
            shift = 0.0
        shifts[device.name] = float(shift)
    return shifts


def flat_netlist(others: list[str], devices: list[Device], shifts: dict[str, float] | None) -> str:
    lines = list(others)
    for device in devices:
        if shifts is not None and device.name in shifts:
            lines.append(f"{device.line} delvtrand={shifts[device.name]:.6e}")
        else:
            lines.append(device.line)
    return "\n".join(lines) + "\n"


def line_circuit(netlist: Path) -> tuple[list[str], list[Device]]:
    """The line fixture on the cells of the run, flattened down to its devices."""
    subckts: dict[str, Subckt] = {}
    cells_top: list[str] = []
    read_netlist(netlist, subckts, cells_top)
    if any(not line.startswith(".") for line in cells_top):
        raise ValueError(f"{netlist}: elements outside a subcircuit")
    top: list[str] = []
    read_netlist(FIXTURE, subckts, top, keep=True)
    return flatten(top, subckts)


# measurements

def nearest_edge(edges: np.ndarray, target: float, reach: float, what: str) -> float:
    if edges.size == 0:
        raise ValueError(f"no {what} edge in the record")
    index = int(np.argmin(np.abs(edges - target)))
    if abs(edges[index] - target) > reach:
        raise ValueError(f"no {what} edge within {reach * 1e12:.1f} ps of {target * 1e12:.1f} ps")
    return float(edges[index])


def cycle_edges(t, waves: dict, vdd: float, period: float, cycle: int) -> np.ndarray:
    """Rise, fall and next rise of buf0 and phase1 to phase8 in one reference cycle, at vdd/2.

    The cycle starts at buf0's rise number `cycle` (from 1). Phase k's edges are the ones
    nearest to that rise plus k eighths of a period, plus half a period for the fall and one
    period for the next rise, so a line a little over or under one period still pairs phase8
    with the right buf0 edge. Returns one row an output (buf0 first) and one column an edge.
    """
    if isinstance(cycle, bool) or int(cycle) != cycle or cycle < 1:
        raise ValueError(f"cycle must be a whole number of at least 1, got {cycle}")
    period = float(period)
    if not np.isfinite(period) or period <= 0:
        raise ValueError(f"period must be positive, got {period}")
    missing = [name for name in OUTPUTS if name not in waves]
    if missing:
        raise ValueError(f"no waveform for {', '.join(missing)}")

    starts = measure.edge_times(t, waves["buf0"], vdd, "rise", minimum=int(cycle))
    start = float(starts[int(cycle) - 1])
    if start + 2 * period + period / PHASES > t[-1]:
        raise ValueError(f"the record ends at {t[-1] * 1e12:.1f} ps, before cycle {cycle} is complete")

    reach = period / 4
    edges = np.empty((len(OUTPUTS), 3))
    for k, name in enumerate(OUTPUTS):
        rises = measure.crossings(t, waves[name], vdd / 2, "rise", minimum=0)
        falls = measure.crossings(t, waves[name], vdd / 2, "fall", minimum=0)
        target = start + k * period / PHASES
        edges[k, 0] = nearest_edge(rises, target, reach, f"{name} rising")
        edges[k, 1] = nearest_edge(falls, target + period / 2, reach, f"{name} falling")
        edges[k, 2] = nearest_edge(rises, target + period, reach, f"{name} next rising")
    return edges


def intervals(edges: np.ndarray) -> np.ndarray:
    """Rising edge to rising edge, buf0 to phase1 up to phase7 to phase8."""
    return np.diff(edges[:, 0])


def duty_cycles(edges: np.ndarray) -> np.ndarray:
    """High time over period of phase1 to phase8, in percent."""
    phases = edges[1:]
    return 100.0 * (phases[:, 1] - phases[:, 0]) / (phases[:, 2] - phases[:, 0])


def line_delay(edges: np.ndarray) -> float:
    """buf0 rising to phase8 rising."""
    return float(edges[-1, 0] - edges[0, 0])


def edge_delay(t, start_wave, end_wave, vdd: float, number: int) -> float:
    """From the start's rise number `number` (from 1) to the end's rise of the same number."""
    starts = measure.edge_times(t, start_wave, vdd, "rise", minimum=number)
    ends = measure.edge_times(t, end_wave, vdd, "rise", minimum=number)
    if ends[0] < starts[0]:
        raise ValueError("the end rises before the start")
    return float(ends[number - 1] - starts[number - 1])


def extreme(table: dict, largest: bool) -> tuple[float, int, int]:
    """Largest or smallest value over seeds and positions: the value, its seed and its position (from 1).

    A tie keeps the lower seed and then the lower position.
    """
    if not table:
        raise ValueError("no seeds to compare")
    best = None
    for seed in sorted(table):
        values = np.asarray(table[seed], dtype=float)
        if values.ndim != 1 or values.size == 0 or not np.all(np.isfinite(values)):
            raise ValueError(f"seed {seed} has no usable values: {table[seed]!r}")
        index = int(np.argmax(values) if largest else np.argmin(values))
        value = float(values[index])
        if best is None or (value > best[0] if largest else value < best[0]):
            best = (value, seed, index + 1)
    return best


def delay_slope(first: tuple[float, float], second: tuple[float, float]) -> float:
    """Delay change per unit of vctrl between two (vctrl, delay) points; negative for a line."""
    (v1, d1), (v2, d2) = first, second
    if not np.all(np.isfinite([v1, d1, v2, d2])):
        raise ValueError(f"a point is not finite: {first}, {second}")
    if v1 == v2:
        raise ValueError(f"both points sit at vctrl {v1}")
    slope = (d2 - d1) / (v2 - v1)
    if slope >= 0:
        raise ValueError(f"the delay does not fall as vctrl rises: {first}, {second}")
    return slope


def set_point(point: tuple[float, float], slope: float, target: float) -> float:
    """vctrl at which a line of the given slope through point reaches the target delay."""
    vctrl, delay = point
    if not np.all(np.isfinite([vctrl, delay, slope, target])):
        raise ValueError("vctrl, delay, slope and target must be finite")
    if slope >= 0:
        raise ValueError(f"slope {slope} is not negative")
    return float(vctrl + (target - delay) / slope)


# ngspice

class RunFailed(Exception):
    pass


def run_ngspice(deck: Path) -> str:
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, capture_output=True, text=True)
    text = done.stdout + done.stderr
    log = deck.with_suffix(".log")
    log.write_text(text)
    # ngspice can abort a transient and still exit 0
    fatal = re.search(r"(?im)^(error\b.*|.*timestep too small.*|.*simulation\(s\) aborted.*|.*failed!)$", text)
    if done.returncode != 0 or fatal:
        raise RunFailed(f"ngspice failed on {deck}: {fatal.group(0) if fatal else done.returncode}; see {log}")
    return text


def write_deck(folder: Path, name: str, title: str, header: Path, circuit: Path, params: str, control: str) -> Path:
    deck = folder / f"{name}.sp"
    deck.write_text(f"""* {title}
.include "{header}"
.include "{circuit.name}"
.param {params}
.control
set wr_vecnames
set wr_singlescale
{control}
.endc
.end
""")
    return deck


@dataclass
class Bench:
    folder: Path
    header: Path
    vdd: float
    step: float = STEP
    check_cycle: int = CHECK_CYCLE

    def two_edges(self, circuit: Path, name: str, title: str, band: int, vctrl: float, period: float,
                  tstop: float) -> tuple[np.ndarray, dict]:
        """buf0 and phase8 until the second edge has passed the line (the first through an idle line is slow)."""
        high, low = 0.8 * self.vdd, 0.2 * self.vdd
        control = f"""stop when v(phase8) > {high:g}
tran {self.step:g} {tstop:g} 0 {self.step:g}
delete all
stop when v(phase8) < {low:g}
resume
delete all
stop when v(phase8) > {high:g}
resume
wrdata {name}.dat v(buf0) v(phase8)"""
        deck = write_deck(self.folder, name, title, self.header, circuit,
                          f"vc={vctrl:.6f} {loopbench.band_params(band)} tref={period:.6e}", control)
        run_ngspice(deck)
        return measure.read_ngspice_wrdata(self.folder / f"{name}.dat", ["v(buf0)", "v(phase8)"])

    def short_run(self, circuit: Path, name: str, band: int, vctrl: float) -> float:
        tstop = 100e-12 + 4 * PERIOD
        t, waves = self.two_edges(circuit, name, f"Horvek line, band {band}, vctrl {vctrl:.4f} vdd, two edges",
                                  band, vctrl, PERIOD, tstop)
        try:
            return edge_delay(t, waves["v(buf0)"], waves["v(phase8)"], self.vdd, 2)
        except ValueError as error:
            raise ValueError(f"{name}: two edges did not pass the line within {tstop * 1e9:g} ns ({error})") from None

    def check_run(self, circuit: Path, name: str, band: int, vctrl: float) -> tuple[np.ndarray, float]:
        """Edges of the measured cycle on a running line, and the supply's power over that cycle."""
        tstop = 100e-12 + (self.check_cycle + 1.5) * PERIOD
        probes = " ".join(f"v({output})" for output in OUTPUTS)
        control = f"""tran {self.step:g} {tstop:g} 0 {self.step:g}
wrdata {name}.dat {probes} i(vdd)"""
        deck = write_deck(self.folder, name, f"Horvek line, band {band}, vctrl {vctrl:.4f} vdd, running",
                          self.header, circuit, f"vc={vctrl:.6f} {loopbench.band_params(band)} tref={PERIOD:g}", control)
        run_ngspice(deck)
        names = [f"v({output})" for output in OUTPUTS] + ["i(vdd)"]
        t, waves = measure.read_ngspice_wrdata(self.folder / f"{name}.dat", names)
        edges = cycle_edges(t, {output: waves[f"v({output})"] for output in OUTPUTS}, self.vdd, PERIOD,
                            self.check_cycle)
        power = measure.power_mw(t, waves["i(vdd)"], self.vdd, edges[0, 0], edges[0, 0] + PERIOD)
        return edges, power

    def range_run(self, circuit: Path, name: str, band: int, vctrl: float, period: float) -> float | None:
        """Line delay at the second edge with the reference at the given period, or None if
        two edges did not pass the line in the delay-line bench's time."""
        t, waves = self.two_edges(circuit, name, f"Horvek line, band {band}, vctrl {vctrl:.4f} vdd, period {period * 1e12:.1f} ps",
                                  band, vctrl, period, 200e-12 + 2.3 * period)
        try:
            return edge_delay(t, waves["v(buf0)"], waves["v(phase8)"], self.vdd, 2)
        except ValueError:
            return None



@dataclass
class Setting:
    vctrl: float
    line: float
    edges: np.ndarray
    power: float
    checks: int
    first_line: float = 0.0
    band: int = -1
    trials: int = 0


def set_line(check, first: tuple, second: tuple, label: str) -> Setting:
    """Interpolates vctrl (a fraction of vdd) for a line of one period from two (vctrl, delay)
    points, then checks it on a running line.

    check(vctrl, number) returns the check run's edges and power. A check that misses by more
    than LINE_TOLERANCE takes one more step, up to EXTRA_STEPS times, along the secant from the
    check to the nearest earlier point on the other side of the target, because the delay gain
    changes across the window.
    """
    points = [first, second]
    slope = delay_slope(first, second)
    nearer = min(points, key=lambda point: abs(point[1] - PERIOD))
    vctrl = set_point(nearer, slope, PERIOD)
    first_line = None
    for number in range(EXTRA_STEPS + 1):
        if not 0 < vctrl < 1:
            raise ValueError(f"{label}: the line needs vctrl at {vctrl:.4f} vdd, outside the supply")
        edges, power = check(vctrl, number)
        line = line_delay(edges)
        first_line = line if first_line is None else first_line
        if abs(line - PERIOD) <= LINE_TOLERANCE:
            return Setting(vctrl, line, edges, power, number + 1, first_line)
        if number == EXTRA_STEPS:
            break
        across = [point for point in points if (point[1] - PERIOD) * (line - PERIOD) < 0]
        neighbour = min(across or points, key=lambda point: abs(point[0] - vctrl))
        if neighbour[0] != vctrl:
            slope = delay_slope(neighbour, (vctrl, line))
        points.append((vctrl, line))
        vctrl = set_point((vctrl, line), slope, PERIOD)
    raise ValueError(f"{label}: the line reads {line * 1e12:.2f} ps after {EXTRA_STEPS + 1} checks, "
                     f"{PERIOD * 1e12:.1f} ps wanted within {LINE_TOLERANCE * 1e12:.1f} ps")


def search(trial, slow_trial) -> tuple[int, dict[int, float]]:
    """Four-step SAR at the search tap: the slowest band whose line is shorter than a period.

    trial(band) returns the band's line delay at the search tap, and slow_trial(band) at the
    slow edge of the window. Band 0 reading long means the reference is too fast for the line,
    and band 15 reading short at the slow edge means it is too slow, as in the logic.
    """
    band, delays = 0, {}
    for bit in (3, 2, 1, 0):
        candidate = band | (1 << bit)
        delays[candidate] = trial(candidate)
        if delays[candidate] < PERIOD:
            band = candidate
    if band == 0:
        delays[0] = trial(0)
        if delays[0] >= PERIOD:
            raise ValueError(f"band 0 reads {delays[0] * 1e12:.1f} ps at the search tap, the reference is too fast")
    slowest_reaches(band, slow_trial)
    return band, delays


def slowest_reaches(band: int, slow_trial) -> None:
    if band == 15:
        delay = slow_trial(15)
        if delay < PERIOD:
            raise ValueError(f"band 15 reads {delay * 1e12:.1f} ps at the slow edge ({SLOW_LEVEL} vdd), "
                             "the reference is too slow for the line")


# seeds

def predict_band(nominal: dict[int, float], scale: float) -> int:
    """The band the search would keep on a line `scale` times as slow as the nominal one.

    The nominal line's delays at the search tap are fitted as a straight line in the band
    code, which the binary-weighted loads make close to true. A band counts as short only when
    its predicted delay is PREDICT_MARGIN under the period, so a prediction on the period itself
    reads long whatever the rounding of the fit; the trials that follow decide such a band.
    """
    if len(nominal) < 2:
        raise ValueError("the band fit needs the delays of two bands")
    if not (np.isfinite(scale) and scale > 0):
        raise ValueError(f"scale must be positive, got {scale}")
    bands = np.array(sorted(nominal), dtype=float)
    fit = np.polyfit(bands, [nominal[band] for band in sorted(nominal)], 1)
    if fit[0] <= 0:
        raise ValueError(f"the nominal delays do not grow with the band: {nominal}")
    short = [band for band in range(16) if scale * np.polyval(fit, band) < PERIOD - PREDICT_MARGIN]
    return max(short) if short else 0


def seed_band(trial, slow_trial, nominal: dict[int, float], first: int) -> tuple[int, dict[int, float]]:
    """The seed's band: predicted from its own trial of the nominal band, then stepped down
    until its trial reads short at the search tap, at most BAND_TRIALS trials in all. Band 15
    must read long at the slow edge, as in the search."""
    known = {first: trial(first)}
    band = predict_band(nominal, known[first] / nominal[first])
    while True:
        if band not in known:
            if len(known) >= BAND_TRIALS:
                raise ValueError(f"no band read short within {BAND_TRIALS} trials: {known}")
            known[band] = trial(band)
        if known[band] < PERIOD:
            slowest_reaches(band, slow_trial)
            return band, known
        if band == 0:
            raise ValueError(f"band 0 reads {known[0] * 1e12:.1f} ps at the search tap, the reference is too fast")
        band -= 1


def near_point(delay: float, slope: float) -> float:
    """vctrl for the second short run, where the line should be one period long."""
    vctrl = set_point((SEARCH_LEVEL, delay), slope, PERIOD)
    vctrl = min(max(vctrl, 0.3), 0.7)
    return min(vctrl, SEARCH_LEVEL - SHORT_SPAN)


def seed_circuit(bench: Bench, others: list[str], devices: list[Device], seed: int, only=None) -> Path:
    """The flattened line with this seed's threshold shifts, written into the worker's folder."""
    circuit = bench.folder / f"seed{seed:02d}.inc"
    circuit.write_text(f"* seed {seed}, sigma {SIGMA_ONE_FIN * 1e3:g} mV/sqrt(nfin)\n"
                       + flat_netlist(others, devices, threshold_shifts(devices, seed, only)))
    return circuit


def run_seeds(bench: Bench, others: list[str], devices: list[Device], nominal: dict[int, float], first: int,
              slope: float, offset: float, seeds: list[int], only: list[str] | None) -> dict[int, Setting]:
    """One worker: every seed of its share, one after the other in its own folder.

    offset is what the nominal line's check read beyond its short runs, added to every short
    run, because the line is still settling at the second edge.
    """
    bench.folder.mkdir(parents=True, exist_ok=True)
    settings = {}
    for seed in seeds:
        label = f"seed{seed:02d}"
        circuit = seed_circuit(bench, others, devices, seed, only)

        try:
            band, trials = seed_band(
                lambda trial: bench.short_run(circuit, f"{label}_band{trial}", trial, SEARCH_LEVEL),
                lambda trial: bench.short_run(circuit, f"{label}_slow{trial}", trial, SLOW_LEVEL), nominal, first)
        except ValueError as error:
            raise ValueError(f"{label}: {error}") from None
        scale = trials[first] / nominal[first]
        vctrl = near_point(trials[band], slope * scale)
        second = (vctrl, bench.short_run(circuit, f"{label}_near", band, vctrl))

        def check(vctrl, number):
            return bench.check_run(circuit, f"{label}_check{number}", band, vctrl)

        setting = set_line(check, (SEARCH_LEVEL, trials[band] + offset), (second[0], second[1] + offset), label)
        setting.band = band
        setting.trials = len(trials)
        settings[seed] = setting
    return settings


def environment():
    return loopbench.environment("mismatch")


def cpu_seconds() -> float:
    return sum(resource.getrusage(who).ru_utime + resource.getrusage(who).ru_stime
               for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN))


def figures(nominal: Setting, settings: dict[int, Setting]) -> list[tuple[str, float | int]]:
    nominal_spacing = np.abs(intervals(nominal.edges) - PERIOD / PHASES)
    spacing = {seed: np.abs(intervals(setting.edges) - PERIOD / PHASES) for seed, setting in settings.items()}
    duty = {seed: duty_cycles(setting.edges) for seed, setting in settings.items()}
    every = np.concatenate([intervals(setting.edges) for setting in settings.values()])

    spacing_error, spacing_seed, spacing_phase = extreme(spacing, largest=True)
    duty_min, duty_min_seed, duty_min_phase = extreme(duty, largest=False)
    duty_max, duty_max_seed, duty_max_phase = extreme(duty, largest=True)
    vctrl = [setting.vctrl for setting in settings.values()]
    return [
        ("spacing_error_ps", spacing_error * 1e12),
        ("spacing_worst_seed", spacing_seed),
        ("spacing_worst_phase", spacing_phase),
        ("spacing_sigma_ps", float(np.std(every, ddof=1)) * 1e12),
        ("duty_min_pct", duty_min),
        ("duty_min_seed", duty_min_seed),
        ("duty_min_phase", duty_min_phase),
        ("duty_max_pct", duty_max),
        ("duty_max_seed", duty_max_seed),
        ("duty_max_phase", duty_max_phase),
        ("nominal_spacing_error_ps", float(nominal_spacing.max()) * 1e12),
        ("nominal_duty_min_pct", float(duty_cycles(nominal.edges).min())),
        ("nominal_duty_max_pct", float(duty_cycles(nominal.edges).max())),
        ("nominal_vctrl_frac", nominal.vctrl),
        ("vctrl_min_frac", min(vctrl)),
        ("vctrl_max_frac", max(vctrl)),
        ("nominal_power_mw", nominal.power),
        ("power_max_mw", max(setting.power for setting in settings.values())),
        ("extra_checks", sum(setting.checks - 1 for setting in settings.values())),
        ("band_min", min(setting.band for setting in settings.values())),
        ("band_max", max(setting.band for setting in settings.values())),
    ]


# range under mismatch

@dataclass
class Reading:
    delay: float
    period: float
    runs: int


def line_reading(run, estimate: float, label: str) -> Reading:
    """The line delay read with the reference period within RANGE_SPREAD of it.

    run(period, number) returns the delay or None when no second edge came through. As in the
    delay-line bench, a missing edge doubles the period and a delay off the period by more
    than RANGE_SPREAD is run again at that delay, up to RANGE_TRIES runs in all.
    """
    if not (np.isfinite(estimate) and estimate > 0):
        raise ValueError(f"{label}: period estimate must be positive, got {estimate}")
    period = float(estimate)
    for number in range(RANGE_TRIES):
        delay = run(period, number)
        if delay is None:
            period *= 2
            continue
        if not (np.isfinite(delay) and delay > 0):
            raise ValueError(f"{label}: the run read a delay of {delay}")
        if abs(delay - period) <= RANGE_SPREAD * delay:
            return Reading(float(delay), period, number + 1)
        period = float(delay)
    raise ValueError(f"{label}: no reading within {RANGE_SPREAD:.0%} of its reference period after {RANGE_TRIES} runs")


def range_limits(path: Path = LIMITS) -> dict[str, tuple[str, float]]:
    """The row name and limit of line_min (a max) and line_max (a min) from the limits file."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"no limits file {path}")
    try:
        rows = {row.get("name"): row for row in tomllib.loads(path.read_text()).get("spec", [])}
    except tomllib.TOMLDecodeError as error:
        raise ValueError(f"{path}: {error}") from None
    limits = {}
    for figure, bound in (("line_min", "max"), ("line_max", "min")):
        row = rows.get(RANGE_ROWS[figure])
        if row is None or not isinstance(row.get(bound), (int, float)) or isinstance(row.get(bound), bool):
            raise ValueError(f"{path}: no row {RANGE_ROWS[figure]} with a numeric {bound}")
        limits[figure] = (RANGE_ROWS[figure], float(row[bound]) * 1e-12)
    return limits


def range_figures(nominal: tuple[Reading, Reading], readings: dict[int, tuple[Reading, Reading]],
                  limits: dict[str, tuple[str, float]]) -> list[tuple[str, float | int]]:
    """Worst line_min (the longest) and worst line_max (the shortest) over seeds, with their
    margins to the rows. A positive margin meets the row."""
    fast = {seed: [pair[0].delay] for seed, pair in readings.items()}
    slow = {seed: [pair[1].delay] for seed, pair in readings.items()}
    line_min, min_seed, _ = extreme(fast, largest=True)
    line_max, max_seed, _ = extreme(slow, largest=False)
    min_row, min_limit = limits["line_min"]
    max_row, max_limit = limits["line_max"]
    return [
        ("line_min_worst_ps", line_min * 1e12),
        ("line_min_worst_seed", min_seed),
        ("line_min_margin_ps", (min_limit - line_min) * 1e12),
        ("line_max_worst_ps", line_max * 1e12),
        ("line_max_worst_seed", max_seed),
        ("line_max_margin_ps", (line_max - max_limit) * 1e12),
        ("line_min_best_ps", min(pair[0].delay for pair in readings.values()) * 1e12),
        ("line_max_best_ps", max(pair[1].delay for pair in readings.values()) * 1e12),
        ("nominal_line_min_ps", nominal[0].delay * 1e12),
        ("nominal_line_max_ps", nominal[1].delay * 1e12),
        ("range_rows_missed", sum(pair[0].delay > min_limit or pair[1].delay < max_limit
                                  for pair in readings.values())),
        ("range_extra_runs", sum(pair[0].runs + pair[1].runs - 2 for pair in readings.values())),
        (f"{min_row}_max_ps", min_limit * 1e12),
        (f"{max_row}_min_ps", max_limit * 1e12),
    ]


def line_ends(bench: Bench, circuit: Path, label: str, estimates: tuple[float, float]) -> tuple[Reading, Reading]:
    readings = []
    for (band, vctrl), estimate, end in zip((FAST_END, SLOW_END), estimates, ("fast", "slow")):
        def run(period, number):
            return bench.range_run(circuit, f"{label}_{end}{number}", band, vctrl, period)
        readings.append(line_reading(run, estimate, f"{label} band {band} at {vctrl} vdd"))
    return readings[0], readings[1]


def range_seeds(bench: Bench, others: list[str], devices: list[Device], estimates: tuple[float, float],
                seeds: list[int]) -> dict[int, tuple[Reading, Reading]]:
    """One worker of the range run: the same draw as the bench, every device shifted."""
    bench.folder.mkdir(parents=True, exist_ok=True)
    readings = {}
    for seed in seeds:
        label = f"seed{seed:02d}"
        circuit = seed_circuit(bench, others, devices, seed)
        readings[seed] = line_ends(bench, circuit, label, estimates)
    return readings


def range_main(args, header: Path, netlist: Path, folder: Path, vdd: float) -> None:
    try:
        limits = range_limits()
        others, devices = line_circuit(netlist)

        # nominal ends first, whose delays are every seed's first periods
        home = folder / "nominal"
        home.mkdir(parents=True, exist_ok=True)
        circuit = home / "nominal.inc"
        circuit.write_text("* no threshold shifts\n" + flat_netlist(others, devices, None))
        nominal = line_ends(Bench(home, header, vdd, args.step), circuit, "nominal", (400e-12, 700e-12))

        count = min(args.workers, len(args.seeds))
        shares = [args.seeds[k::count] for k in range(count)]
        with ProcessPoolExecutor(max_workers=count) as pool:
            jobs = [pool.submit(range_seeds, Bench(folder / f"worker{k + 1}", header, vdd, args.step), others,
                                devices, (nominal[0].delay, nominal[1].delay), share)
                    for k, share in enumerate(shares)]
            readings = {}
            for job in jobs:
                readings.update(job.result())
        if sorted(readings) != sorted(args.seeds):
            raise ValueError(f"seeds {sorted(set(args.seeds) - set(readings))} gave no result")
        lines = range_figures(nominal, readings, limits)
    except (RunFailed, ValueError) as error:
        sys.exit(f"mismatch range: {error}")

    for seed in sorted(readings):
        low, high = readings[seed]
        print(f"seed {seed:2d}: line_min {low.delay * 1e12:.2f} ps (period {low.period * 1e12:.1f} ps), "
              f"line_max {high.delay * 1e12:.2f} ps (period {high.period * 1e12:.1f} ps)")
    for name, value in lines:
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    print(f"cpu_s = {cpu_seconds():.1f}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--workers", type=int, default=int(os.environ.get("HORVEK_MISMATCH_WORKERS", WORKERS)),
                        help=f"worker processes, one ngspice run each (default {WORKERS}, "
                             "or HORVEK_MISMATCH_WORKERS)")
    parser.add_argument("--only", action="append", metavar="GLOB",
                        help="keep the threshold shifts of the devices whose flat name matches, zero the rest")
    parser.add_argument("--seeds", type=int, nargs="+", default=list(SEEDS), help="seeds to run (default 1 to 20)")
    parser.add_argument("--step", type=float, default=STEP, help="largest time step, s")
    parser.add_argument("--range", action="store_true", default=os.environ.get("HORVEK_MISMATCH_RANGE", "0") == "1",
                        help="read every seed's line_min and line_max instead of the phases "
                             "(or HORVEK_MISMATCH_RANGE=1)")
    args = parser.parse_args()
    if args.workers < 1:
        parser.error("--workers must be at least 1")
    if os.environ.get("HORVEK_MISMATCH_RANGE", "0") not in ("0", "1"):
        parser.error("HORVEK_MISMATCH_RANGE must be 0 or 1")
    if args.range and args.only:
        parser.error("--range takes every device's shift, so --only does not apply")
    header, netlist, folder, vdd = environment()
    if args.range:
        range_main(args, header, netlist, folder, vdd)
        return

    try:
        others, devices = line_circuit(netlist)

        # band and nominal set point on the line without mismatch
        home = folder / "nominal"
        home.mkdir(parents=True, exist_ok=True)
        circuit = home / "nominal.inc"
        circuit.write_text("* no threshold shifts\n" + flat_netlist(others, devices, None))
        bench = Bench(home, header, vdd, args.step)
        band, trials = search(lambda trial: bench.short_run(circuit, f"search_band{trial}", trial, SEARCH_LEVEL),
                              lambda trial: bench.short_run(circuit, f"search_slow{trial}", trial, SLOW_LEVEL))
        first = (SEARCH_LEVEL, trials[band])
        slope = delay_slope(first, (MID_LEVEL, bench.short_run(circuit, "nominal_mid", band, MID_LEVEL)))
        near = near_point(trials[band], slope)
        second = (near, bench.short_run(circuit, "nominal_near", band, near))
        nominal = set_line(lambda vctrl, number: bench.check_run(circuit, f"nominal_check{number}", band, vctrl),
                           first, second, "nominal")
        offset = nominal.first_line - PERIOD

        # seeds, shared out among the workers in a fixed order
        count = min(args.workers, len(args.seeds))
        shares = [args.seeds[k::count] for k in range(count)]
        with ProcessPoolExecutor(max_workers=count) as pool:
            jobs = [pool.submit(run_seeds, Bench(folder / f"worker{k + 1}", header, vdd, args.step), others, devices,
                                trials, band, slope, offset, share, args.only)
                    for k, share in enumerate(shares)]
            settings = {}
            for job in jobs:
                settings.update(job.result())
        if sorted(settings) != sorted(args.seeds):
            raise ValueError(f"seeds {sorted(set(args.seeds) - set(settings))} gave no result")
        lines = figures(nominal, settings) + [("short_offset_ps", offset * 1e12)]
    except (RunFailed, ValueError) as error:
        sys.exit(f"mismatch: {error}")

    print(f"band = {band}")
    for trial, delay in trials.items():
        print(f"search_band{trial}_ps = {delay * 1e12:.2f}")
    for seed in sorted(settings):
        setting = settings[seed]
        spacing = (intervals(setting.edges) - PERIOD / PHASES) * 1e12
        duty = duty_cycles(setting.edges)
        print(f"seed {seed:2d}: band {setting.band}, trials {setting.trials}, vctrl {setting.vctrl:.4f} vdd, line {setting.line * 1e12:.2f} ps, checks {setting.checks}, "
              f"spacing error ps {' '.join(f'{value:+.2f}' for value in spacing)}, "
              f"duty % {' '.join(f'{value:.2f}' for value in duty)}")
    for name, value in lines:
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    print(f"cpu_s = {cpu_seconds():.1f}")


if __name__ == "__main__":
    main()
