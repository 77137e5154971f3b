"""Waveform measurements for the Horvek benches (times in s, voltages in V)."""

from __future__ import annotations

import re
from pathlib import Path
from typing import Iterable, Sequence

import numpy as np
from scipy import integrate, optimize, signal

EDGES = ("rise", "fall", "both")


# input checks

def _samples(t, v) -> tuple[np.ndarray, np.ndarray]:
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.ndim != 1:
        raise ValueError("a waveform must be one-dimensional")
    if t.size == 0:
        raise ValueError("empty waveform")
    if t.size != v.size:
        raise ValueError(f"time has {t.size} samples but the value has {v.size}")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("waveform holds NaN or infinity")
    if np.any(np.diff(t) < 0):
        raise ValueError("time is not monotonic")
    return t, v


def _edges(edges, what: str = "edge times") -> np.ndarray:
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size == 0:
        raise ValueError(f"{what} must be a non-empty one-dimensional list")
    if not np.all(np.isfinite(edges)):
        raise ValueError(f"{what} hold NaN or infinity")
    if np.any(np.diff(edges) <= 0):
        raise ValueError(f"{what} are not strictly increasing")
    return edges


def _values(values, what: str = "values") -> np.ndarray:
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0:
        raise ValueError(f"{what} must be a non-empty one-dimensional list")
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{what} hold NaN or infinity")
    return values


def _positive(value, name: str) -> float:
    value = float(value)
    if not np.isfinite(value) or value <= 0:
        raise ValueError(f"{name} must be positive, got {value}")
    return value


def _count(value, name: str) -> int:
    if isinstance(value, bool) or int(value) != value or value < 1:
        raise ValueError(f"{name} must be a whole number of at least 1, got {value}")
    return int(value)


def _nearest(targets: np.ndarray, edges: np.ndarray, period: float) -> tuple[np.ndarray, np.ndarray]:
    """Index of the edge nearest each target, and whether the target lies within
    half a period of the recorded edges."""
    upper = np.clip(np.searchsorted(edges, targets), 0, edges.size - 1)
    lower = np.clip(upper - 1, 0, edges.size - 1)
    pick = np.where(np.abs(targets - edges[lower]) <= np.abs(edges[upper] - targets), lower, upper)
    inside = (targets >= edges[0] - period / 2) & (targets <= edges[-1] + period / 2)
    return pick, inside


# edges

def crossings(t, v, level: float, edge: str = "rise", minimum: int = 1) -> np.ndarray:
    """Times at which v crosses level, interpolated linearly between samples.

    A sample counts as high when v >= level, so a waveform that only touches the
    level gives a rise and a fall at the same instant. Fewer than `minimum`
    crossings raise ValueError (pass minimum=0 to accept none).
    """
    t, v = _samples(t, v)
    if edge not in EDGES:
        raise ValueError(f"edge must be one of {EDGES}, got {edge!r}")
    level = float(level)
    if not np.isfinite(level):
        raise ValueError("level must be finite")

    high = v >= level
    index = np.flatnonzero(high[1:] != high[:-1])
    if edge == "rise":
        index = index[high[index + 1]]
    elif edge == "fall":
        index = index[~high[index + 1]]

    fraction = (level - v[index]) / (v[index + 1] - v[index])
    times = t[index] + fraction * (t[index + 1] - t[index])
    if times.size < minimum:
        raise ValueError(f"found {times.size} {edge} crossings of {level:g} V, need at least {minimum}")
    return times


def edge_times(t, v, vdd: float, edge: str = "rise", minimum: int = 1) -> np.ndarray:
    """Crossings at half swing."""
    return crossings(t, v, _positive(vdd, "vdd") / 2, edge, minimum)


# phase and spacing

