from pathlib import Path

import numpy as np
import pytest

from horvek import measure

CASES = Path(__file__).parent / "cases"
VDD = 0.7
PERIOD = 500e-12
PS = 1e-12
EXACT = 1e-18


def clock(delay, duty=0.5, rise=15e-12, fall=25e-12, cycles=6, period=PERIOD, step=0.7e-12):
    """Trapezoid clock whose half-swing rises sit at delay + n period."""
    corner_t, corner_v = [0.0], [0.0]
    for n in range(cycles):
        up = delay + n * period
        down = up + duty * period
        corner_t += [up - rise / 2, up + rise / 2, down - fall / 2, down + fall / 2]
        corner_v += [0.0, VDD, VDD, 0.0]
    t = np.arange(0.0, delay + cycles * period, step)
    return t, np.interp(t, corner_t, corner_v)


# crossings

def test_crossings_find_rises_and_falls_apart():
    t, v = clock(100 * PS, duty=0.4)
    rises = 100 * PS + PERIOD * np.arange(6)
    falls = rises + 200 * PS

    np.testing.assert_allclose(measure.crossings(t, v, VDD / 2, "rise"), rises, rtol=0, atol=EXACT)
    np.testing.assert_allclose(measure.crossings(t, v, VDD / 2, "fall"), falls, rtol=0, atol=EXACT)
    np.testing.assert_allclose(measure.crossings(t, v, VDD / 2, "both"), np.sort(np.r_[rises, falls]),
                               rtol=0, atol=EXACT)


def test_crossings_interpolate_between_coarse_samples():
    t = np.array([0.0, 37 * PS, 80 * PS, 130 * PS])
    v = np.array([0.0, 0.259, 0.56, 0.21])

    assert measure.crossings(t, v, 0.35, "rise") == pytest.approx([50 * PS], abs=EXACT)
    assert measure.crossings(t, v, 0.35, "fall") == pytest.approx([110 * PS], abs=EXACT)


def test_crossing_that_touches_the_level_gives_one_rise_and_one_fall():
    t = np.array([0.0, 1.0, 2.0])
    v = np.array([0.0, 0.35, 0.0])

    assert list(measure.crossings(t, v, 0.35, "rise")) == [1.0]
    assert list(measure.crossings(t, v, 0.35, "fall")) == [1.0]


@pytest.mark.parametrize("t, v", [
    ([], []),
    ([0.0, 1.0, 2.0], [0.0, 1.0]),
    ([0.0, 2.0, 1.0], [0.0, 1.0, 0.0]),
    ([0.0, 1.0, 2.0], [0.0, np.nan, 0.0]),
    ([0.0, np.nan, 2.0], [0.0, 1.0, 0.0]),
    ([0.0, 1.0, 2.0], [0.1, 0.2, 0.3]),
])
def test_crossings_reject_bad_waveforms(t, v):
    with pytest.raises(ValueError):
        measure.crossings(t, v, 0.35)


def test_crossings_reject_unknown_edge_and_honour_minimum():
    t, v = clock(100 * PS)
    with pytest.raises(ValueError):
        measure.crossings(t, v, 0.35, "up")
    with pytest.raises(ValueError):
        measure.crossings(t, v, 0.35, minimum=7)
    assert measure.crossings(t, v, 0.9, minimum=0).size == 0


def test_edge_times_use_half_swing():
    t, v = clock(80 * PS, rise=40e-12)

    rises = measure.edge_times(t, v, VDD)
    np.testing.assert_allclose(rises, 80 * PS + PERIOD * np.arange(6), rtol=0, atol=EXACT)
    with pytest.raises(ValueError):
        measure.edge_times(t, v, 0.0)


# phase error

