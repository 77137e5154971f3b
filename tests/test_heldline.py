"""Reading a held line: delay, swing, lost edges and the search's decode."""

import numpy as np
import pytest

from horvek.characterise import TAPS
from horvek.heldline import CLOCK, SENSES, read_held

VDD = 0.7
PERIOD = 400e-12
STEP = 0.5e-12
EDGE = 20e-12
JUDGED = 6


def square(t, delay):
    """A clock of the period from its first rise at `delay`, low before it, with linear edges."""
    x = np.mod(t - delay, PERIOD)
    v = VDD * np.clip(np.minimum(x / EDGE, (PERIOD / 2 + EDGE - x) / EDGE), 0, 1)
    v[t < delay] = 0
    return v


def line(stage, periods=16):
    t = np.arange(0, 100e-12 + periods * PERIOD, STEP)
    waves = {tap: square(t, 100e-12 + (k + 1) * stage) for k, tap in enumerate(TAPS)}
    waves[CLOCK] = waves[TAPS[0]].copy()
    for sense, tap in zip(SENSES, (2, 3, 5, 8)):
        waves[sense] = waves[TAPS[tap]].copy()
    return t, waves


def test_clean_short_line():
    t, waves = line(0.9 * PERIOD / 8)
    held = read_held(t, waves, VDD, PERIOD, JUDGED)
    assert held.delay == pytest.approx(0.9 * PERIOD, abs=1e-12)
    assert held.rail_to_rail and held.every_edge
    assert held.swallowed == 0
    assert held.samples == JUDGED
    assert held.reads_short == held.samples


def test_long_line_reads_long():
    t, waves = line(1.2 * PERIOD / 8)
    held = read_held(t, waves, VDD, PERIOD, JUDGED)
    assert held.delay == pytest.approx(1.2 * PERIOD, abs=1e-12)
    assert held.every_edge
    assert held.reads_short == 0


def test_harmonic_line_sets_s2():
    t, waves = line(2.2 * PERIOD / 8)
    held = read_held(t, waves, VDD, PERIOD, JUDGED)
    assert held.delay == pytest.approx(2.2 * PERIOD, abs=1e-12)
    assert np.all(held.bits[0]) and held.reads_short == 0


@pytest.mark.parametrize("which", [0, -1])
def test_runt_low_pulse_is_found_first_or_last(which):
    stage = 1.2 * PERIOD / 8
    t, waves = line(stage)
    delay = 100e-12 + 9 * stage
    start = t[-1] - JUDGED * PERIOD
    falls = delay + PERIOD / 2 + PERIOD * np.arange(40)
    falls = falls[(falls >= start) & (falls + PERIOD / 2 + EDGE < t[-1])]
    inside = (t >= falls[which]) & (t <= falls[which] + PERIOD / 2 + EDGE / 2)
    waves[TAPS[8]][inside] = np.maximum(waves[TAPS[8]][inside], 0.2 * VDD)
    held = read_held(t, waves, VDD, PERIOD, JUDGED)
    assert held.low[8] == pytest.approx(0.2 * VDD)
    assert held.low[7] < 0.01
    assert not held.rail_to_rail
    assert held.every_edge


def test_swallowed_pulse_is_counted():
    t, waves = line(1.2 * PERIOD / 8)
    # one low pulse dies at tap 6, so taps 6 to 8 stay high across it
    start = t[-1] - 4 * PERIOD
    for k in (6, 7, 8):
        delay = 100e-12 + (k + 1) * 1.2 * PERIOD / 8
        fall = delay + np.ceil((start - delay) / PERIOD) * PERIOD + PERIOD / 2
        inside = (t >= fall) & (t <= fall + PERIOD / 2 + EDGE)
        waves[TAPS[k]][inside] = VDD
    held = read_held(t, waves, VDD, PERIOD, JUDGED)
    assert held.swallowed == 1
    assert held.rises[8] == pytest.approx((JUDGED - 1) / JUDGED)
    assert held.rises[5] == 1
    assert not held.every_edge


def test_stuck_tail_is_not_a_clean_line():
    t, waves = line(1.2 * PERIOD / 8)
    waves[TAPS[8]] = np.where(t > 2e-9, VDD, waves[TAPS[8]])
    held = read_held(t, waves, VDD, PERIOD, JUDGED)
    assert held.rises[8] == 0
    assert held.low[8] == pytest.approx(VDD) and held.low[7] < 0.01
    assert not held.every_edge and not held.rail_to_rail


def test_missing_or_garbled_input_fails():
    t, waves = line(PERIOD / 8)
    del waves[SENSES[2]]
    with pytest.raises(ValueError, match="sense5"):
        read_held(t, waves, VDD, PERIOD, JUDGED)
    t, waves = line(PERIOD / 8)
    waves[TAPS[4]][100] = np.nan
    with pytest.raises(ValueError, match="tap4"):
        read_held(t, waves, VDD, PERIOD, JUDGED)
    t, waves = line(PERIOD / 8, periods=4)
    with pytest.raises(ValueError, match="periods"):
        read_held(t, waves, VDD, PERIOD, JUDGED)
