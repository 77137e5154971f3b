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

from horvek import loopbench, measure, offsets

ROOT = Path(__file__).resolve().parent.parent
FIXTURE = ROOT / "benches" / "line_fixture.inc"
CIRCUITS = ROOT / "circuits"
MACRO = "horvek_dll"
LIMITS = ROOT / "signoff" / "horvek.limits.toml"

PERIOD = 500e-12
PHASES = 8
SEEDS = range(1, 21)
WORKERS = 4

SIGMA_ONE_FIN = offsets.SIGMA_ONE_FIN

# band search at the search tap, as the logic runs it, and the nominal line's slope from there to mid-rail
SEARCH_LEVEL = 0.58
MID_LEVEL = 0.5
SLOW_LEVEL = 0.4

# Each seed's line is set from two short runs and checked on a running line, with at most
# EXTRA_STEPS more checks. The short runs sit at least SHORT_SPAN (of vdd) apart.
SHORT_SPAN = 0.01
LINE_TOLERANCE = 1e-12
EXTRA_STEPS = 1

# The static error's second run is aimed half this past the predicted zero charge, and a third
# run is made only when the first two do not lie on both sides of it.
STATIC_STEP = 4e-12
STATIC_RUNS = 3
# The nominal gain is read across zero error, where up and down both charge. Far from zero one
# side charges more slowly, so the second run aims as if the gain were this much lower. At ff
# without it 7 of 20 seeds needed the third run.
STATIC_STRETCH = 1.5
# A pump whose bias has stalled hardly moves its charge with the error, and the third run would
# be aimed far off the line's set point. Such a seed gets no static error instead.
STATIC_REACH = 40e-12
# the closing tap that the preset ladder gives, as a fraction of vdd
CLOSING_TAP = 0.64

# A seed's threshold shifts move the beta-multiplier's current by tens of percent, so each
# seed runs its own band search, guided by the nominal line, as the logic would on that die.
BAND_TRIALS = 4
# a predicted delay within this of the period reads long
PREDICT_MARGIN = 0.5e-12

# The check run is measured on reference cycle CHECK_CYCLE, the last full one in its record.
# Trap with a 4 ps largest step moves the intervals by about 0.1 ps against a 1 ps step.
CHECK_CYCLE = 3
STEP = 4e-12

# The comparators' binary search: SAR_STEPS decisions over SAR_SPAN (of vdd) either side of each
# tap, read COMPARATOR_READ after clk_logic falls, so the last bracket is under 0.3 mV wide.
SAR_STEPS = 9
SAR_SPAN = 0.1
COMPARATOR_READ = 0.8e-9
# With a 10 ps largest step the solver entered the clock edge after an alter too coarsely and
# stopped on ref_lo while the latch fired. With the 32-fin input pair, 4 ps still stopped on
# vctrl_lo once (seed 2 at ff), and 2 ps and 3 ps ran that deck through.
COMPARATOR_STEP = 2e-12
# No row reads the comparators' offsets (the divider bench's comparators_decide row judges the
# comparators), so they run at these corners alone unless HORVEK_MISMATCH_COMPARATORS=1.
COMPARATOR_CORNERS = ("tt",)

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


def threshold_shifts(devices: list[Device], seed: int, only: list[str] | None = None,
                     prefix: str = "") -> dict[str, float]:
    """One delvtrand a transistor, drawn from the seed and the device's name in the macro.

    prefix is stripped from a flat name to give the macro's name (the loop deck's xdut.). A bench
    load named with the bench prefix gets no shift. With only, devices that match no pattern get 0.
    """
    shifts = {}
    for device in devices:
        if device.nfin <= 0:
            continue
        key = device.name[len(prefix):] if prefix and device.name.startswith(prefix) else device.name
        if key.startswith(offsets.BENCH_PREFIX):
            continue
        shift = offsets.draw(seed, key, device.nfin)
        if only and not any(fnmatch.fnmatchcase(key, pattern) for pattern in only):
            shift = 0.0
        shifts[device.name] = shift
    return shifts


def flat_netlist(others: list[str], devices: list[Device], shifts: dict[str, float] | None) -> str:
    lines = list(others)
    for device in devices:
        if shifts is not None and device.name in shifts:
            lines.append(f"{device.line} delvtrand={shifts[device.name]:.6e}")
        else:
            lines.append(device.line)
    return "\n".join(lines) + "\n"


def read_cells(netlist: Path) -> dict[str, Subckt]:
    """The cells of the run, the levels above them and the macro's dummy loads."""
    subckts: dict[str, Subckt] = {}
    cells_top: list[str] = []
    read_netlist(netlist, subckts, cells_top)
    if any(not line.startswith(".") for line in cells_top):
        raise ValueError(f"{netlist}: elements outside a subcircuit")
    for level in ("horvek_line.sp", "horvek_dll.sp"):
        read_netlist(CIRCUITS / level, subckts, [], keep=True)
    return subckts