def test_phase_error_pairs_across_the_next_reference_edge():
    ref = 100 * PS + PERIOD * np.arange(10)
    expected = np.array([3, -3, 40, -125, 0.5, -0.5, 7, -7, 2, 1]) * PS
    fb = ref + PERIOD + expected

    # this edge was launched before the record began, so it has no partner
    early = ref[0] + 5 * PS
    times, errors = measure.phase_error(ref, np.r_[early, fb], PERIOD)

    np.testing.assert_array_equal(times, fb)
    np.testing.assert_allclose(errors, expected, rtol=0, atol=EXACT)


def test_phase_error_from_waveforms_is_positive_when_feedback_is_late():
    ref = measure.edge_times(*clock(100 * PS), VDD)
    late = measure.edge_times(*clock(606 * PS), VDD)
    early = measure.edge_times(*clock(594 * PS), VDD)

    assert measure.phase_error(ref, late, PERIOD)[1] == pytest.approx([6 * PS] * 6, abs=EXACT)
    assert measure.phase_error(ref, early, PERIOD)[1] == pytest.approx([-6 * PS] * 6, abs=EXACT)


@pytest.mark.parametrize("ref, fb, period", [
    ([], [1e-9], PERIOD),
    ([1e-9, 1.5e-9], [2e-9, 1.9e-9], PERIOD),
    ([1e-9, 1.5e-9], [2e-9], 0.0),
    ([1e-9, 1.5e-9], [5e-9, 5.5e-9], PERIOD),
])
def test_phase_error_rejects_bad_edges(ref, fb, period):
    with pytest.raises(ValueError):
        measure.phase_error(ref, fb, period)


def test_settle_cycle_of_a_geometric_decay():
    # -32 ps shrinking by 0.87 a cycle: the step into cycle k is 4.16 ps times 0.87^(k-1), which is
    # under 0.1 ps from k = 28 and under 0.2 ps from k = 23, so four quiet steps end at 31 and 26
    errors = -32 * PS * 0.87 ** np.arange(60)
    assert measure.settle_cycle(errors, 0.1 * PS, 4) == 31
    assert measure.settle_cycle(errors, 0.2 * PS, 4) == 26


def test_settle_cycle_restarts_after_a_jump():
    errors = np.zeros(20)
    errors[6] = 1 * PS
    assert measure.settle_cycle(errors, 0.1 * PS, 4) == 4
    assert measure.settle_cycle(errors[3:], 0.1 * PS, 4) == 8


def test_settle_cycle_of_a_record_that_never_settles():
    errors = 5 * PS * (-1.0) ** np.arange(30)
    assert measure.settle_cycle(errors, 0.1 * PS, 4) is None


@pytest.mark.parametrize("errors, step, quiet", [
    ([], 0.1 * PS, 4),
    ([0.0, np.nan, 0.0], 0.1 * PS, 1),
    ([0.0, 0.0], -0.1 * PS, 1),
    ([0.0, 0.0], 0.1 * PS, 0),
])
def test_settle_cycle_rejects_bad_input(errors, step, quiet):
    with pytest.raises(ValueError):
        measure.settle_cycle(errors, step, quiet)


# spacing

def tap_edges(deviations, cycles=8, period=PERIOD):
    """Edges of taps 0 to len(deviations), each interval off nominal by its deviation."""
    offsets = np.r_[0.0, np.cumsum(deviations)]
    return [100 * PS + k * period / 8 + offset + period * np.arange(cycles)
            for k, offset in enumerate(offsets)]


@pytest.mark.parametrize("deviations, worst", [
    ([4.5, -1, 0.5, 3, -2, 1, 0, -0.5], 4.5),
    ([-0.5, 1, 0, 3, -2, 0.5, -1, 4.5], 4.5),
    ([-4.5, 1, 0, 3, -2, 0.5, -1, 2], 4.5),
    ([2, 1, 0, 3, -2, 0.5, -1, -4.5], 4.5),
])
def test_spacing_errors_find_the_worst_anywhere(deviations, worst):
    errors, found = measure.spacing_errors(tap_edges(np.array(deviations) * PS), PERIOD)

    assert len(errors) == 8
    for error, deviation in zip(errors, deviations):
        np.testing.assert_allclose(error, deviation * PS, rtol=0, atol=EXACT)
    assert found == pytest.approx(worst * PS, abs=EXACT)


