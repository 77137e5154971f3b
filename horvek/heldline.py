"""Held-vctrl runs of the model fit's line fixture: whether every tap swings and every edge passes."""

from __future__ import annotations

import argparse
import sys
from dataclasses import dataclass

import numpy as np

from horvek import characterise, loopbench, measure

SENSES = ("v(sense2)", "v(sense3)", "v(sense5)", "v(sense8)")
CLOCK = "v(buf0s)"
# a tap whose every pulse comes within this share of vdd of the rail swings rail to rail
RAIL = 0.1


@dataclass
class HeldLine:
    vdd: float
    period: float
    delay: float
    through: int
    swallowed: int
    low: np.ndarray
    high: np.ndarray
    rises: np.ndarray
    bits: np.ndarray

    @property
    def rail_to_rail(self) -> bool:
        return bool(np.all(self.low <= RAIL * self.vdd) and np.all(self.high >= (1 - RAIL) * self.vdd))

    @property
    def samples(self) -> int:
        return self.bits.shape[1]

    @property
    def reads_short(self) -> int:
        s2, s3, s5, s8 = self.bits
        return int(np.count_nonzero(~s2 & ~s3 & (~s5 | s8)))

    @property
    def every_edge(self) -> bool:
        return self.swallowed == 0 and bool(np.all(self.rises == 1))


def _pulse_level(t, v, opening, closing, low: bool, stuck: float) -> float:
    """Level of the weakest pulse between a crossing and the next one the other way, or `stuck`
    where the span holds no such pulse."""
    levels = []
    for begin in opening:
        after = closing[closing > begin]
        if after.size:
            inside = v[(t >= begin) & (t <= after[0])]
            levels.append(inside.min() if low else inside.max())
    if not levels:
        return float(stuck)
    return float(max(levels) if low else min(levels))


def read_held(t: np.ndarray, waves: dict, vdd: float, period: float, judged: int) -> HeldLine:
    """Reads the last `judged` periods of a running line.

    Each tap's weakest low and high pulse are taken between its half-swing crossings, and a tap
    with no whole pulse in the span reads its lowest and highest level there. Rises are counted
    over the span, so a pulse swallowed anywhere in it shows. The line delay follows the edges
    from tap 0 to tap 8 over the whole record. The sense copies are read at each buf0s rise in the
    span and decoded as the search does (short = ~s2 & ~s3 & (~s5 | s8)).
    """
    missing = [name for name in (*characterise.TAPS, CLOCK, *SENSES) if name not in waves]
    if missing:
        raise ValueError(f"no waveform for {', '.join(missing)}")
    t = np.asarray(t, dtype=float)
    if judged < 1 or t[-1] - t[0] < (judged + 1) * period:
        raise ValueError(f"the record holds under {judged + 1} periods")
    for name in (*characterise.TAPS, CLOCK, *SENSES):
        if np.asarray(waves[name]).shape != t.shape or not np.all(np.isfinite(waves[name])):
            raise ValueError(f"{name} is not a finite waveform on the time scale")

    start = t[-1] - judged * period
    span = t >= start
    low, high, rises = [], [], []
    for name in characterise.TAPS:
        v = np.asarray(waves[name], dtype=float)
        up = measure.edge_times(t, v, vdd, "rise", minimum=0)
        down = measure.edge_times(t, v, vdd, "fall", minimum=0)
        up, down = up[up >= start], down[down >= start]
        low.append(_pulse_level(t, v, down, up, True, v[span].min()))
        high.append(_pulse_level(t, v, up, down, False, v[span].max()))
        rises.append(up.size / judged)

    # each stage is under a period long, so the next rise more than a period on is another edge
    edges = [measure.edge_times(t, waves[name], vdd, "rise", minimum=0) for name in characterise.TAPS]
    if edges[0].size == 0:
        raise ValueError("tap 0 has no rising edge")
    passing = measure.follow_edges(edges, period)
    whole = np.all(np.isfinite(passing), axis=1)
    through = np.flatnonzero(whole)
    swallowed = int(np.count_nonzero(~whole[through[0]:through[-1]])) if through.size else 0
    # The first two edges leave an idle line and are taken only where no later edge came through.
    settled = through[through >= 2] if np.any(through >= 2) else through
    delay = float(np.mean(passing[settled, 8] - passing[settled, 0])) if through.size else float("nan")

    clock = measure.edge_times(t, waves[CLOCK], vdd, "rise", minimum=0)
    clock = clock[clock >= start]
    bits = np.array([np.interp(clock, t, waves[name]) > vdd / 2 for name in SENSES]).reshape(len(SENSES), -1)
    return HeldLine(vdd, period, delay, int(through.size), swallowed, np.array(low), np.array(high), np.array(rises),
                    bits)