def macro_names(subckts: dict[str, Subckt]) -> set[str]:
    """The flat names of every transistor of horvek_dll, as seen from inside the macro."""
    macro = subckts.get(MACRO)
    if macro is None:
        raise ValueError(f"no subcircuit {MACRO}")
    ports = ["0" if port == "vss" else port for port in macro.ports]
    _, devices = flatten([f"xmacro {' '.join(ports)} {MACRO}"], subckts)
    return {device.name[len("xmacro."):] for device in devices if device.nfin > 0}


def fixture_circuit(netlist: Path, extra: str = "", fixture: Path | None = FIXTURE) -> tuple[list[str], list[Device]]:
    """A fixture on the cells of the run, with extra lines after it, flattened down to its devices.

    Every transistor must be a device of the macro under the same flat name, or a bench load
    named with the bench prefix, so that a seed draws the same shift for it in every bench.
    """
    subckts = read_cells(netlist)
    known = macro_names(subckts)
    top: list[str] = []
    if fixture is not None:
        read_netlist(fixture, subckts, top, keep=True)
    top += logical_lines(extra)
    others, devices = flatten(top, subckts)
    strays = [device.name for device in devices if device.nfin > 0 and device.name not in known
              and not device.name.startswith(offsets.BENCH_PREFIX)]
    if strays:
        raise ValueError(f"devices not in {MACRO} under their flat names: {', '.join(strays[:5])}")
    return others, devices


# The line fixture with the macro's detector and pump on buf0 and phase8 and the detector's dummy
# inputs on phase1 to phase7, as in horvek_dll. They take their supply from vdet, so that the
# fixture's power stays that of the line. vctrl stays on the fixture's source, whose current is the
# pump's.
STATIC_EXTRA = """
vdet vdet 0 {vdd}
varm arm 0 pwl(0 0 50p 0 65p {vdd})
vpre preset 0 0
vl0 level0 0 0
vl1 level1 0 0
Xpfd buf0 phase8 arm up dn vdet 0 horvek_pfd
Xpump up dn nbias preset level0 level1 vctrl ref_lo ref_hi vdet 0 horvek_pump
Xdummy1 phase1 vdet 0 horvek_pfd_load
Xdummy2 phase2 vdet 0 horvek_pfd_load
Xdummy3 phase3 vdet 0 horvek_pfd_load
Xdummy4 phase4 vdet 0 horvek_pfd_load
Xdummy5 phase5 vdet 0 horvek_pfd_load
Xdummy6 phase6 vdet 0 horvek_pfd_load
Xdummy7 phase7 vdet 0 horvek_pfd_load
Cw_buf0 buf0 0 {cwire}
Cw_up up 0 {cwire}
Cw_dn dn 0 {cwire}
Cw_ref_lo ref_lo 0 {cwire}
Cw_ref_hi ref_hi 0 {cwire}
"""

# Both comparators on the pump's always-on ladder, each with its own vctrl source through 1k and
# 10 fF, clocked by a clk_logic of four reference periods that starts high (tracking). The sources
# step while the input switches are open.
COMPARATOR_EXTRA = """
.option method=trap rshunt=1e10
vdd vdd 0 {{vdd}}
vclk clk_logic 0 pulse({{vdd}} 0 {half:g} 20p 20p {low:g} {period:g})
vin_lo source_lo 0 dc 0
vin_hi source_hi 0 dc 0
Rin_lo source_lo vctrl_lo 1k
Rin_hi source_hi vctrl_hi 1k
Cin_lo vctrl_lo 0 10f
Cin_hi vctrl_hi 0 10f
Xcomp_lo ref_lo vctrl_lo clk_logic range_lo vdd 0 horvek_comp
Xcomp_hi vctrl_hi ref_hi clk_logic range_hi vdd 0 horvek_comp
Cw_ref_lo ref_lo 0 {{cwire}}
Cw_ref_hi ref_hi 0 {{cwire}}
Cload_lo range_lo 0 0.6f
Cload_hi range_hi 0 0.6f
"""
LADDER_NODES = {"vdd", "0", "ref_lo", "ref_hi"}


def static_circuit(netlist: Path) -> tuple[list[str], list[Device]]:
    return fixture_circuit(netlist, STATIC_EXTRA)


def comparator_circuit(netlist: Path) -> tuple[list[str], list[Device]]:
    """The two comparators and the resistors of the pump's ladder between vdd, ref_hi, ref_lo and ground."""
    subckts = read_cells(netlist)
    pump = subckts.get("horvek_pump")
    if pump is None:
        raise ValueError("no subcircuit horvek_pump")
    _, devices = flatten([f"xpump {' '.join('0' if port == 'vss' else port for port in pump.ports)} horvek_pump"],
                         subckts)
    ladder = [device.line for device in devices
              if device.line.startswith("r.") and set(device.line.split()[1:3]) <= LADDER_NODES]
    reached = {node for line in ladder for node in line.split()[1:3]}
    if not LADDER_NODES <= reached:
        raise ValueError(f"the pump's ladder reaches {sorted(reached)}, not vdd, ref_hi, ref_lo and ground")
    clock = 4 * PERIOD
    extra = COMPARATOR_EXTRA.format(half=clock / 2, low=clock / 2 - 20e-12, period=clock)
    others, devices = fixture_circuit(netlist, extra + "\n".join(ladder), fixture=None)
    return others, devices