def test_spacing_errors_match_edges_when_lists_start_at_different_cycles():
    deviations = np.array([1, -2, 0.5, 3, -1, 0, 2, -0.5]) * PS
    taps = tap_edges(deviations)
    taps[3] = taps[3][2:]
    taps[5] = taps[5][:-3]
    taps[8] = np.r_[taps[8][0] - PERIOD, taps[8]]

    errors, worst = measure.spacing_errors(taps, PERIOD)

    assert [error.size for error in errors] == [8, 8, 6, 6, 5, 5, 8, 8]
    for error, deviation in zip(errors, deviations):
        np.testing.assert_allclose(error, deviation, rtol=0, atol=EXACT)
    assert worst == pytest.approx(3 * PS, abs=EXACT)


def test_spacing_errors_wrap_from_the_last_phase_to_the_next_cycle():
    deviations = np.array([1, -2, 0.5, 3, -1, 0, 2]) * PS
    phases = tap_edges(deviations)

    errors, worst = measure.spacing_errors(phases, PERIOD, wrap=True)

    assert len(errors) == 8
    np.testing.assert_allclose(errors[-1], -deviations.sum(), rtol=0, atol=EXACT)
    assert worst == pytest.approx(3.5 * PS, abs=EXACT)
    assert len(measure.spacing_errors(phases, PERIOD)[0]) == 7


@pytest.mark.parametrize("taps", [
    [np.arange(4) * PERIOD],
    [np.arange(4) * PERIOD, []],
    [np.arange(4) * PERIOD, 10e-9 + np.arange(4) * PERIOD],
    [np.arange(4) * PERIOD, np.array([0.1, np.nan]) * 1e-9],
])
def test_spacing_errors_reject_bad_lists(taps):
    with pytest.raises(ValueError):
        measure.spacing_errors(taps, PERIOD)


# duty cycle

@pytest.mark.parametrize("duty", [0.47, 0.53])
def test_duty_cycle_of_a_known_clock(duty):
    t, v = clock(60 * PS, duty=duty, rise=15e-12, fall=30e-12)

    duties = measure.duty_cycle(t, v, VDD)

    assert duties.size == 5
    np.testing.assert_allclose(duties, 100 * duty, rtol=0, atol=1e-9)


def test_duty_range_over_phases_in_both_orders():
    low = measure.duty_cycle(*clock(60 * PS, duty=0.47), VDD)
    high = measure.duty_cycle(*clock(60 * PS, duty=0.53), VDD)
    mixed = np.array([49.0, 51.5, 48.2, 50.0])

    for phases in ([low, mixed, high], [high, mixed, low], [mixed[::-1], high, low]):
        assert measure.duty_range(phases) == pytest.approx((47.0, 53.0), abs=1e-9)
    assert measure.duty_range([mixed]) == (48.2, 51.5)
    assert measure.duty_range([mixed[::-1]]) == (48.2, 51.5)


def test_duty_cycle_rejects_missing_cycles():
    t, v = clock(60 * PS, cycles=1)
    with pytest.raises(ValueError):
        measure.duty_cycle(t, v, VDD)
    with pytest.raises(ValueError):
        measure.duty_cycle(t, np.zeros_like(t), VDD)
    with pytest.raises(ValueError):
        measure.duty_range([])
    with pytest.raises(ValueError):
        measure.duty_range([[50.0, np.nan]])


# statistics and lock

def test_static_error_and_peak_to_peak():
    errors = [50.0, 20.0, 2.0, 4.0]

    assert measure.static_error(errors, cycles=2) == 3.0
    assert measure.static_error(errors) == 19.0
    assert measure.peak_to_peak([3.0, -1.0, 2.0]) == 4.0
    assert measure.peak_to_peak([2.0, -1.0, 3.0]) == 4.0