def held_deck(corner: characterise.Corner, band: int, fraction: float, period: float, stop: float, name: str) -> str:
    probes = " ".join([*characterise.TAPS, CLOCK, *SENSES])
    return f"""{characterise.head(corner, f"Horvek line at a held vctrl, band {band} at {fraction:g} vdd, T {period * 1e12:.1f} ps")}
.include "{characterise.ROOT}/benches/line_fixture.inc"
.param tref={period:g} vc={fraction} {loopbench.band_params(band)}
.include "{characterise.ROOT}/circuits/horvek_dummies.sp"

* detector loads on buf0 and phase8, as the macro has them
{characterise.detector_loads()}

.control
set wr_vecnames
set wr_singlescale
tran {characterise.LINE_STEP:g} {stop:g} 0 {characterise.LINE_STEP:g}
wrdata {name}.dat {probes}
.endc
.end
"""


def main() -> None:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--band", type=int, required=True, choices=range(16))
    parser.add_argument("--vctrl", type=float, required=True, help="held vctrl as a fraction of vdd")
    parser.add_argument("--period-ps", type=float, required=True)
    parser.add_argument("--periods", type=int, default=16, help="reference periods simulated")
    parser.add_argument("--judged", type=int, default=6, help="last periods judged")
    args = parser.parse_args()
    corner = characterise.environment()
    period = args.period_ps * 1e-12
    name = f"held_b{args.band}_{args.vctrl:.3f}_{args.period_ps:.1f}ps"
    folder = corner.folder / "held"
    stop = 100e-12 + args.periods * period
    try:
        characterise.simulate(folder, name, held_deck(corner, args.band, args.vctrl, period, stop, name))
        t, waves = measure.read_ngspice_wrdata(folder / f"{name}.dat", [*characterise.TAPS, CLOCK, *SENSES])
        line = read_held(t, waves, corner.vdd, period, args.judged)
    except (characterise.SimulationError, ValueError) as error:
        sys.exit(f"heldline: {error}")

    characterise.report({"line_ps": line.delay * 1e12,
                         "line_periods": line.delay / period,
                         "edges_through": line.through,
                         "edges_swallowed": line.swallowed,
                         "tap8_low_v": line.low[8],
                         "tap8_high_v": line.high[8],
                         "highest_low_v": line.low.max(),
                         "lowest_high_v": line.high.min(),
                         "rail_to_rail": int(line.rail_to_rail),
                         "every_edge": int(line.every_edge),
                         "samples": line.samples,
                         "samples_short": line.reads_short,
                         "cpu_s": characterise.cpu_seconds()})
    print("tap lows (V):", " ".join(f"{value:.3f}" for value in line.low))
    print("tap highs (V):", " ".join(f"{value:.3f}" for value in line.high))
    print("tap rises a period:", " ".join(f"{value:.2f}" for value in line.rises))
    print("s2 s3 s5 s8 at each buf0s rise:", " ".join("".join(str(int(bit)) for bit in sample) for sample in line.bits.T))


if __name__ == "__main__":
    main()