def line_circuit(netlist: Path) -> tuple[list[str], list[Device]]:
    """The line fixture on the cells of the run, flattened down to its devices."""
    return fixture_circuit(netlist)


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


def lock_point_duty(duty, line: float, static_error: float, period: float = PERIOD) -> np.ndarray:
    """Duty cycles of phase1 to phase8 moved from a run whose line read `line` to the lock point.

    The detector holds the line at a period plus the static error. Phases 1 to 4 are high for
    half the line and phases 5 to 8 for the period less half the line, so a line longer by e
    moves the first four by +e/2T and the last four by -e/2T.
    """
    duty = np.asarray(duty, dtype=float)
    if duty.shape != (PHASES,) or not np.all(np.isfinite(duty)):
        raise ValueError(f"expected {PHASES} finite duty cycles, got {duty!r}")
    if not np.all(np.isfinite([line, static_error, period])) or period <= 0 or line <= 0:
        raise ValueError("line, static error and period must be finite, the line and period positive")
    shift = 100.0 * (period + static_error - line) / (2 * period)
    half = PHASES // 2
    return duty + np.r_[np.full(half, shift), np.full(PHASES - half, -shift)]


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


def with_start(folder: Path, header: Path, circuit: tuple[list[str], list[Device]], name: str,
               params: str) -> tuple[list[str], list[Device]]:
    """The circuit with a .nodeset on every node from its nominal operating point.

    From scratch these circuits need gmin stepping, about 800 Newton iterations and a third of a
    short run. Every run of the circuit, whatever its seed, band and vctrl, starts from the
    nominal point instead and converges in about 20.
    """
    others, devices = circuit
    folder.mkdir(parents=True, exist_ok=True)
    flat = folder / f"{name}.inc"
    flat.write_text("* no threshold shifts\n" + flat_netlist(others, devices, None))
    deck = write_deck(folder, name, f"Horvek operating point for {name}", header, flat, params,
                      f"op\nwrnodev {name}.ic")
    run_ngspice(deck)
    start = folder / f"{name}_nodeset.inc"
    start.write_text("\n".join(measure.nodesets(folder / f"{name}.ic")) + "\n")
    return others + [f'.include "{start}"'], devices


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

    def check_run(self, circuit: Path, name: str, band: int, vctrl: float) -> tuple[np.ndarray, float, tuple]:
        """Edges of the measured cycle on a running line, the supply's power over that cycle, and
        the (error, charge) of the static run's edge pair, from the static circuit with vctrl held."""
        tstop = 100e-12 + (self.check_cycle + 1.5) * PERIOD
        probes = " ".join(f"v({output})" for output in OUTPUTS)
        control = f"""tran {self.step:g} {tstop:g} 0 {self.step:g}
wrdata {name}.dat {probes} i(vdd) i(vc)"""
        deck = write_deck(self.folder, name, f"Horvek line, band {band}, vctrl {vctrl:.4f} vdd, running",
                          self.header, circuit, f"vc={vctrl:.6f} {loopbench.band_params(band)} tref={PERIOD:g}", control)
        run_ngspice(deck)
        names = [f"v({output})" for output in OUTPUTS] + ["i(vdd)", "i(vc)"]
        t, waves = measure.read_ngspice_wrdata(self.folder / f"{name}.dat", names)
        edges = cycle_edges(t, {output: waves[f"v({output})"] for output in OUTPUTS}, self.vdd, PERIOD,
                            self.check_cycle)
        power = measure.power_mw(t, waves["i(vdd)"], self.vdd, edges[0, 0], edges[0, 0] + PERIOD)
        try:
            point = offsets.pair_charge(t, waves["v(buf0)"], waves["v(phase8)"], waves["i(vc)"], self.vdd, PERIOD)
        except ValueError as error:
            raise ValueError(f"{name}: {error}") from None
        return edges, power, point

    def range_run(self, circuit: Path, name: str, band: int, vctrl: float, period: float) -> float | None:
        """Line delay at the second edge with the reference at the given period, or None if
        two edges did not pass the line in the delay-line bench's time."""
        t, waves = self.two_edges(circuit, name, f"Horvek line, band {band}, vctrl {vctrl:.4f} vdd, period {period * 1e12:.1f} ps",
                                  band, vctrl, period, 200e-12 + 2.3 * period)
        try:
            return edge_delay(t, waves["v(buf0)"], waves["v(phase8)"], self.vdd, 2)
        except ValueError:
            return None


    def static_run(self, circuit: Path, name: str, band: int, vctrl: float) -> tuple[float, float]:
        """Phase error and pump charge of one cycle, with the detector and pump on the line and vctrl held."""
        tstop = 100e-12 + (offsets.PAIR + 0.5) * PERIOD + 200e-12
        control = f"""tran {self.step:g} {tstop:g} 0 {self.step:g}
wrdata {name}.dat v(buf0) v(phase8) i(vc)"""
        deck = write_deck(self.folder, name, f"Horvek line, detector and pump, band {band}, vctrl {vctrl:.5f} vdd",
                          self.header, circuit, f"vc={vctrl:.7f} {loopbench.band_params(band)} tref={PERIOD:g}",
                          control)
        run_ngspice(deck)
        t, waves = measure.read_ngspice_wrdata(self.folder / f"{name}.dat", ["v(buf0)", "v(phase8)", "i(vc)"])
        try:
            return offsets.pair_charge(t, waves["v(buf0)"], waves["v(phase8)"], waves["i(vc)"], self.vdd, PERIOD)
        except ValueError as error:
            raise ValueError(f"{name}: {error}") from None

    def comparator_run(self, circuit: Path, name: str) -> dict[str, float]:
        """Trip points of both comparators by a binary search of their vctrl inputs, one decision a clk_logic cycle."""
        clock = 4 * PERIOD
        first = clock / 2 + COMPARATOR_READ
        tstop = first + SAR_STEPS * clock
        centre = {"lo": 0.4 * self.vdd, "hi": 0.6 * self.vdd}
        span = SAR_SPAN * self.vdd
        sides = []
        for side in ("lo", "hi"):
            high_means = "low" if side == "lo" else "high"
            sides.append(f"""  let out_{side} = -1
  meas tran out_{side} find v(range_{side}) at=$&at
  if out_{side} lt -0.5
    echo "Error: range_{side} not read at step $&k"
    quit
  end
  echo "sar_{side} $&k $&in_{side} $&out_{side}"
  if out_{side} gt half
    let {side}_{high_means} = in_{side}
  else
    let {side}_{"high" if high_means == "low" else "low"} = in_{side}
  end
  let in_{side} = ({side}_low + {side}_high)/2
  alter @vin_{side}[dc] = $&in_{side}""")
        control = f"""let half = {self.vdd / 2:g}
let lo_low = {centre['lo'] - span:.6f}
let lo_high = {centre['lo'] + span:.6f}
let hi_low = {centre['hi'] - span:.6f}
let hi_high = {centre['hi'] + span:.6f}
let in_lo = {centre['lo']:.6f}
let in_hi = {centre['hi']:.6f}
alter @vin_lo[dc] = $&in_lo
alter @vin_hi[dc] = $&in_hi
let k = 0
let at = {first:g}
stop when time > $&at
tran {COMPARATOR_STEP:g} {tstop:g} 0 {COMPARATOR_STEP:g}
let level_lo = -1
let level_hi = -1
meas tran level_lo find v(ref_lo) at=$&at
meas tran level_hi find v(ref_hi) at=$&at
echo "ladder_lo = $&level_lo"
echo "ladder_hi = $&level_hi"
while k lt {SAR_STEPS}
{chr(10).join(sides)}
  let k = k + 1
  if k lt {SAR_STEPS}
    let at = at + {clock:g}
    delete all
    stop when time > $&at
    resume
  end
end"""
        deck = write_deck(self.folder, name, "Horvek range comparators on the pump's ladder", self.header, circuit,
                          "vc=0", control)
        text = run_ngspice(deck)
        try:
            return offsets.comparator_offsets(text, self.vdd)
        except ValueError as error:
            raise ValueError(f"{name}: {error}") from None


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
    static: Static | None = None
    comparators: dict[str, float] = field(default_factory=dict)
    static_cpu: float = 0.0
    comparator_cpu: float = 0.0
    stalled: str = ""