@pytest.mark.parametrize("call", [
    lambda: measure.static_error([1.0, 2.0], cycles=3),
    lambda: measure.static_error([]),
    lambda: measure.static_error([1.0, np.nan]),
    lambda: measure.peak_to_peak([]),
    lambda: measure.peak_to_peak([np.nan, 1.0]),
])
def test_statistics_reject_bad_input(call):
    with pytest.raises(ValueError):
        call()


def test_lock_time_of_a_ringing_decay():
    errors = 100 * PS * (-0.8) ** np.arange(40)

    assert measure.lock_time(errors, 5 * PS, hold=8) == 14
    assert measure.lock_time(errors, 5 * PS, hold=26) == 14
    assert measure.lock_time(errors, 5 * PS, hold=27) is None
    assert measure.is_locked(errors, 5 * PS, hold=8)


def test_lock_time_counts_from_the_last_entry():
    errors = np.r_[np.zeros(5), 9.0, np.zeros(15)]

    assert measure.lock_time(errors, 1.0, hold=4) == 6
    assert not measure.is_locked(np.r_[np.zeros(20), -9.0], 1.0, hold=4)
    assert measure.lock_time(np.r_[np.zeros(20), -9.0], 1.0, hold=4) is None


@pytest.mark.parametrize("errors, tolerance, hold", [
    ([0.0, 0.0], 0.0, 1),
    ([0.0, 0.0], 1.0, 0),
    ([0.0, 0.0], 1.0, 1.5),
    ([], 1.0, 1),
    ([0.0, np.nan], 1.0, 1),
])
def test_lock_time_rejects_bad_input(errors, tolerance, hold):
    with pytest.raises(ValueError):
        measure.lock_time(errors, tolerance, hold)


# jitter

def test_time_interval_error_of_a_modulated_clock():
    k = np.arange(17)
    edges = 100 * PS + k * PERIOD + 3 * PS * np.sin(2 * np.pi * k / 8)

    tie = measure.time_interval_error(edges, PERIOD)

    assert measure.peak_to_peak(tie) == pytest.approx(6 * PS, abs=EXACT)
    assert tie.mean() == pytest.approx(0.0, abs=EXACT)
    with pytest.raises(ValueError):
        measure.time_interval_error(np.delete(edges, 5), PERIOD)


# power

def test_power_from_supply_current():
    t = np.linspace(0.0, 1e-9, 101)

    assert measure.power_mw(t, np.full(t.size, -100e-6), VDD, 0.0, 1e-9) == pytest.approx(0.07, rel=1e-12)

    # a ramp on an uneven grid, over a window off the grid, averages to its midpoint value
    uneven = np.r_[np.linspace(0.0, 0.5e-9, 51), np.linspace(0.6e-9, 1e-9, 5)]
    ramp = -200e-6 * uneven / 1e-9
    assert measure.power_mw(uneven, ramp, VDD, 0.123e-9, 0.777e-9) == pytest.approx(0.7 * 90e-6 * 1e3, rel=1e-12)


def test_window_integral_of_a_ramp_and_a_step():
    t = np.r_[np.linspace(0.0, 0.5e-9, 51), np.linspace(0.6e-9, 1e-9, 5)]
    assert measure.window_integral(t, 2e-4 * t / 1e-9, 0.123e-9, 0.777e-9) == pytest.approx(
        1e-4 * (0.777 ** 2 - 0.123 ** 2) * 1e-9, rel=1e-12)
    assert measure.window_integral(t, -np.where(t >= 0.3e-9, 50e-6, 0.0), 0.0, 1e-9) == pytest.approx(
        -50e-6 * 0.705e-9, rel=1e-12)


@pytest.mark.parametrize("current, start, stop", [
    (100e-6, 0.0, 1e-9),
    (-100e-6, 0.5e-9, 0.2e-9),
    (-100e-6, 0.0, 2e-9),
    (-100e-6, -1e-9, 0.5e-9),
])
def test_power_rejects_sign_slips_and_bad_windows(current, start, stop):
    t = np.linspace(0.0, 1e-9, 11)
    with pytest.raises(ValueError):
        measure.power_mw(t, np.full(t.size, current), VDD, start, stop)


