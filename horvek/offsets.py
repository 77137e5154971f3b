"""Per-seed threshold draws, the static phase error composed from block runs, and the comparators' trip points."""

from __future__ import annotations

import hashlib
import re

import numpy as np

from horvek import measure

# Every transistor gets its own threshold shift, sigma 15 mV/sqrt(nfin). ASAP7 has no mismatch
# models of its own.
SIGMA_ONE_FIN = 15e-3

# The macro's own instances are named as in horvek_dll. Loads that a bench adds in place of a
# macro block carry this prefix and get no shift.
BENCH_PREFIX = "xbench_"


# draws

def name_key(name: str) -> int:
    """A stable 64-bit number for a flat instance name, the same on every machine and run."""
    if not name:
        raise ValueError("a device needs a name for its draw")
    return int.from_bytes(hashlib.sha256(name.lower().encode()).digest()[:8], "little")


def draw(seed: int, name: str, nfin: float) -> float:
    """The threshold shift of one device, from the seed and its flat name alone."""
    if isinstance(seed, bool) or int(seed) != seed or seed < 0:
        raise ValueError(f"seed must be a whole number of at least 0, got {seed}")
    if not (np.isfinite(nfin) and nfin > 0):
        raise ValueError(f"{name}: {nfin} fins")
    generator = np.random.default_rng(np.random.SeedSequence([int(seed), name_key(name)]))
    return float(generator.normal(0.0, SIGMA_ONE_FIN / np.sqrt(nfin)))


# static error from one pair of edges

# the reference cycle whose pair is read: phase8 of buf0's rise PAIR against buf0's rise PAIR + 1
PAIR = 3


def pair_charge(t, buf0, phase8, current, vdd: float, period: float, pair: int = PAIR) -> tuple[float, float]:
    """The phase error of one edge pair and the charge of that cycle.

    The error is phase8's rise that follows buf0's rise number `pair` (from 1), against buf0's
    next rise, so it reads phase8 against buf0 plus the period as the loop bench does. The
    charge is the integral of current over the period centred on that buf0 rise.
    """
    if isinstance(pair, bool) or int(pair) != pair or pair < 1:
        raise ValueError(f"pair must be a whole number of at least 1, got {pair}")
    t = np.asarray(t, dtype=float)
    current = np.asarray(current, dtype=float)
    if current.shape != t.shape or not np.all(np.isfinite(current)):
        raise ValueError("the current record does not match its time axis")
    starts = measure.edge_times(t, buf0, vdd, "rise", minimum=pair + 1)
    reference = float(starts[pair])
    ends = measure.crossings(t, phase8, vdd / 2, "rise", minimum=0)
    near = ends[np.abs(ends - reference) <= period / 4]
    if near.size != 1:
        raise ValueError(f"{near.size} phase8 rises within a quarter period of buf0's rise {pair + 1}, one expected")
    start, stop = reference - period / 2, reference + period / 2
    if start < t[0] or stop > t[-1]:
        raise ValueError(f"the record ends at {t[-1] * 1e12:.1f} ps, before the cycle of buf0's rise {pair + 1}")
    charge = measure.window_integral(t, current, start, stop)
    return float(near[0] - reference), charge


def zero_skew(points) -> tuple[float, bool]:
    """The error at which the charge per cycle is zero, on the straight line through two
    (error, charge) points, and whether the points lie on both sides of zero charge.

    The charge must rise as phase8 lags, because up then stays on longer.
    """
    points = [(float(error), float(charge)) for error, charge in points]
    if len(points) != 2 or not np.all(np.isfinite(points)):
        raise ValueError(f"two finite (error, charge) points needed, got {points}")
    (e1, q1), (e2, q2) = points
    if e1 == e2:
        raise ValueError(f"both points read an error of {e1 * 1e12:.3f} ps")
    gain = (q2 - q1) / (e2 - e1)
    if gain <= 0:
        raise ValueError(f"the charge does not rise as phase8 lags: {points}")
    return e1 - q1 / gain, q1 * q2 <= 0


def next_skew(error: float, charge: float, gain: float, step: float) -> float:
    """The error to aim the second run at: past the zero predicted from gain, and at least
    step/2 from the first run, so the two points bracket the zero."""
    if not np.all(np.isfinite([error, charge, gain, step])) or gain <= 0 or step <= 0:
        raise ValueError(f"error, charge, a positive gain and a positive step needed: {error}, {charge}, {gain}, {step}")
    zero = error - charge / gain
    direction = 1.0 if zero >= error else -1.0
    target = zero + direction * step / 2
    if abs(target - error) < step / 2:
        target = error + direction * step / 2
    return float(target)