class Stalled(ValueError):
    """A pump whose charge does not follow the error, so the seed has no static error."""


@dataclass
class Static:
    """A seed's static phase error, from two runs with the detector and pump on the line."""
    error: float
    bracketed: bool
    gain: float
    points: list[tuple[float, float]]
    vctrl: list[float]


def compose_static(run, vctrl: float, slope: float, gain: float | None = None) -> Static:
    """The phase error at which the pump's charge per cycle is zero, from two or three runs.

    run(vctrl, number) returns the (error, charge) of one cycle with vctrl held. The first run
    sits at the line's set point. The second is aimed STATIC_STEP/2 past the zero predicted with
    gain (the nominal line's charge per second of error), or STATIC_STEP towards zero charge
    when there is no gain yet, and moved there along slope, the line's delay per unit of vctrl.
    When the two do not lie on both sides of zero charge, a third run is aimed past the zero of
    the first two, because up and down charge at different rates on the two sides of zero error.
    The zero is read between the last two runs.
    """
    if not (np.isfinite(slope) and slope < 0):
        raise ValueError(f"the line's slope must be negative, got {slope}")
    points, levels = [run(vctrl, 0)], [vctrl]
    if gain is None:
        target = points[0][0] - STATIC_STEP if points[0][1] > 0 else points[0][0] + STATIC_STEP
    else:
        target = offsets.next_skew(points[0][0], points[0][1], gain / STATIC_STRETCH, STATIC_STEP)
    while True:
        levels.append(levels[-1] + (target - points[-1][0]) / slope)
        points.append(run(levels[-1], len(points)))
        (e1, q1), (e2, q2) = points[-2:]
        if e1 == e2:
            raise ValueError(f"two runs read an error of {e1 * 1e12:.3f} ps")
        measured = (q2 - q1) / (e2 - e1)
        if measured <= 0:
            raise Stalled(f"the pump's charge does not rise as phase8 lags: {points[-2:]}")
        error, bracketed = offsets.zero_skew(points[-2:])
        if bracketed or len(points) == STATIC_RUNS:
            return Static(error, bracketed, measured, points, levels)
        target = offsets.next_skew(e2, q2, measured, STATIC_STEP)
        if abs(target - e2) > STATIC_REACH:
            raise Stalled(f"zero charge lies {(target - e2) * 1e12:+.1f} ps away, beyond "
                          f"{STATIC_REACH * 1e12:g} ps: the pump's charge rises by {measured * 1e6:.2f} uA")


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