# ngspice files

@pytest.mark.parametrize("name", ["wrdata_paired.txt", "wrdata_single.txt"])
def test_read_wrdata_in_both_layouts(name):
    time, columns = measure.read_ngspice_wrdata(CASES / name, ["V(TAP8)", "v(tap0)", "vdd#branch"])

    np.testing.assert_array_equal(time, np.arange(5) * 10 * PS)
    np.testing.assert_array_equal(columns["V(TAP8)"], [0.7, 0.7, 0.56, 0.28, 0.0])
    assert measure.edge_times(time, columns["v(tap0)"], VDD) == pytest.approx([17.5 * PS], abs=EXACT)
    assert measure.edge_times(time, columns["V(TAP8)"], VDD, "fall") == pytest.approx([27.5 * PS], abs=EXACT)
    assert measure.power_mw(time, columns["vdd#branch"], VDD, 0.0, 40 * PS) == pytest.approx(0.07, rel=1e-12)


@pytest.mark.parametrize("name", [
    "wrdata_garbled.txt",
    "wrdata_truncated.txt",
    "wrdata_no_header.txt",
    "wrdata_header_only.txt",
    "wrdata_two_scales.txt",
    "wrdata_nan.txt",
])
def test_read_wrdata_rejects_damaged_files(name):
    with pytest.raises(ValueError):
        measure.read_ngspice_wrdata(CASES / name, ["v(tap0)"])


def test_read_wrdata_rejects_missing_file_and_column():
    with pytest.raises(FileNotFoundError):
        measure.read_ngspice_wrdata(CASES / "wrdata_absent.txt", ["v(tap0)"])
    with pytest.raises(ValueError):
        measure.read_ngspice_wrdata(CASES / "wrdata_single.txt", ["v(tap9)"])
    with pytest.raises(ValueError):
        measure.read_ngspice_wrdata(CASES / "wrdata_single.txt", [])


# model characterisation and comparison

def test_follow_edges_tracks_each_edge_and_marks_a_swallowed_pulse():
    taps = [[0.0, 10.0, 20.0], [3.0, 23.0], [6.0, 16.0, 26.0]]
    times = measure.follow_edges(taps, 5.0)

    np.testing.assert_array_equal(times[0], [0.0, 3.0, 6.0])
    assert np.isnan(times[1, 1]) and np.isnan(times[1, 2])
    np.testing.assert_array_equal(times[2], [20.0, 23.0, 26.0])


def test_follow_edges_rejects_bad_input():
    with pytest.raises(ValueError):
        measure.follow_edges([[0.0, 10.0]], 5.0)
    with pytest.raises(ValueError):
        measure.follow_edges([[0.0, 10.0], [12.0, 3.0]], 5.0)
    with pytest.raises(ValueError):
        measure.follow_edges([[0.0, 10.0], [3.0, 13.0]], -5.0)


def test_lock_cycles_counts_from_the_last_entry():
    assert measure.lock_cycles(measure.read_trace(CASES / "trace_relocks.csv")) == 4
    assert measure.lock_cycles({"locked": np.ones(5)}) == 0


@pytest.mark.parametrize("name", [
    "trace_ends_unlocked.csv",
    "trace_garbled.csv",
    "trace_skipped_cycle.csv",
    "trace_no_locked.csv",
    "trace_short_row.csv",
])
def test_lock_cycles_rejects_unlocked_and_damaged_traces(name):
    with pytest.raises(ValueError):
        measure.lock_cycles(measure.read_trace(CASES / name))


def test_trace_must_exist_and_hold_only_zero_or_one_for_locked():
    with pytest.raises(FileNotFoundError):
        measure.read_trace(CASES / "trace_absent.csv")
    with pytest.raises(ValueError):
        measure.lock_cycles({"locked": np.array([0.0, 2.0, 1.0])})