def spread(values: dict[int, float]) -> tuple[float, float, float, int]:
    """Mean, sample sigma, the signed value of the largest magnitude and its seed (the lower seed on a tie)."""
    if len(values) < 2:
        raise ValueError(f"a spread needs two seeds or more, got {len(values)}")
    array = np.array([values[seed] for seed in sorted(values)], dtype=float)
    if not np.all(np.isfinite(array)):
        raise ValueError(f"a seed has no usable value: {values}")
    worst = None
    for seed in sorted(values):
        if worst is None or abs(values[seed]) > abs(values[worst]):
            worst = seed
    return float(array.mean()), float(array.std(ddof=1)), float(values[worst]), worst


# comparator trip points

SAR_LINE = re.compile(r"^sar_(lo|hi)\s+(\d+)\s+(\S+)\s+(\S+)\s*$", re.M)
TAP_LINE = re.compile(r"^ladder_(lo|hi)\s*=\s*(\S+)\s*$", re.M)


def sar_steps(text: str) -> dict[str, list[tuple[float, float]]]:
    """The (input, output) pairs that the comparator run printed for range_lo and range_hi."""
    steps: dict[str, list[tuple[float, float]]] = {"lo": [], "hi": []}
    for side, number, level, output in SAR_LINE.findall(text):
        try:
            values = (float(level), float(output))
        except ValueError:
            raise ValueError(f"garbled step {number} of range_{side}: {level} {output}") from None
        if int(number) != len(steps[side]):
            raise ValueError(f"range_{side} step {number} out of order")
        steps[side].append(values)
    return steps


def trip_point(steps, vdd: float, vctrl_plus: bool) -> float:
    """The input at which the comparator turns, midway between the highest input read on the low
    side and the lowest read on the high side.

    vctrl_plus tells whether the swept input is the comparator's plus input (range_hi, whose
    output is high above its tap) or its minus input (range_lo, high below its tap). An output
    between 0.2 and 0.8 vdd, a side never seen or two sides that overlap fail.
    """
    below, above = [], []
    for level, output in steps:
        if not np.all(np.isfinite([level, output])):
            raise ValueError(f"step at {level} read {output}")
        if 0.2 * vdd < output < 0.8 * vdd:
            raise ValueError(f"the output sits at {output:.3f} V with the input at {level:.4f} V")
        high = output > vdd / 2
        (above if high == vctrl_plus else below).append(level)
    if not below or not above:
        raise ValueError(f"the comparator read one side only over {len(steps)} steps")
    if max(below) >= min(above):
        raise ValueError(f"the comparator read {max(below):.4f} V low and {min(above):.4f} V high")
    return (max(below) + min(above)) / 2


def tap_levels(text: str) -> dict[str, float]:
    levels = {}
    for side, value in TAP_LINE.findall(text):
        if side in levels:
            raise ValueError(f"ladder_{side} printed twice")
        try:
            levels[side] = float(value)
        except ValueError:
            raise ValueError(f"garbled ladder_{side}: {value}") from None
    if set(levels) != {"lo", "hi"}:
        raise ValueError(f"the run printed ladder taps {sorted(levels)}, lo and hi expected")
    return levels


def comparator_offsets(text: str, vdd: float) -> dict[str, float]:
    """Trip points and taps of range_lo's and range_hi's comparators, in volts, from one run's log."""
    steps, taps = sar_steps(text), tap_levels(text)
    lo = trip_point(steps["lo"], vdd, vctrl_plus=False)
    hi = trip_point(steps["hi"], vdd, vctrl_plus=True)
    return {"trip_lo": lo, "trip_hi": hi, "tap_lo": taps["lo"], "tap_hi": taps["hi"],
            "offset_lo": lo - taps["lo"], "offset_hi": hi - taps["hi"]}


def margins(vctrl: float, trips: dict[str, float], vdd: float, closing: float) -> dict[str, float]:
    """A seed's margins in volts: the closing tap over range_hi's trip, the lock vctrl to the
    nearer threshold of 0.4 and 0.6 vdd, and the lock vctrl to the nearer trip point."""
    level = vctrl * vdd
    return {
        "closing": closing * vdd - trips["trip_hi"],
        "lock": min(level - 0.4 * vdd, 0.6 * vdd - level),
        "lock_trip": min(level - trips["trip_lo"], trips["trip_hi"] - level),
    }