def seed_circuit(bench: Bench, others: list[str], devices: list[Device], seed: int | None, only=None,
                 kind: str = "") -> Path:
    """A flattened fixture with this seed's threshold shifts (none for seed None), written into the worker's folder."""
    if seed is None:
        circuit = bench.folder / f"nominal{kind}.inc"
        circuit.write_text("* no threshold shifts\n" + flat_netlist(others, devices, None))
        return circuit
    circuit = bench.folder / f"seed{seed:02d}{kind}.inc"
    circuit.write_text(f"* seed {seed}, sigma {SIGMA_ONE_FIN * 1e3:g} mV/sqrt(nfin)\n"
                       + flat_netlist(others, devices, threshold_shifts(devices, seed, only)))
    return circuit


def finish_seed(bench: Bench, setting: Setting, label: str, static: Path, comparators: Path | None, slope: float,
                gain: float | None, checked: dict | None = None) -> None:
    """The static error and, without comparators None, the comparators' trip points of a line that is set.

    checked holds the (error, charge) of each check run by its vctrl. The check that set the line
    ran on the static circuit, so it stands for the first static run.
    """
    def run(vctrl, number):
        if number == 0 and checked and vctrl in checked:
            return checked[vctrl]
        return bench.static_run(static, f"{label}_static{number}", setting.band, vctrl)

    before = cpu_seconds()
    try:
        setting.static = compose_static(run, setting.vctrl, slope, gain)
    except Stalled as error:
        if gain is None:
            raise ValueError(f"{label}: {error}") from None
        setting.stalled = str(error)
    except ValueError as error:
        raise ValueError(f"{label}: {error}") from None
    setting.static_cpu = cpu_seconds() - before
    if comparators is None:
        return
    before = cpu_seconds()
    setting.comparators = bench.comparator_run(comparators, f"{label}_comparators")
    setting.comparator_cpu = cpu_seconds() - before


def run_seeds(bench: Bench, others: list[str], devices: list[Device], nominal: dict[int, float], first: int,
              slope: float, offset: float, seeds: list[int], only: list[str] | None, static: tuple,
              comparators: tuple | None, gain: float) -> dict[int, Setting]:
    """One worker: every seed of its share, one after the other in its own folder.

    offset is what the nominal line's check read beyond its short runs, added to every short
    run, because the line is still settling at the second edge. static and comparators are the
    flattened fixtures of those runs (comparators None leaves them out), and gain the nominal
    line's charge per second of error.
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
        detected = seed_circuit(bench, *static, seed, only, "_static")
        checked = {}

        def check(vctrl, number):
            edges, power, checked[vctrl] = bench.check_run(detected, f"{label}_check{number}", band, vctrl)
            return edges, power

        setting = set_line(check, (SEARCH_LEVEL, trials[band] + offset), (second[0], second[1] + offset), label)
        setting.band = band
        setting.trials = len(trials)
        trips = seed_circuit(bench, *comparators, seed, only, "_comparators") if comparators else None
        finish_seed(bench, setting, label, detected, trips, delay_slope((SEARCH_LEVEL, trials[band]), second), gain,
                    checked)
        settings[seed] = setting
    return settings


def environment():
    return loopbench.environment("mismatch")


def cpu_seconds() -> float:
    return sum(resource.getrusage(who).ru_utime + resource.getrusage(who).ru_stime
               for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN))


def locked_duty(setting: Setting) -> np.ndarray:
    """A seed's duty cycles at its lock point, or at its set point when its pump stalled."""
    duty = duty_cycles(setting.edges)
    if setting.static is None:
        return duty
    return lock_point_duty(duty, setting.line, setting.static.error)


