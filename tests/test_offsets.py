"""Draws by name, the static error's charge and zero, and the comparators' trip points."""

from pathlib import Path

import numpy as np
import pytest

from horvek import mismatch, offsets

CASES = Path(__file__).parent / "cases"
VDD = 0.7
T = 500e-12


# draws

def test_same_seed_and_name_give_the_same_shift():
    assert offsets.draw(3, "xline.xs3.nns1a", 36) == offsets.draw(3, "xline.xs3.nns1a", 36)
    assert offsets.draw(3, "XLINE.XS3.NNS1A", 36) == offsets.draw(3, "xline.xs3.nns1a", 36)


def test_other_names_and_seeds_give_other_shifts():
    base = offsets.draw(3, "xline.xs3.nns1a", 4)
    assert offsets.draw(3, "xline.xs3.nns1b", 4) != base
    assert offsets.draw(3, "xline.xs4.nns1a", 4) != base
    assert offsets.draw(4, "xline.xs3.nns1a", 4) != base


def test_adding_a_device_changes_no_other_draw():
    devices = [mismatch.Device(name, "", 4) for name in ("xa.x1.nn", "xa.x1.np", "xb.x2.nn")]
    before = mismatch.threshold_shifts(devices, 9)
    after = mismatch.threshold_shifts(devices[:1] + [mismatch.Device("xa.x0.nn", "", 2)] + devices[1:], 9)
    assert set(after) - set(before) == {"xa.x0.nn"}
    assert all(after[name] == before[name] for name in before)


def test_a_stack_draws_one_shift_a_gate():
    devices = [mismatch.Device(f"xbmr.nn1{part}", "", 128) for part in "abcd"]
    shifts = mismatch.threshold_shifts(devices, 2)
    assert len(set(shifts.values())) == 4


@pytest.mark.parametrize("fins, sigma", [(1, 15e-3), (4, 7.5e-3), (16, 3.75e-3)])
def test_sigma_of_many_names(fins, sigma):
    values = np.array([offsets.draw(1, f"xline.n{k}", fins) for k in range(5000)])
    assert abs(values.std() / sigma - 1) < 0.04
    assert abs(values.mean()) < 4 * sigma / np.sqrt(values.size)


def test_prefix_and_bench_loads():
    devices = [mismatch.Device("xdut.xline.xb8.nn1", "", 6), mismatch.Device("xbench_s8.nn1", "", 2)]
    shifts = mismatch.threshold_shifts(devices, 5, prefix="xdut.")
    assert shifts == {"xdut.xline.xb8.nn1": offsets.draw(5, "xline.xb8.nn1", 6)}


@pytest.mark.parametrize("seed, name, fins", [(-1, "n1", 1), (1.5, "n1", 1), (1, "", 1), (1, "n1", 0), (1, "n1", np.nan)])
def test_draw_refuses_bad_input(seed, name, fins):
    with pytest.raises(ValueError):
        offsets.draw(seed, name, fins)


# charge and error of one pair

def ramp_clock(t, first_rise, period=T, edge=6e-12):
    phase = (t - first_rise + edge / 2) % period
    return VDD * (np.clip(phase / edge, 0, 1) - np.clip((phase - period / 2) / edge, 0, 1))


def pump_record(error_ps, up_ua, down_ua, overlap_ps=40.0):
    """buf0 and phase8 with phase8 error_ps behind buf0 plus a period, and the pump current of
    each cycle: up from buf0's rise, down from phase8's, both held for overlap_ps after the later."""
    t = np.arange(0, 2.4e-9, 0.25e-12)
    start = 150e-12
    buf0 = ramp_clock(t, start)
    phase8 = ramp_clock(t, start + error_ps * 1e-12)
    current = np.zeros_like(t)
    for k in range(1, 4):
        rise = start + k * T
        late = rise + error_ps * 1e-12
        stop = max(rise, late) + overlap_ps * 1e-12
        current += up_ua * 1e-6 * ((t >= rise) & (t < stop))
        current -= down_ua * 1e-6 * ((t >= late) & (t < stop))
    return t, buf0, phase8, current