def phase_error(ref_edges, fb_edges, period: float) -> tuple[np.ndarray, np.ndarray]:
    """Phase error of the feedback edges against the reference edges plus one period.

    Each feedback edge f is paired with the reference edge r nearest to f - period,
    and its error is f - (r + period). A feedback edge just after the next reference
    edge therefore reads a small positive error (line too long), not minus a period.
    The error is unambiguous within half a period. Feedback edges whose reference
    edge lies outside the recorded list are dropped.

    Returns the kept feedback edge times and their errors, both in s.
    """
    ref_edges = _edges(ref_edges, "reference edges")
    fb_edges = _edges(fb_edges, "feedback edges")
    period = _positive(period, "period")

    targets = fb_edges - period
    pick, inside = _nearest(targets, ref_edges, period)
    if not np.any(inside):
        raise ValueError("no feedback edge lies one period after a recorded reference edge")
    return fb_edges[inside], (targets - ref_edges[pick])[inside]


def opening_lag(source_edges, output_edges, reach: float) -> float:
    """Time from the first source edge to the first output edge.

    The output must not rise before its source has, and must follow it within reach, so an
    output that starts out of step with its source (a latch that woke up set) fails here.
    """
    source = _edges(source_edges, "source edges")
    output = _edges(output_edges, "output edges")
    reach = _positive(reach, "reach")
    lag = float(output[0] - source[0])
    if lag <= 0:
        raise ValueError(f"the output rises {-lag * 1e12:.1f} ps before its source's first edge")
    if lag > reach:
        raise ValueError(f"the output's first edge comes {lag * 1e12:.1f} ps after its source's, beyond "
                         f"{reach * 1e12:.1f} ps")
    return lag


def settle_cycle(errors, step: float, quiet: int) -> int | None:
    """First index k at which the last `quiet` changes of error, up to errors[k], are all under step.

    errors holds one value a cycle. Returns None when the record never settles.
    """
    errors = _values(errors, "errors")
    step = _positive(step, "step")
    quiet = _count(quiet, "quiet")
    moves = np.abs(np.diff(errors)) < step
    run = 0
    for index, still in enumerate(moves, start=1):
        run = run + 1 if still else 0
        if run >= quiet:
            return index
    return None


def spacing_errors(edge_lists: Sequence, period: float, phases: int = 8,
                   wrap: bool = False) -> tuple[list[np.ndarray], float]:
    """Adjacent-phase interval errors against period / phases.

    edge_lists holds the edge times of consecutive taps in line order, for example
    buffered taps 0 to 8. Interval k runs from list k to list k + 1. Each edge of
    list k is paired with the edge of list k + 1 nearest to it plus period / phases,
    so the lists may start and stop at different cycles. Edges whose partner lies
    outside the record are dropped. With wrap set, the last list is also paired with
    the next cycle of the first one.

    Returns one error array per interval (s) and the largest absolute error (s).
    """
    lists = [_edges(edges, f"edges of tap {k}") for k, edges in enumerate(edge_lists)]
    if len(lists) < 2:
        raise ValueError("spacing needs at least two taps")
    period = _positive(period, "period")
    nominal = period / _count(phases, "phases")

    pairs = list(zip(lists[:-1], lists[1:]))
    if wrap:
        pairs.append((lists[-1], lists[0]))

    errors = []
    for k, (early, late) in enumerate(pairs):
        targets = early + nominal
        pick, inside = _nearest(targets, late, period)
        if not np.any(inside):
            raise ValueError(f"interval {k} has no pair of edges inside the record")
        errors.append((late[pick] - targets)[inside])

    worst = max(float(np.max(np.abs(error))) for error in errors)
    return errors, worst


def time_interval_error(edges, period: float) -> np.ndarray:
    """Edge times against an ideal clock of the given period, with the mean removed.

    The edges must be consecutive, one period apart, so a missing or extra edge raises.
    """
    edges = _edges(edges)
    period = _positive(period, "period")
    if edges.size < 2:
        raise ValueError("time interval error needs at least two edges")
    gaps = np.diff(edges)
    if np.any(gaps < period / 2) or np.any(gaps > 1.5 * period):
        raise ValueError("edges are not one period apart")

    error = edges - edges[0] - period * np.arange(edges.size)
    return error - error.mean()


# duty cycle