def figures(nominal: Setting, settings: dict[int, Setting], vdd: float) -> list[tuple[str, float | int]]:
    nominal_spacing = np.abs(intervals(nominal.edges) - PERIOD / PHASES)
    spacing = {seed: np.abs(intervals(setting.edges) - PERIOD / PHASES) for seed, setting in settings.items()}
    duty = {seed: locked_duty(setting) for seed, setting in settings.items()}
    duty_set = {seed: duty_cycles(setting.edges) for seed, setting in settings.items()}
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
        ("duty_set_min_pct", extreme(duty_set, largest=False)[0]),
        ("duty_set_max_pct", extreme(duty_set, largest=True)[0]),
        ("duty_lock_missing", sum(setting.static is None for setting in settings.values())),
        ("nominal_spacing_error_ps", float(nominal_spacing.max()) * 1e12),
        ("nominal_duty_min_pct", float(locked_duty(nominal).min())),
        ("nominal_duty_max_pct", float(locked_duty(nominal).max())),
        ("nominal_vctrl_frac", nominal.vctrl),
        ("vctrl_min_frac", min(vctrl)),
        ("vctrl_max_frac", max(vctrl)),
        ("nominal_power_mw", nominal.power),
        ("power_max_mw", max(setting.power for setting in settings.values())),
        ("extra_checks", sum(setting.checks - 1 for setting in settings.values())),
        ("band_min", min(setting.band for setting in settings.values())),
        ("band_max", max(setting.band for setting in settings.values())),
    ] + spread_figures(settings) + static_figures(nominal, settings) + comparator_figures(nominal, settings, vdd)


def comparators_wanted(corner: str, asked: str) -> bool:
    """Whether the comparators run: at COMPARATOR_CORNERS, or wherever asked is "1"."""
    if asked not in ("", "0", "1"):
        raise ValueError(f"HORVEK_MISMATCH_COMPARATORS must be 0 or 1, not {asked!r}")
    return asked == "1" or (asked == "" and corner in COMPARATOR_CORNERS)


def spread_figures(settings: dict[int, Setting]) -> list[tuple[str, float]]:
    """Mean and sigma of the signed spacing error over every seed and interval, and of the duty cycle
    over every seed and phase, at the lock point and at the set point."""
    spacing = np.concatenate([intervals(setting.edges) - PERIOD / PHASES for setting in settings.values()])
    duty = np.concatenate([locked_duty(setting) for setting in settings.values()])
    duty_set = np.concatenate([duty_cycles(setting.edges) for setting in settings.values()])
    return [
        ("spacing_mean_ps", float(spacing.mean()) * 1e12),
        ("duty_mean_pct", float(duty.mean())),
        ("duty_sigma_pct", float(duty.std(ddof=1))),
        ("duty_4sigma_low_pct", float(duty.mean() - 4 * duty.std(ddof=1))),
        ("duty_4sigma_high_pct", float(duty.mean() + 4 * duty.std(ddof=1))),
        ("duty_set_mean_pct", float(duty_set.mean())),
        ("duty_set_sigma_pct", float(duty_set.std(ddof=1))),
    ]


def static_figures(nominal: Setting, settings: dict[int, Setting]) -> list[tuple[str, float | int]]:
    """The static error over the seeds. A seed whose pump has stalled has no static error, and
    then the bench prints how many stalled in place of the worst, so the row reads no figure."""
    stalled = sorted(seed for seed, setting in settings.items() if setting.stalled)
    if nominal.static is None or any(setting.static is None for seed, setting in settings.items()
                                     if seed not in stalled):
        raise ValueError("a seed has no static error")
    lines: list[tuple[str, float | int]] = [("static_stalled", len(stalled))]
    if stalled:
        lines.append(("static_stalled_seed", stalled[0]))
    else:
        mean, sigma, worst, seed = offsets.spread({seed: setting.static.error for seed, setting in settings.items()})
        lines += [
            ("static_error_ps", abs(worst) * 1e12),
            ("static_error_signed_ps", worst * 1e12),
            ("static_error_worst_seed", seed),
            ("static_error_mean_ps", mean * 1e12),
            ("static_error_sigma_ps", sigma * 1e12),
            ("static_error_4sigma_ps", (abs(mean) + 4 * sigma) * 1e12),
        ]
    working = {seed: setting for seed, setting in settings.items() if seed not in stalled}
    lines += [("static_unbracketed", sum(not setting.static.bracketed for setting in working.values())),
              ("nominal_static_error_ps", nominal.static.error * 1e12),
              ("nominal_pump_gain_ua", nominal.static.gain * 1e6)]
    if working:
        weakest = min(working, key=lambda seed: (working[seed].static.gain, seed))
        lines += [("pump_gain_min_ua", working[weakest].static.gain * 1e6), ("pump_gain_min_seed", weakest)]
    return lines + [
        ("static_cpu_s", nominal.static_cpu + sum(setting.static_cpu for setting in settings.values())),
        ("comparator_cpu_s", nominal.comparator_cpu + sum(setting.comparator_cpu for setting in settings.values())),
    ]