# lock by the logic and by the loop's error

def lock_trace(errors_ps, locked_from, tail=0):
    errors = np.r_[errors_ps, np.full(tail, 0.5)] * PS
    return {"error_s": errors, "locked": (np.arange(errors.size) >= locked_from).astype(float)}


# at 500 ps the band is 5 ps: -6 ps is outside and -4 ps inside
OPENING = [-40, -20, -12, -6, -4, -2, -1]


@pytest.mark.parametrize("locked_from, expected", [(10, 10), (2, 4)])
def test_loop_lock_takes_the_later_of_logic_and_error(locked_from, expected):
    logic, settled, later = measure.loop_lock(lock_trace(OPENING, locked_from, tail=30), PERIOD, 16)
    assert (logic, settled, later) == (locked_from, 4, expected)


@pytest.mark.parametrize("period, settled", [(1000 * PS, 3), (250 * PS, 5)])
def test_loop_lock_band_follows_the_period(period, settled):
    assert measure.loop_lock(lock_trace(OPENING, 0, tail=30), period, 16)[1] == settled


def test_loop_lock_counts_from_the_last_entry_into_the_band():
    errors = [-20, -8, -3, -1, 0, 1, 2, 8, 4, 2, 1]
    assert measure.loop_lock(lock_trace(errors, 0, tail=30), PERIOD, 16)[1:] == (8, 8)
    assert measure.loop_lock(lock_trace([-1, -2, 6, -9, 1], 0, tail=30), PERIOD, 16)[1] == 4


@pytest.mark.parametrize("errors, tail, hold", [
    ([-40, -20, -10, -6, -7, -6], 0, 1),
    (OPENING, 30, 40),
    (OPENING, 24, 28),
])
def test_loop_lock_fails_where_it_cannot_be_judged(errors, tail, hold):
    with pytest.raises(ValueError):
        measure.loop_lock(lock_trace(errors, 0, tail=tail), PERIOD, hold)


def test_loop_lock_holds_the_run_after_the_later_lock():
    # settled at 4, but the logic locks at 30, and 37 rows leave 7 after it
    trace = lock_trace(OPENING, 30, tail=30)
    assert measure.loop_lock(trace, PERIOD, 7)[2] == 30
    with pytest.raises(ValueError):
        measure.loop_lock(trace, PERIOD, 8)


@pytest.mark.parametrize("change", ["no_error", "no_locked", "period", "nan", "lengths", "hold"])
def test_loop_lock_rejects_bad_input(change):
    trace = lock_trace(OPENING, 0, tail=30)
    period, hold = PERIOD, 16
    if change == "no_error":
        del trace["error_s"]
    elif change == "no_locked":
        del trace["locked"]
    elif change == "period":
        period = 0.0
    elif change == "nan":
        trace["error_s"][3] = np.nan
    elif change == "lengths":
        trace["locked"] = trace["locked"][:-1]
    else:
        hold = 0
    with pytest.raises(ValueError):
        measure.loop_lock(trace, period, hold)


# a range step while locked

def step_trace(jump_ps=-60.0, overshoot_ps=0.0, relock=28, settle=40, cycles=400):
    """Locked in band 5 from cycle 10; locked falls at 30 and band 4 applies from 32, where the line
    opens jump_ps off 500 ps, swings overshoot_ps on the next cycle and is back within 1 ps at 32 + settle."""
    delay = np.full(cycles, 500.0)
    delay[32] += jump_ps
    delay[33] += overshoot_ps
    delay[34:32 + settle] += jump_ps / 4
    delay[32 + settle:] += 0.5
    locked = np.zeros(cycles)
    locked[10:30] = 1
    locked[32 + relock:] = 1
    band = np.where(np.arange(cycles) < 32, 5.0, 4.0)
    band[:5] = 8
    return {"band": band, "delay_s": delay * PS, "error_s": (delay - 500.0) * PS, "locked": locked}