def duty_cycle(t, v, vdd: float) -> np.ndarray:
    """High time over period at half swing, in percent, for every full cycle from
    one rising edge to the next."""
    rises = edge_times(t, v, vdd, "rise", minimum=2)
    falls = edge_times(t, v, vdd, "fall")

    # rise and fall crossings alternate, so one fall lies between two rises
    following = falls[np.searchsorted(falls, rises[:-1], side="right")]
    return 100.0 * (following - rises[:-1]) / np.diff(rises)


def duty_range(duties: Iterable) -> tuple[float, float]:
    """Lowest and highest duty cycle over a set of phases."""
    joined = [_values(values, "duty cycles") for values in duties]
    if not joined:
        raise ValueError("no phases given")
    joined = np.concatenate(joined)
    return float(joined.min()), float(joined.max())


# statistics and lock

def static_error(errors, cycles: int | None = None) -> float:
    """Mean error over the last `cycles` values, or over all when cycles is None."""
    errors = _values(errors, "errors")
    if cycles is not None:
        cycles = _count(cycles, "cycles")
        if errors.size < cycles:
            raise ValueError(f"need {cycles} cycles, have {errors.size}")
        errors = errors[-cycles:]
    return float(errors.mean())


def peak_to_peak(values) -> float:
    values = _values(values)
    return float(values.max() - values.min())


def lock_time(errors, tolerance: float, hold: int) -> int | None:
    """First cycle from which |error| stays within tolerance to the end of the record.

    The final run inside the tolerance must last at least `hold` cycles, else the
    loop is not locked and None is returned. A loop that settles and then slips out
    again counts from its last entry.
    """
    errors = _values(errors, "errors")
    tolerance = _positive(tolerance, "tolerance")
    hold = _count(hold, "hold")

    outside = np.flatnonzero(np.abs(errors) > tolerance)
    start = 0 if outside.size == 0 else int(outside[-1]) + 1
    if errors.size - start < hold:
        return None
    return start


def is_locked(errors, tolerance: float, hold: int) -> bool:
    return lock_time(errors, tolerance, hold) is not None


# supply

def power_mw(t, current, vdd: float, start: float, stop: float) -> float:
    """Mean power drawn from a supply between start and stop, in mW.

    current is the ngspice branch current of the supply source, which is negative
    while the source delivers power. A supply that absorbs power on average raises,
    because that is almost always a sign slip and would pass any power limit.
    """
    t, current = _samples(t, current)
    vdd = _positive(vdd, "vdd")
    start, stop = float(start), float(stop)
    if not (t[0] <= start < stop <= t[-1]):
        raise ValueError(f"window {start:g} to {stop:g} s is empty or outside {t[0]:g} to {t[-1]:g} s")

    mean = window_integral(t, current, start, stop) / (stop - start)

    power = -vdd * mean * 1e3
    if power < 0:
        raise ValueError(f"the supply absorbs {-power:.4g} mW on average; check the sign of its current")
    return float(power)


def window_integral(t, values, start: float, stop: float) -> float:
    """Trapezoidal integral of a sampled record from start to stop, the window's ends interpolated."""
    t = np.asarray(t, dtype=float)
    values = np.asarray(values, dtype=float)
    inside = (t > start) & (t < stop)
    x = np.concatenate(([start], t[inside], [stop]))
    y = np.concatenate(([np.interp(start, t, values)], values[inside], [np.interp(stop, t, values)]))
    return float(integrate.trapezoid(y, x))


# ngspice files

def _numeric(token: str) -> bool:
    try:
        float(token)
    except ValueError:
        return False
    return True