def comparator_figures(nominal: Setting, settings: dict[int, Setting], vdd: float) -> list[tuple[str, float | int]]:
    """Offsets of both comparators over the seeds, in mV, and the margins they leave, or a
    comparators_run of 0 when no seed ran them."""
    ran = [bool(setting.comparators) for setting in [nominal, *settings.values()]]
    if not any(ran):
        return [("comparators_run", 0)]
    if not all(ran):
        raise ValueError("the comparators ran for some seeds and not for others")
    lines: list[tuple[str, float | int]] = [("comparators_run", 1)]
    for side in ("lo", "hi"):
        mean, sigma, worst, seed = offsets.spread({seed: setting.comparators[f"offset_{side}"]
                                                   for seed, setting in settings.items()})
        lines += [
            (f"comp_{side}_offset_worst_mv", worst * 1e3),
            (f"comp_{side}_offset_worst_seed", seed),
            (f"comp_{side}_offset_mean_mv", mean * 1e3),
            (f"comp_{side}_offset_sigma_mv", sigma * 1e3),
            (f"nominal_comp_{side}_offset_mv", nominal.comparators[f"offset_{side}"] * 1e3),
        ]
    seeds = sorted(settings)
    table = {seed: offsets.margins(settings[seed].vctrl, settings[seed].comparators, vdd, CLOSING_TAP)
             for seed in seeds}
    for name in ("closing", "lock", "lock_trip"):
        values = np.array([table[seed][name] for seed in seeds])
        index = int(np.argmin(values))
        lines += [(f"{name}_margin_min_mv", float(values[index]) * 1e3), (f"{name}_margin_seed", seeds[index])]
        if name != "lock":
            sigma = float(values.std(ddof=1))
            lines.append((f"{name}_margin_sigmas", float(values.mean()) / sigma if sigma > 0 else float("inf")))
    return lines


def seed_summary(setting: Setting, vdd: float) -> str:
    static, trips = setting.static, setting.comparators
    if static is None:
        text = f"no static error, pump stalled ({setting.stalled})"
    else:
        points = ", ".join(f"{error * 1e12:+.2f} ps {charge * 1e15:+.3f} fC" for error, charge in static.points)
        text = f"static error {static.error * 1e12:+.3f} ps ({points})"
    if not trips:
        return text
    return (f"{text}, "
            f"range_lo trip {trips['trip_lo'] * 1e3:.1f} mV offset {trips['offset_lo'] * 1e3:+.2f} mV, "
            f"range_hi trip {trips['trip_hi'] * 1e3:.1f} mV offset {trips['offset_hi'] * 1e3:+.2f} mV")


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


def sigmas(margin: float, sigma: float) -> float:
    """A margin over the spread's sigma, infinite (signed) when every seed reads the same."""
    if sigma > 0:
        return margin / sigma
    return float("inf") if margin >= 0 else float("-inf")


def range_figures(nominal: tuple[Reading, Reading], readings: dict[int, tuple[Reading, Reading]],
                  limits: dict[str, tuple[str, float]]) -> list[tuple[str, float | int]]:
    """Worst line_min (the longest) and worst line_max (the shortest) over seeds, with their
    margins to the rows, and each end's mean and sigma with the limit's distance in sigmas.
    A positive margin meets the row."""
    fast = {seed: [pair[0].delay] for seed, pair in readings.items()}
    slow = {seed: [pair[1].delay] for seed, pair in readings.items()}
    line_min, min_seed, _ = extreme(fast, largest=True)
    line_max, max_seed, _ = extreme(slow, largest=False)
    min_row, min_limit = limits["line_min"]
    max_row, max_limit = limits["line_max"]
    min_mean, min_sigma, _, _ = offsets.spread({seed: pair[0].delay for seed, pair in readings.items()})
    max_mean, max_sigma, _, _ = offsets.spread({seed: pair[1].delay for seed, pair in readings.items()})
    return [
        ("line_min_worst_ps", line_min * 1e12),
        ("line_min_worst_seed", min_seed),
        ("line_min_margin_ps", (min_limit - line_min) * 1e12),
        ("line_max_worst_ps", line_max * 1e12),
        ("line_max_worst_seed", max_seed),
        ("line_max_margin_ps", (line_max - max_limit) * 1e12),
        ("line_min_best_ps", min(pair[0].delay for pair in readings.values()) * 1e12),
        ("line_max_best_ps", max(pair[1].delay for pair in readings.values()) * 1e12),
        ("line_min_mean_ps", min_mean * 1e12),
        ("line_min_sigma_ps", min_sigma * 1e12),
        ("line_min_4sigma_ps", (min_mean + 4 * min_sigma) * 1e12),
        ("line_min_limit_sigmas", sigmas(min_limit - min_mean, min_sigma)),
        ("line_max_mean_ps", max_mean * 1e12),
        ("line_max_sigma_ps", max_sigma * 1e12),
        ("line_max_4sigma_ps", (max_mean - 4 * max_sigma) * 1e12),
        ("line_max_limit_sigmas", sigmas(max_mean - max_limit, max_sigma)),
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
                seeds: list[int], only=None) -> dict[int, tuple[Reading, Reading]]:
    """One worker of the range run: the same draw as the bench."""
    bench.folder.mkdir(parents=True, exist_ok=True)
    readings = {}
    for seed in seeds:
        label = f"seed{seed:02d}"
        circuit = seed_circuit(bench, others, devices, seed, only)
        readings[seed] = line_ends(bench, circuit, label, estimates)
    return readings