def test_range_step_moves_each_phase_by_its_share():
    found = measure.range_step(step_trace(), PERIOD, 64)
    assert (found["step"], found["band_before"], found["band_after"]) == (32, 5, 4)
    np.testing.assert_allclose(found["excursion"], -7.5 * PS * np.arange(1, 9), rtol=0, atol=EXACT)
    assert found["relock"] == 40


@pytest.mark.parametrize("jump, overshoot, worst", [(-60.0, 70.0, 70.0), (30.0, -20.0, 30.0), (-25.0, 20.0, -25.0)])
def test_range_step_keeps_the_largest_move_with_its_sign(jump, overshoot, worst):
    found = measure.range_step(step_trace(jump, overshoot), PERIOD, 64)
    assert found["excursion"][7] == pytest.approx(worst * PS, abs=EXACT)
    assert found["excursion"][0] == pytest.approx(worst / 8 * PS, abs=EXACT)


@pytest.mark.parametrize("relock, settle, expected", [(28, 40, 40), (60, 20, 60)])
def test_range_step_relock_is_the_later_of_logic_and_error(relock, settle, expected):
    assert measure.range_step(step_trace(relock=relock, settle=settle), PERIOD, 64)["relock"] == expected


def test_range_step_reads_the_locked_line_before_the_step():
    trace = step_trace()
    trace["delay_s"][22:30] += 2 * PS
    found = measure.range_step(trace, PERIOD, 64)
    assert found["excursion"][7] == pytest.approx(-62 * PS, abs=EXACT)


@pytest.mark.parametrize("change", ["no_step", "second_step", "unlocked_before", "late_step", "short_lock",
                                    "never_relocks", "short_record", "no_delay"])
def test_range_step_rejects_what_is_not_a_step_while_locked(change):
    trace = step_trace()
    hold = 64
    if change == "no_step":
        trace["band"][32:] = 5
    elif change == "second_step":
        trace["band"][200:] = 5
    elif change == "unlocked_before":
        trace["locked"][10:30] = 0
    elif change == "late_step":
        trace["locked"][24:30] = 0
    elif change == "short_lock":
        trace["locked"][10:25] = 0
    elif change == "never_relocks":
        trace["locked"][-1] = 0
    elif change == "short_record":
        hold = 400
    else:
        del trace["delay_s"]
    with pytest.raises(ValueError):
        measure.range_step(trace, PERIOD, hold)


def decay(ratio, cycles=300, step=25 * PS, final=0.0):
    return final + step * ratio ** np.arange(cycles)


def exact_bandwidth(gain, reference):
    ratio = 1 - gain
    return np.arccos((1 + ratio ** 2 - 2 * gain ** 2) / (2 * ratio)) * reference / (2 * np.pi)


@pytest.mark.parametrize("gain", [0.07, 0.15, 0.3])
def test_bandwidth_of_a_first_order_decay(gain):
    found = measure.closed_loop_bandwidth(decay(1 - gain), 2e9, 50)

    assert found == pytest.approx(exact_bandwidth(gain, 2e9), rel=1e-6)
    # about 52 MHz for g = 0.15, against -ln(1 - g) Fref / 2 pi
    assert found == pytest.approx(-np.log(1 - gain) * 2e9 / (2 * np.pi), rel=0.02)


def test_bandwidth_ignores_sign_and_final_value_and_scales_with_reference():
    reference = measure.closed_loop_bandwidth(decay(0.85), 2e9, 50)

    assert measure.closed_loop_bandwidth(decay(0.85, step=-4 * PS, final=3 * PS), 2e9, 50) == pytest.approx(reference, rel=1e-6)
    assert measure.closed_loop_bandwidth(decay(0.85), 1.6e9, 50) == pytest.approx(0.8 * reference, rel=1e-6)
    assert measure.closed_loop_bandwidth(decay(0.85 ** 2), 2e9, 50) > 1.8 * reference