def read_ngspice_wrdata(path, names) -> tuple[np.ndarray, dict[str, np.ndarray]]:
    """Read vectors from an ngspice wrdata file written with wr_vecnames set.

    Both layouts are accepted: a scale column before every vector (the default)
    and a single scale column (wr_singlescale). Names match the header text
    without regard to case, so ask for v1#branch, not i(v1), when the file holds
    the former. Returns the scale (time for a transient) and a dict of the
    requested vectors keyed by the names as given.
    """
    path = Path(path)
    lines = path.read_text().splitlines()
    while lines and not lines[-1].strip():
        lines.pop()
    if isinstance(names, str):
        names = [names]
    names = list(names)
    if not names:
        raise ValueError("no vector names given")

    # header
    if not lines:
        raise ValueError(f"{path}: empty file")
    header = [token.lower() for token in lines[0].split()]
    if not header or any(_numeric(token) for token in header):
        raise ValueError(f"{path}: no header line of vector names (set wr_vecnames before wrdata)")
    paired = len(header) % 2 == 0 and all(token == header[0] for token in header[0::2])
    vectors = header[1::2] if paired else header[1:]
    if not vectors:
        raise ValueError(f"{path}: header names no vector")
    if len(set(vectors)) != len(vectors):
        raise ValueError(f"{path}: header repeats a vector name")

    # data
    body = lines[1:]
    if not body:
        raise ValueError(f"{path}: header but no data")
    for number, line in enumerate(body, start=2):
        if not line.strip():
            raise ValueError(f"{path}: blank line {number} inside the data (several sweeps in one file?)")
    try:
        data = np.loadtxt(body, comments=None, ndmin=2)
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from error
    if data.shape[1] != len(header):
        raise ValueError(f"{path}: {data.shape[1]} columns of data under {len(header)} names")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: data holds NaN or infinity")
    scale = data[:, 0]
    if paired and not np.all(data[:, 0::2] == scale[:, None]):
        raise ValueError(f"{path}: the vectors do not share one scale")

    columns = {}
    for name in names:
        key = name.lower()
        if key not in vectors:
            raise ValueError(f"{path}: no vector {name}; the file holds {', '.join(vectors)}")
        position = vectors.index(key)
        columns[name] = data[:, 2 * position + 1 if paired else position + 1].copy()
    return scale, columns



NODE_LINE = re.compile(r"^\.ic\s+v\(([^()\s]+)\)\s*=\s*(\S+)\s*$")


def nodesets(path) -> list[str]:
    """.nodeset lines for every node voltage in a file that ngspice's wrnodev wrote.

    A run started from these converges in a few Newton iterations where gmin stepping from
    scratch takes hundreds. Each value is given as written, so the start is the same on every
    machine.
    """
    path = Path(path)
    lines = path.read_text().splitlines()
    found = []
    for line in lines:
        if not line.strip() or line.startswith("*"):
            continue
        match = NODE_LINE.match(line.strip())
        if not match or not _numeric(match.group(2)) or not np.isfinite(float(match.group(2))):
            raise ValueError(f"{path}: not a node voltage: {line!r}")
        found.append(f".nodeset v({match.group(1)})={match.group(2)}")
    if not found:
        raise ValueError(f"{path}: no node voltage")
    nodes = [line.split("=")[0] for line in found]
    if len(set(nodes)) != len(nodes):
        raise ValueError(f"{path}: a node is given twice")
    return found


# model characterisation and comparison

def follow_edges(chain: Sequence, reach: float) -> np.ndarray:
    """Follows every edge of the first list through the lists after it.

    An edge of list k + 1 belongs to an edge of list k when it is the first edge after it and
    comes within `reach`. Returns one row an edge of the first list and one column a list, with
    NaN from the list where an edge was lost (a pulse swallowed on the way, or the record's end).
    """
    lists = [_edges(edges, f"edges of list {k}") for k, edges in enumerate(chain)]
    if len(lists) < 2:
        raise ValueError("following edges needs at least two lists")
    reach = _positive(reach, "reach")

    times = np.full((lists[0].size, len(lists)), np.nan)
    times[:, 0] = lists[0]
    for k, later in enumerate(lists[1:], start=1):
        before = times[:, k - 1]
        known = np.isfinite(before)
        index = np.searchsorted(later, before[known], side="right")
        found = np.full(before.size, np.nan)
        inside = index < later.size
        candidate = np.where(inside, later[np.minimum(index, later.size - 1)], np.nan)
        candidate[candidate - before[known] > reach] = np.nan
        found[known] = candidate
        times[:, k] = found
    return times


TRACE_COLUMNS = ("cycle", "time_s", "band", "vctrl", "delay_s", "error_s", "preset", "level", "arm", "s2", "s3", "s5",
                 "s8", "early", "late", "range_lo", "range_hi", "locked", "search_done", "search_fail")