@pytest.mark.parametrize("error_ps", [3.0, -5.0])
def test_pair_charge_known_answer(error_ps):
    t, buf0, phase8, current = pump_record(error_ps, 55.0, 50.0)
    error, charge = offsets.pair_charge(t, buf0, phase8, current, VDD, T)
    assert error == pytest.approx(error_ps * 1e-12, abs=0.05e-12)
    up = 55e-6 * (max(error_ps, 0) + 40.0) * 1e-12
    down = 50e-6 * (max(-error_ps, 0) + 40.0) * 1e-12
    assert charge == pytest.approx(up - down, abs=0.01e-15)


def test_pair_charge_fails_on_bad_records():
    t, buf0, phase8, current = pump_record(3.0, 55.0, 50.0)
    with pytest.raises(ValueError):
        offsets.pair_charge(t, buf0, np.zeros_like(t), current, VDD, T)
    with pytest.raises(ValueError):
        offsets.pair_charge(t[: t.size // 2], buf0[: t.size // 2], phase8[: t.size // 2], current[: t.size // 2], VDD, T)
    with pytest.raises(ValueError):
        offsets.pair_charge(t, buf0, phase8, current[:-1], VDD, T)
    with pytest.raises(ValueError):
        offsets.pair_charge(t, buf0, phase8, np.full_like(t, np.nan), VDD, T)
    late = ramp_clock(t, 150e-12 + 200e-12)
    with pytest.raises(ValueError, match="phase8"):
        offsets.pair_charge(t, buf0, late, current, VDD, T)


# zero charge

def test_zero_skew_with_unequal_slopes():
    # 0.1 fC at zero error, up at 60 uA above it and down at 40 uA below: the true zero is at
    # -2.5 ps, and the straight line through -6 ps and +3 ps crosses at -6 + 1.4 / (4.2 / 9) = -3 ps
    def charge(error):
        return 1e-16 + (60e-6 if error > 0 else 40e-6) * error

    points = [(-6e-12, charge(-6e-12)), (3e-12, charge(3e-12))]
    for order in (points, points[::-1]):
        error, bracketed = offsets.zero_skew(order)
        assert error == pytest.approx(-3e-12, abs=1e-17)
        assert bracketed


def test_zero_skew_outside_the_points_is_marked():
    error, bracketed = offsets.zero_skew([(1e-12, 1e-15), (3e-12, 2e-15)])
    assert error == pytest.approx(-1e-12)
    assert not bracketed


@pytest.mark.parametrize("points", [
    [(1e-12, 1e-15), (1e-12, 2e-15)],
    [(1e-12, 2e-15), (3e-12, 1e-15)],
    [(1e-12, 1e-15)],
    [(1e-12, np.nan), (3e-12, 1e-15)],
])
def test_zero_skew_refuses_bad_points(points):
    with pytest.raises(ValueError):
        offsets.zero_skew(points)


def test_next_skew_lands_past_the_zero():
    # 1 fC at 0 ps with 50 uA per ps predicts zero at -20 ps; half of a 4 ps step past it
    assert offsets.next_skew(0.0, 1e-15, 50e-6, 4e-12) == pytest.approx(-22e-12)
    assert offsets.next_skew(0.0, -1e-15, 50e-6, 4e-12) == pytest.approx(22e-12)
    # a zero close by still moves the second run half a step
    assert offsets.next_skew(1e-12, 1e-17, 50e-6, 4e-12) == pytest.approx(-1e-12)
    with pytest.raises(ValueError):
        offsets.next_skew(0.0, 1e-15, -50e-6, 4e-12)


def line_pump(charge_fc, up_ua, down_ua):
    """run(vctrl, number) of a line of -1 ns per unit of vctrl set at 0.5, and a pump that gives
    charge_fc at zero error, rising at up_ua per second of error above zero and down_ua below."""
    calls = []

    def run(vctrl, number):
        calls.append(number)
        error = (0.5 - vctrl) * 1e-9
        return error, charge_fc * 1e-15 + (up_ua if error > 0 else down_ua) * 1e-6 * error

    return run, calls


def test_compose_static_brackets_in_two_runs():
    # zero at +1 ps; 50 uA read as 33.3 uA predicts +1.5 ps, so the second run lands at +3.5 ps
    run, calls = line_pump(-0.05, 50.0, 50.0)
    static = mismatch.compose_static(run, 0.5, -1e-9, gain=50e-6)
    assert static.error == pytest.approx(1e-12, abs=1e-17)
    assert static.bracketed and calls == [0, 1]
    assert static.vctrl[1] == pytest.approx(0.4965)


def test_compose_static_takes_a_third_run_across_a_kink():
    # 1 fC at zero error with down at 20 uA puts the zero at -50 ps; the nominal 50 uA, read as
    # 33.3 uA, aims the second run at -32 ps, still short of it, and the third at -52 ps
    run, calls = line_pump(1.0, 50.0, 20.0)
    static = mismatch.compose_static(run, 0.5, -1e-9, gain=50e-6)
    assert calls == [0, 1, 2]
    assert static.bracketed
    assert static.error == pytest.approx(-50e-12, abs=1e-17)
    assert [point[0] for point in static.points] == pytest.approx([0.0, -32e-12, -52e-12], abs=1e-17)


def test_compose_static_stops_on_a_stalled_pump():
    # 1 uA of gain leaves zero charge hundreds of ps away after two runs
    calls = []

    def run(vctrl, number):
        calls.append(number)
        error = (0.5 - vctrl) * 1e-9
        return error, -0.17e-15 + 1e-6 * error

    with pytest.raises(mismatch.Stalled, match="beyond"):
        mismatch.compose_static(run, 0.5, -1e-9, gain=50e-6)
    assert calls == [0, 1]


def test_compose_static_stops_on_a_charge_that_does_not_follow():
    def run(vctrl, number):
        return (0.5 - vctrl) * 1e-9, -0.21e-15 - 1e-9 * (0.5 - vctrl) * 1e-6

    with pytest.raises(mismatch.Stalled, match="does not rise"):
        mismatch.compose_static(run, 0.5, -1e-9, gain=50e-6)


def test_compose_static_refuses_a_rising_line():
    run, _ = line_pump(0.1, 50.0, 50.0)
    with pytest.raises(ValueError):
        mismatch.compose_static(run, 0.5, 1e-9)


# comparators

def test_comparator_log_known_answer():
    text = (CASES / "mismatch_comparators.log").read_text()
    trips = offsets.comparator_offsets(text, VDD)
    # range_lo: high (vctrl below) up to 0.2750, low from 0.2775; range_hi: low up to 0.4250, high from 0.4300
    assert trips["trip_lo"] == pytest.approx(0.27625)
    assert trips["trip_hi"] == pytest.approx(0.4275)
    assert trips["offset_lo"] == pytest.approx(0.27625 - 0.27999)
    assert trips["offset_hi"] == pytest.approx(0.4275 - 0.41999)


@pytest.mark.parametrize("name, words", [
    ("mismatch_comparators_garbled.log", "garbled"),
    ("mismatch_comparators_no_ladder.log", "ladder"),
    ("mismatch_comparators_one_side.log", "one side"),
    ("mismatch_comparators_between.log", "sits at"),
])
def test_comparator_log_fails_when_garbled(name, words):
    with pytest.raises(ValueError, match=words):
        offsets.comparator_offsets((CASES / name).read_text(), VDD)


def test_trip_point_both_polarities_and_overlap():
    steps = [(0.40, 0.0), (0.44, 0.7), (0.42, 0.7), (0.41, 0.0)]
    assert offsets.trip_point(steps, VDD, vctrl_plus=True) == pytest.approx(0.415)
    assert offsets.trip_point([(level, VDD - out) for level, out in steps], VDD, vctrl_plus=False) == pytest.approx(0.415)
    with pytest.raises(ValueError, match="read"):
        offsets.trip_point(steps + [(0.43, 0.0)], VDD, vctrl_plus=True)


def test_margins_known_answer():
    trips = {"trip_lo": 0.285, "trip_hi": 0.430}
    table = offsets.margins(0.45, trips, VDD, 0.64)
    assert table["closing"] == pytest.approx(0.448 - 0.430)
    assert table["lock"] == pytest.approx(0.315 - 0.280)
    assert table["lock_trip"] == pytest.approx(0.315 - 0.285)


@pytest.mark.parametrize("values", [{1: 2.0, 2: -3.0}, {2: -3.0, 1: 2.0}])
def test_spread_in_either_order(values):
    assert offsets.spread(values) == pytest.approx((-0.5, np.std([2.0, -3.0], ddof=1), -3.0, 2))


@pytest.mark.parametrize("values", [{}, {1: 1.0}, {1: 1.0, 2: np.nan}])
def test_spread_refuses_too_few_or_garbled(values):
    with pytest.raises(ValueError):
        offsets.spread(values)