def range_main(args, header: Path, netlist: Path, folder: Path, vdd: float) -> None:
    try:
        limits = range_limits()
        home = folder / "nominal"
        band, vctrl = FAST_END
        others, devices = with_start(home, header, line_circuit(netlist), "start_line",
                                     f"vc={vctrl} {loopbench.band_params(band)} tref=400p")

        # nominal ends first, whose delays are every seed's first periods
        circuit = home / "nominal.inc"
        circuit.write_text("* no threshold shifts\n" + flat_netlist(others, devices, None))
        nominal = line_ends(Bench(home, header, vdd, args.step), circuit, "nominal", (400e-12, 700e-12))

        count = min(args.workers, len(args.seeds))
        shares = [args.seeds[k::count] for k in range(count)]
        with ProcessPoolExecutor(max_workers=count) as pool:
            jobs = [pool.submit(range_seeds, Bench(folder / f"worker{k + 1}", header, vdd, args.step), others,
                                devices, (nominal[0].delay, nominal[1].delay), share, args.only)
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
    header, netlist, folder, vdd = environment()
    if args.range:
        range_main(args, header, netlist, folder, vdd)
        return

    try:
        # every circuit's runs start from its nominal operating point
        home = folder / "nominal"
        search_start = f"vc={SEARCH_LEVEL} {loopbench.band_params(8)} tref={PERIOD:g}"
        others, devices = with_start(home, header, line_circuit(netlist), "start_line", search_start)
        static = with_start(home, header, static_circuit(netlist), "start_static", search_start)
        comparators = None
        if comparators_wanted(os.environ.get("SIGNOFF_CORNER", ""), os.environ.get("HORVEK_MISMATCH_COMPARATORS", "")):
            comparators = with_start(home, header, comparator_circuit(netlist), "start_comparators", "vc=0")

        # band and nominal set point on the line without mismatch
        circuit = home / "nominal.inc"
        circuit.write_text("* no threshold shifts\n" + flat_netlist(others, devices, None))
        bench = Bench(home, header, vdd, args.step)
        band, trials = search(lambda trial: bench.short_run(circuit, f"search_band{trial}", trial, SEARCH_LEVEL),
                              lambda trial: bench.short_run(circuit, f"search_slow{trial}", trial, SLOW_LEVEL))
        first = (SEARCH_LEVEL, trials[band])
        slope = delay_slope(first, (MID_LEVEL, bench.short_run(circuit, "nominal_mid", band, MID_LEVEL)))
        near = near_point(trials[band], slope)
        second = (near, bench.short_run(circuit, "nominal_near", band, near))
        detected = seed_circuit(bench, *static, None, kind="_static")
        checked = {}

        def check(vctrl, number):
            edges, power, checked[vctrl] = bench.check_run(detected, f"nominal_check{number}", band, vctrl)
            return edges, power

        nominal = set_line(check, first, second, "nominal")
        offset = nominal.first_line - PERIOD
        nominal.band = band
        trips = seed_circuit(bench, *comparators, None, kind="_comparators") if comparators else None
        finish_seed(bench, nominal, "nominal", detected, trips, slope, None, checked)

        # seeds, shared out among the workers in a fixed order
        count = min(args.workers, len(args.seeds))
        shares = [args.seeds[k::count] for k in range(count)]
        with ProcessPoolExecutor(max_workers=count) as pool:
            jobs = [pool.submit(run_seeds, Bench(folder / f"worker{k + 1}", header, vdd, args.step), others, devices,
                                trials, band, slope, offset, share, args.only, static, comparators,
                                nominal.static.gain)
                    for k, share in enumerate(shares)]
            settings = {}
            for job in jobs:
                settings.update(job.result())
        if sorted(settings) != sorted(args.seeds):
            raise ValueError(f"seeds {sorted(set(args.seeds) - set(settings))} gave no result")
        lines = figures(nominal, settings, vdd) + [("short_offset_ps", offset * 1e12)]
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
              f"duty % {' '.join(f'{value:.2f}' for value in duty)}, "
              f"at lock {' '.join(f'{value:.2f}' for value in locked_duty(setting))}, "
              f"{seed_summary(setting, vdd)}")
    print(f"nominal: vctrl {nominal.vctrl:.4f} vdd, {seed_summary(nominal, vdd)}")
    for name, value in lines:
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    print(f"cpu_s = {cpu_seconds():.1f}")


if __name__ == "__main__":
    main()