def read_trace(path) -> dict[str, np.ndarray]:
    """The model harness's trace, one row a reference cycle, checked column by column."""
    path = Path(path)
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise ValueError(f"{path}: empty trace")
    header = tuple(word.strip() for word in lines[0].split(","))
    if header != TRACE_COLUMNS:
        raise ValueError(f"{path}: header {','.join(header)} is not the trace header")
    if len(lines) < 2:
        raise ValueError(f"{path}: header but no rows")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split(",")
        if len(words) != len(TRACE_COLUMNS) or not all(_numeric(word) for word in words):
            raise ValueError(f"{path}: line {number} is not a trace row")
        rows.append([float(word) for word in words])
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: trace holds NaN or infinity")
    if not np.array_equal(data[:, 0], np.arange(data.shape[0])):
        raise ValueError(f"{path}: cycles are not numbered 0, 1, 2 and so on")
    return {name: data[:, index] for index, name in enumerate(TRACE_COLUMNS)}


def lock_cycles(trace: dict) -> int:
    """First cycle from which locked stays 1 to the end of the trace."""
    locked = _values(trace["locked"], "locked")
    if not np.all((locked == 0) | (locked == 1)):
        raise ValueError("locked holds values other than 0 and 1")
    if locked[-1] != 1:
        raise ValueError("the trace ends unlocked")
    unlocked = np.flatnonzero(locked == 0)
    return 0 if unlocked.size == 0 else int(unlocked[-1]) + 1


def loop_lock(trace: dict, period: float, hold: int, share: float = 0.01) -> tuple[int, int, int]:
    """Lock by the logic and by the loop: the first cycle from which locked stays 1, the first cycle
    from which |error| stays within share x period, and the later of the two.

    At least `hold` cycles must follow the later one, so a record that ends sooner fails instead of
    passing on its last few cycles.
    """
    for name in ("locked", "error_s"):
        if name not in trace:
            raise ValueError(f"the trace has no {name} column")
    period = _positive(period, "period")
    share = _positive(share, "share")
    hold = _count(hold, "hold")
    errors = _values(trace["error_s"], "errors")
    if errors.size != np.size(trace["locked"]):
        raise ValueError("locked and error_s differ in length")

    logic = lock_cycles(trace)
    settled = lock_time(errors, share * period, 1)
    if settled is None:
        raise ValueError(f"the error ends outside {100 * share:g}% of the period")
    later = max(logic, settled)
    if errors.size - later < hold:
        raise ValueError(f"the record ends {errors.size - later} cycles after lock, and {hold} are needed to judge it")
    return logic, settled, later


# reference cycles a clk_logic cycle
LOGIC_CYCLE = 4


def range_step(trace: dict, period: float, hold: int, reference: int = 8, share: float = 0.01) -> dict:
    """The first band step after lock: every phase's largest move from its locked position, and the
    cycles from the step back to lock.

    Phase k (1 to 8) leaves k D_n / 8 after reference edge n, so it moves by k (D_n - D_lock) / 8,
    where D_lock is the mean line delay over the `reference` cycles before locked fell, all of which
    must read locked. The step is the first cycle with the new band in force. From there on the record
    is judged as loop_lock judges a lock from reset, and a second band change fails.

    Returns the step's cycle, the bands before and after, the excursion (phase 1 to 8, in s, each the
    signed move of the largest size) and relock, the cycles from the step to lock.
    """
    for name in ("band", "delay_s", "locked", "error_s"):
        if name not in trace:
            raise ValueError(f"the trace has no {name} column")
    band = _values(trace["band"], "bands")
    delay = _values(trace["delay_s"], "delays")
    locked = _values(trace["locked"], "locked")
    if not band.size == delay.size == locked.size:
        raise ValueError("the trace's columns differ in length")
    reference = _count(reference, "reference")

    first = np.flatnonzero(locked == 1)
    if first.size == 0:
        raise ValueError("the loop never locks")
    changes = np.flatnonzero(np.diff(band[first[0]:]) != 0) + first[0] + 1
    if changes.size == 0:
        raise ValueError("the band never steps after lock")
    if changes.size > 1:
        raise ValueError(f"the band changes {changes.size} times after lock")
    step = int(changes[0])

    last = int(np.flatnonzero(locked[:step] == 1)[-1])
    if step - last > LOGIC_CYCLE:
        raise ValueError(f"the band steps {step - last} cycles after locked fell, not as a step while locked")
    span = slice(last + 1 - reference, last + 1)
    if last + 1 < reference or not np.all(locked[span] == 1):
        raise ValueError(f"the loop is not locked for {reference} cycles before the step")
    moves = np.arange(1, 9)[:, None] * (delay[step:] - delay[span].mean())[None, :] / 8
    excursion = moves[np.arange(8), np.argmax(np.abs(moves), axis=1)]

    after = {name: np.asarray(trace[name])[step:] for name in ("locked", "error_s")}
    _, _, relock = loop_lock(after, period, hold, share)
    return {"step": step, "band_before": int(band[step - 1]), "band_after": int(band[step]),
            "excursion": excursion, "relock": relock}