def test_bandwidth_of_a_loop_faster_than_half_the_reference():
    assert measure.closed_loop_bandwidth(decay(0.0), 2e9, 50) == 1e9
    assert measure.closed_loop_bandwidth(decay(0.1), 2e9, 50) == 1e9
    assert measure.closed_loop_bandwidth(decay(0.3), 2e9, 50) < 1e9


def test_bandwidth_rejects_unsettled_and_short_records():
    with pytest.raises(ValueError):
        measure.closed_loop_bandwidth(25 * PS * 1.01 ** np.arange(300), 2e9, 50)
    with pytest.raises(ValueError):
        measure.closed_loop_bandwidth(decay(0.85, cycles=60), 2e9, 50)
    with pytest.raises(ValueError):
        measure.closed_loop_bandwidth(np.zeros(300), 2e9, 50)


def test_decay_ratios_read_the_known_ratio():
    ratios = measure.decay_ratios(decay(0.8, final=2 * PS), 50)

    np.testing.assert_allclose(ratios, 0.8, rtol=1e-9)
    assert ratios.size == 10


def test_step_difference_is_the_largest_gap_in_either_order():
    model = decay(0.85, cycles=120)
    transistors = decay(0.8, cycles=120, final=1 * PS)
    gaps = 25 * PS * np.abs(0.85 ** np.arange(120) - 0.8 ** np.arange(120))
    expected = 100 * gaps.max() / (25 * PS)

    assert measure.step_difference(model, transistors, 25 * PS, 8) == pytest.approx(expected, rel=0.01)
    assert measure.step_difference(transistors, model, 25 * PS, 8) == pytest.approx(expected, rel=0.01)
    assert measure.step_difference(model, model, 25 * PS, 8) == 0


def test_step_difference_rejects_unsettled_responses():
    with pytest.raises(ValueError):
        measure.step_difference(decay(0.99, cycles=40), decay(0.8, cycles=40), 25 * PS, 8)
    with pytest.raises(ValueError):
        measure.step_difference(decay(0.8, cycles=40), decay(0.8, cycles=40), -25 * PS, 8)


# first feedback edge

def test_opening_lag_known_answer():
    assert measure.opening_lag([200 * PS, 700 * PS], [249 * PS, 749 * PS], 125 * PS) == pytest.approx(49 * PS, abs=EXACT)


def test_opening_lag_fails_on_an_early_or_late_output():
    with pytest.raises(ValueError, match="before its source"):
        measure.opening_lag([200 * PS, 700 * PS], [150 * PS, 249 * PS, 749 * PS], 125 * PS)
    with pytest.raises(ValueError, match="beyond"):
        measure.opening_lag([200 * PS, 700 * PS], [749 * PS], 125 * PS)


def test_opening_lag_fails_without_edges():
    with pytest.raises(ValueError):
        measure.opening_lag([], [249 * PS], 125 * PS)
    with pytest.raises(ValueError):
        measure.opening_lag([200 * PS], [np.nan], 125 * PS)


# operating point starts

def test_nodesets_known_answer():
    lines = measure.nodesets(CASES / "nodev_line.txt")
    assert len(lines) == 9
    assert lines[0] == ".nodeset v(vdd)=0.7"
    assert lines[1] == ".nodeset v(vctrl)=0.384892"
    assert all(line.startswith(".nodeset v(") for line in lines)


@pytest.mark.parametrize("text, words", [
    ("* Intermediate Transient Solution\n", "no node voltage"),
    (".ic v(vdd) = 0.7\n.ic v(vdd) = 0.7\n", "given twice"),
    (".ic v(vdd) = nan\n", "not a node voltage"),
    (".ic v(vdd) = 0.7 volts\n", "not a node voltage"),
    (".ic i(vdd) = 1e-3\n", "not a node voltage"),
])
def test_nodesets_refuse_garbled_files(tmp_path, text, words):
    path = tmp_path / "nodev.txt"
    path.write_text(text)
    with pytest.raises(ValueError, match=words):
        measure.nodesets(path)


def test_nodesets_need_the_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        measure.nodesets(tmp_path / "missing.txt")