def settled_response(errors, tail: int, quiet: float = 0.02) -> np.ndarray:
    """Errors less their final value, the mean of the last `tail` cycles.

    The tail must be quiet: its peak-to-peak stays under `quiet` times the opening step.
    """
    errors = _values(errors, "errors")
    tail = _count(tail, "tail")
    if errors.size < 2 * tail:
        raise ValueError(f"need at least {2 * tail} cycles, have {errors.size}")
    response = errors - errors[-tail:].mean()
    if response[0] == 0:
        raise ValueError("the response has no step")
    if peak_to_peak(errors[-tail:]) > quiet * abs(response[0]):
        raise ValueError("the response has not settled by its last cycles")
    return response


def closed_loop_bandwidth(errors, reference: float, tail: int) -> float:
    """-3 dB frequency of the closed loop, in Hz, from its error after a step inside the loop.

    The error normalised to its opening value is the step response of the loop's error transfer
    S, so its first difference is S's impulse response, and the closed loop is H = 1 - S. A loop
    that corrects nearly all of a step in one cycle stays above -3 dB up to half the reference
    frequency, and then half the reference frequency is returned as its least bandwidth.
    """
    reference = _positive(reference, "reference frequency")
    response = settled_response(errors, tail)
    step = response / response[0]
    impulse = np.diff(np.r_[0.0, step])
    level = 1 / np.sqrt(2)
    frequency, transfer = signal.freqz(impulse, worN=(1 << 15) + 1, fs=reference, include_nyquist=True)
    closed = np.abs(1 - transfer)
    if abs(closed[0] - 1) > 0.02:
        raise ValueError(f"the closed loop has a gain of {closed[0]:.3f} at low frequency, not 1")
    below = np.flatnonzero(closed < level)
    if below.size == 0:
        return reference / 2
    k = below[0]
    if k == 0:
        raise ValueError("the closed loop starts below -3 dB")

    # the crossing itself, between the two grid points around it
    def above(at):
        return abs(1 - signal.freqz(impulse, worN=[at], fs=reference)[1][0]) - level

    return float(optimize.brentq(above, frequency[k - 1], frequency[k]))


def decay_ratios(errors, tail: int, floor: float = 0.1) -> np.ndarray:
    """Cycle-to-cycle ratios of the settled error while it is above `floor` of its opening value."""
    response = settled_response(errors, tail)
    large = np.abs(response) >= floor * abs(response[0])
    last = np.flatnonzero(~large)
    count = response.size if last.size == 0 else int(last[0])
    if count < 2:
        raise ValueError("the response falls under the floor at once")
    return response[1:count] / response[:count - 1]


def step_difference(model, transistors, step: float, tail: int) -> float:
    """Largest cycle-by-cycle difference of two settled error responses, as a share of the step, in percent."""
    step = _positive(step, "step")
    model = settled_response(model, tail)
    transistors = settled_response(transistors, tail)
    count = min(model.size, transistors.size)
    return float(100 * np.max(np.abs(model[:count] - transistors[:count])) / step)
