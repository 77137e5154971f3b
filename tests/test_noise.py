from pathlib import Path

import numpy as np
import pytest

from horvek import noise

CASES = Path(__file__).parent / "cases"
PS = 1e-12
FC = 1e-15
REFERENCE = 2e9


# kicked-line sensitivity

def kicked_delays(gamma, charge=0.4 * FC, drift=0.02 * PS):
    """Delays of a kick run whose baseline drifts by `drift` a cycle, with the shift gamma(node, tau) * charge."""
    schedule = noise.kick_schedule()
    delays = np.full(schedule[-1][0] + 1, np.nan)
    for cycle, node, tau in schedule:
        delays[cycle] = 500 * PS + drift * cycle + (0 if node is None else gamma(node, tau) * charge)
    return schedule, delays


def synthetic_gamma(node, tau):
    # charge on the falling first-inverter node delays the edge, on the rising tap it speeds it up
    sign = 1 if node == "mid" else -1
    return sign * 3e3 * np.exp(-((tau - 10 * PS) / (20 * PS)) ** 2)


def test_sensitivity_recovers_a_synthetic_delay_shift_with_its_sign():
    schedule, delays = kicked_delays(synthetic_gamma)

    found = noise.node_sensitivity(delays, schedule, 0.4 * FC)

    assert set(found) == {"mid", "out"}
    for node, (tau, gamma) in found.items():
        np.testing.assert_allclose(tau, np.sort(noise.OFFSETS))
        np.testing.assert_allclose(gamma, synthetic_gamma(node, tau), rtol=1e-6, atol=1e-3)
    assert found["mid"][1].max() == pytest.approx(3e3 * np.exp(-0.09), rel=1e-6)
    assert found["out"][1].min() == pytest.approx(-3e3 * np.exp(-0.09), rel=1e-6)


def test_sensitivity_scales_with_the_charge_given():
    schedule, delays = kicked_delays(synthetic_gamma, charge=0.8 * FC)

    tau, gamma = noise.node_sensitivity(delays, schedule, 0.4 * FC)["mid"]

    np.testing.assert_allclose(gamma, 2 * synthetic_gamma("mid", tau), rtol=1e-6, atol=1e-3)


def test_a_kick_cycle_without_a_delay_fails():
    schedule, delays = kicked_delays(synthetic_gamma)
    kicked = next(cycle for cycle, node, _ in schedule if node == "out")
    delays[kicked] = np.nan

    with pytest.raises(ValueError, match=f"cycle {kicked}"):
        noise.node_sensitivity(delays, schedule, 0.4 * FC)


def test_a_missing_kick_cycle_at_the_end_of_the_record_fails():
    schedule, delays = kicked_delays(synthetic_gamma)

    with pytest.raises(ValueError, match="has no delay"):
        noise.node_sensitivity(delays[:-3], schedule, 0.4 * FC)


def test_sensitivity_needs_two_baseline_cycles():
    schedule, delays = kicked_delays(synthetic_gamma)
    single = [entry for entry in schedule if entry[1] is not None] + [schedule[0]]

    with pytest.raises(ValueError, match="baseline"):
        noise.node_sensitivity(delays, single, 0.4 * FC)


def test_kick_schedule_opens_and_closes_on_a_baseline_and_kicks_each_offset_once():
    schedule = noise.kick_schedule()
    cycles = [entry[0] for entry in schedule]

    assert cycles == list(range(noise.WARM_CYCLES, noise.WARM_CYCLES + len(schedule)))
    assert schedule[0][1] is None and schedule[-1][1] is None
    for node in noise.NODES:
        assert sorted(tau for _, kicked, tau in schedule if kicked == node) == sorted(noise.OFFSETS)


# noise over the transition

def test_white_variance_of_a_constant_sensitivity_window():
    tau = np.linspace(0, 50 * PS, 11)

    variance = noise.white_variance(tau, np.full(11, 2e3), np.full(11, 4e-23))

    assert variance == pytest.approx(0.5 * 2e3 ** 2 * 4e-23 * 50 * PS, rel=1e-12)


def test_flicker_adds_amplitudes_over_the_transition():
    tau = np.linspace(0, 50 * PS, 11)
    frequency = np.array([1e6, 1e7])
    flicker = np.outer(np.full(11, 1.0), 1e-16 / frequency)

    psd = noise.flicker_psd(tau, np.full(11, 2e3), flicker)

    np.testing.assert_allclose(psd, (2e3 * 50 * PS) ** 2 * 1e-16 / frequency, rtol=1e-12)


def test_bias_coupling_keeps_the_sign_of_the_product():
    tau = np.linspace(0, 40 * PS, 5)

    assert noise.bias_coupling(tau, np.full(5, 3e3), np.full(5, -2e-4)) == pytest.approx(-3e3 * 2e-4 * 40 * PS)
    assert noise.bias_coupling(tau, np.full(5, -3e3), np.full(5, -2e-4)) == pytest.approx(3e3 * 2e-4 * 40 * PS)


def test_split_finds_white_floor_and_flicker_and_ignores_the_roll_off_above_1_ghz():
    frequency = np.geomspace(1e5, 1e10, 26)
    psd = 1e-23 + 1e-17 / frequency
    psd[frequency > 2e9] = 2e-24

    white, flicker = noise.split_psd(frequency, psd)

    assert white == pytest.approx(1e-23 + 1e-26, rel=1e-9)
    low = frequency <= 1e8
    np.testing.assert_allclose(flicker[low], 1e-17 / frequency[low] - 1e-26, rtol=1e-9)
    assert np.all(flicker >= 0)


@pytest.mark.parametrize("frequency, psd", [
    ([1e5, 1e6], [1.0, 1.0]),
    ([1e5, 1e7, 1e6], [1.0, 1.0, 1.0]),
    ([1e5, 1e6, 1e7], [1.0, -1.0, 1.0]),
    ([1e5, 1e6, 1e7], [1.0, np.nan, 1.0]),
    ([2e9, 5e9, 1e10], [1.0, 1.0, 1.0]),
])
def test_split_refuses_a_spectrum_it_cannot_read(frequency, psd):
    with pytest.raises(ValueError):
        noise.split_psd(frequency, psd)


def test_pump_charge_of_white_current_over_its_on_time():
    frequency = np.geomspace(1e5, 1e10, 26)
    on = (frequency, np.full(26, 1e-22))
    off = (frequency, np.zeros(26))

    psd = noise.pump_charge_psd([1e6, 1e8], on, off, 50 * PS, 500 * PS)

    np.testing.assert_allclose(psd, 50 * PS * 500 * PS * 1e-22, rtol=1e-9)


def test_pump_charge_weights_flicker_by_the_window_squared_and_off_time_by_its_own_window():
    frequency = np.geomspace(1e5, 1e10, 26)
    on = (frequency, 1e-15 / frequency + 1e-22)
    off = (frequency, np.full(26, 1e-26))

    psd = noise.pump_charge_psd([1e6], on, off, 50 * PS, 500 * PS)

    expected = (50 * PS) ** 2 * (1e-21 - 1e-24) + 50 * PS * 500 * PS * (1e-22 + 1e-24) + 450 * PS * 500 * PS * 1e-26
    assert psd[0] == pytest.approx(expected, rel=1e-6)


def test_pump_on_time_outside_the_period_fails():
    frequency = np.geomspace(1e5, 1e10, 26)
    spectrum = (frequency, np.full(26, 1e-22))

    with pytest.raises(ValueError, match="on time"):
        noise.pump_charge_psd([1e6], spectrum, spectrum, 600 * PS, 500 * PS)


# loop shaping and integration

def test_loop_bandwidth_of_the_planned_gain():
    # the plan's g = 0.15 at 2.0 GHz is about 52 MHz
    assert noise.bandwidth(0.15, REFERENCE) == pytest.approx(51.73e6, rel=1e-3)


def test_line_noise_is_high_passed_and_pump_noise_low_passed():
    gain = 0.2
    assert noise.highpass([1.0], gain, REFERENCE)[0] == pytest.approx((2 * np.pi / REFERENCE / gain) ** 2, rel=1e-6)
    assert noise.highpass([REFERENCE / 2], gain, REFERENCE)[0] == pytest.approx(4 / (2 - gain) ** 2, rel=1e-12)
    assert noise.lowpass([1.0], gain, REFERENCE)[0] == pytest.approx(1 / gain ** 2, rel=1e-6)
    assert noise.lowpass([REFERENCE / 2], gain, REFERENCE)[0] == pytest.approx(1 / (2 - gain) ** 2, rel=1e-12)


def test_closed_loop_and_error_response_add_to_one():
    frequency = np.geomspace(1e6, 1e9, 7)
    gain = 0.18
    closed = gain / (np.exp(2j * np.pi * frequency / REFERENCE) - 1 + gain)

    np.testing.assert_allclose(noise.error_response(frequency, gain, REFERENCE) + closed, 1, atol=1e-12)


@pytest.mark.parametrize("gain", [0.0, -0.1, 1.0, 1.5])
def test_loop_gain_outside_0_to_1_fails(gain):
    with pytest.raises(ValueError, match="loop gain"):
        noise.loop_gain(gain * 340 * FC / 1.2e-9, 1.2e-9, 340 * FC)


def test_white_noise_through_a_first_order_high_pass_integrates_to_the_closed_form():
    corner, level = 50e6, 1e-33
    frequency = np.geomspace(1e6, 1e9, 301)
    psd = level * frequency ** 2 / (frequency ** 2 + corner ** 2)

    rms = noise.rms_in_band(frequency, psd, 1e6, 1e9)

    exact = level * ((1e9 - 1e6) - corner * (np.arctan(1e9 / corner) - np.arctan(1e6 / corner)))
    assert rms == pytest.approx(np.sqrt(exact), rel=1e-3)


def test_flicker_and_white_integrate_to_their_closed_forms():
    coarse = np.geomspace(1e5, 1e10, 26)
    assert noise.rms_in_band(coarse, 1e-20 / coarse, 1e6, 1e9) == pytest.approx(np.sqrt(1e-20 * np.log(1e3)), rel=1e-9)

    grid = np.geomspace(1e6, 1e9, 301)
    white = noise.rms_in_band(grid, np.full(grid.size, 1e-33), 1e6, 1e9)
    assert white == pytest.approx(np.sqrt(1e-33 * (1e9 - 1e6)), rel=1e-6)
    # a band inside the sweep, its ends between the points
    assert noise.rms_in_band(grid, np.full(grid.size, 1e-33), 2.5e6, 7.5e8) == pytest.approx(
        np.sqrt(1e-33 * (7.5e8 - 2.5e6)), rel=1e-6)


@pytest.mark.parametrize("frequency, psd", [
    ([2e6, 1e9], [1e-33, 1e-33]),
    ([1e6, 5e8], [1e-33, 1e-33]),
    ([1e6, 1e9], [1e-33, -1e-33]),
    ([1e6, 1e9], [1e-33, np.inf]),
])
def test_integration_refuses_a_short_or_bad_spectrum(frequency, psd):
    with pytest.raises(ValueError):
        noise.rms_in_band(np.array(frequency), np.array(psd), 1e6, 1e9)


def test_interpolation_outside_the_sweep_fails():
    with pytest.raises(ValueError, match="covers"):
        noise.log_interp([1e4, 1e6], [1e5, 1e10], [1.0, 1.0])


# operating point

@pytest.mark.parametrize("order", [1, -1])
def test_secant_and_gain_use_the_two_closest_trials_in_either_order(order):
    tried = [(0.58, 466.9 * PS), (0.52, 540.0 * PS), (0.54, 510.0 * PS), (0.30, 900.0 * PS)][::order]

    assert noise.secant(tried, 500 * PS) == pytest.approx(0.54 + 10 / 43.1 * 0.04, rel=1e-12)
    assert noise.delay_gain(tried, 500 * PS, 0.7) == pytest.approx(43.1 * PS / (0.04 * 0.7), rel=1e-12)


def test_secant_needs_two_distinct_trials():
    with pytest.raises(ValueError):
        noise.secant([(0.58, 466.9 * PS)], 500 * PS)
    with pytest.raises(ValueError):
        noise.secant([(0.58, 466.9 * PS), (0.58, 466.9 * PS)], 500 * PS)


# files

def test_spectrum_file_is_read_as_a_psd():
    frequency, psd = noise.read_spectrum(CASES / "noise_spectrum.txt")

    np.testing.assert_allclose(frequency, np.geomspace(1e5, 1e10, 6))
    assert psd[0] == pytest.approx(9e-22)
    assert psd[3] == pytest.approx(1.6e-23)


@pytest.mark.parametrize("name", ["noise_spectrum_nan.txt", "noise_spectrum_header_only.txt",
                                  "noise_spectrum_garbled.txt", "noise_spectrum_input.txt"])
def test_a_bad_spectrum_file_fails(name):
    with pytest.raises(ValueError):
        noise.read_spectrum(CASES / name)


def test_no_spectrum_file_fails(tmp_path):
    with pytest.raises(OSError):
        noise.read_spectrum(tmp_path / "stage_0.dat")


def test_spectra_file_round_trip(tmp_path):
    grid = np.geomspace(1e6, 1e9, 5)
    spectra = {"line": np.full(5, 1e-35), "bias": np.full(5, 2e-35), "pump": np.linspace(1, 5, 5) * 1e-34}
    path = tmp_path / "noise_spectra.csv"

    noise.write_spectra(path, grid, spectra, "tt", 8, 0.53)
    frequency, read = noise.read_spectra(path)

    np.testing.assert_allclose(frequency, grid)
    assert list(read) == ["line", "bias", "pump"]
    for name in spectra:
        np.testing.assert_allclose(read[name], spectra[name])


def test_a_spectra_file_from_elsewhere_fails(tmp_path):
    path = tmp_path / "noise_spectra.csv"
    path.write_text("frequency_hz,line_s2_per_hz\n1e6,1e-35\n1e9,1e-35\n")

    with pytest.raises(ValueError, match="not a spectra file"):
        noise.read_spectra(path)


def line_file(path, delay, lost=None, cycles=6, vdd=0.7):
    """wrdata of a running line with its edges at fixed offsets from each reference edge."""
    t = np.arange(0, 100 * PS + (cycles + 1.3) * 500 * PS, 0.5 * PS)
    offsets = {"v(buf0)": 104 * PS, noise.STAGE_INPUT: 250 * PS, noise.NODES["mid"][0]: 269 * PS,
               noise.NODES["out"][0]: 308 * PS, "v(phase8)": 104 * PS + delay}
    columns = []
    for probe in noise.PROBES:
        if probe not in offsets:
            columns.append(np.full(t.size, 0.3))
            continue
        falling = probe == noise.NODES["mid"][0]
        level = np.zeros(t.size)
        for cycle in range(cycles):
            if probe == "v(phase8)" and cycle == lost:
                continue
            edge = 100 * PS + cycle * 500 * PS + offsets[probe]
            level = np.maximum(level, np.interp(t, [edge - 10 * PS, edge + 10 * PS, edge + 240 * PS, edge + 260 * PS],
                                                [0, vdd, vdd, 0], left=0, right=0))
        columns.append(vdd - level if falling else level)
    np.savetxt(path, np.column_stack([t, *columns]), header=" ".join(["time", *noise.PROBES]), comments="")


def test_line_record_reads_delay_and_node_crossings(tmp_path):
    line_file(tmp_path / "line.dat", 467 * PS)

    record = noise.read_line(tmp_path / "line.dat", 0.7, 6)

    np.testing.assert_allclose(record.delay, 467 * PS, atol=1e-16)
    np.testing.assert_allclose(record.crossings["mid"], 269 * PS, atol=1e-16)
    np.testing.assert_allclose(record.crossings["out"] - record.crossings["input"], 58 * PS, atol=1e-16)


def test_line_record_leaves_a_lost_edge_without_a_delay(tmp_path):
    line_file(tmp_path / "line.dat", 540 * PS, lost=3)

    record = noise.read_line(tmp_path / "line.dat", 0.7, 6)

    assert np.isnan(record.delay[3])
    np.testing.assert_allclose(np.delete(record.delay, 3), 540 * PS, atol=1e-16)


def test_flight_average_of_a_slow_bias_wobble_is_whole_and_of_one_at_the_reference_vanishes():
    average = noise.flight_average([1.0, REFERENCE / 2, REFERENCE], REFERENCE)

    assert abs(average[0]) == pytest.approx(1, abs=1e-9)
    assert abs(average[1]) == pytest.approx(1 / (8 * np.sin(np.pi / 16)), rel=1e-12)
    assert abs(average[2]) == pytest.approx(0, abs=1e-12)


def test_kick_sources_put_the_charge_at_each_offset_from_the_crossing():
    schedule = noise.kick_schedule()
    crossings = {"mid": 286.07 * PS, "out": 328.53 * PS}

    text, centres = noise.kick_sources(schedule, crossings)

    for node in noise.NODES:
        line = next(row for row in text.splitlines() if row.startswith(f"Ikick_{node} "))
        values = np.array(line[line.index("pwl(") + 4:-1].split(), dtype=float)
        t, current = values[0::2], values[1::2]
        kicks = [(cycle, offset) for cycle, kicked, offset in schedule if kicked == node]
        assert t.size == 1 + 4 * len(kicks) and np.all(np.diff(t) > 0)
        for index, (cycle, offset) in enumerate(kicks):
            corners = slice(1 + 4 * index, 5 + 4 * index)
            charge = np.sum(0.5 * (current[corners][1:] + current[corners][:-1]) * np.diff(t[corners]))
            assert charge == pytest.approx(noise.KICK_CHARGE, rel=1e-3)
            assert np.mean(t[corners]) == pytest.approx(100 * PS + cycle * 500 * PS + crossings[node] + offset,
                                                        abs=2e-15)
            assert centres[cycle] == pytest.approx(np.mean(t[corners]), abs=2e-15)


# held bias points of the stage deck

def test_an_unphysical_point_is_moved_by_the_nudge(monkeypatch):
    points = [("mid", [0.61, 0.14, 0.25]), ("out", [0.30, 0.40, 0.20])]
    answers = iter([[2.6e7, 9e-5], [9.0e-5, 9e-5]])
    seen = []

    def held(corner, folder, name, band, bias, given):
        seen.append([levels[0] for _, levels in given])
        return next(answers)

    monkeypatch.setattr(noise, "held_currents", held)
    moved = noise.physical_points(None, None, 6, (0.38, 0.28), points)
    assert moved[0][1] == pytest.approx([0.61 + noise.NUDGE, 0.14, 0.25])
    assert moved[1][1] == [0.30, 0.40, 0.20]
    assert seen[1] == pytest.approx([0.611, 0.30])


def test_physical_points_are_kept(monkeypatch):
    points = [("mid", [0.2, 0.6, 0.0]), ("out", [0.4, 0.3, 0.1])]
    monkeypatch.setattr(noise, "held_currents", lambda *args: [1e-4, 2e-4])
    assert noise.physical_points(None, None, 6, (0.38, 0.28), points) is points


@pytest.mark.parametrize("second", [[3e-2, 1e-4], [float("nan"), 1e-4]])
def test_a_point_still_unphysical_fails(monkeypatch, second):
    answers = iter([[5.0, 1e-4], second])
    monkeypatch.setattr(noise, "held_currents", lambda *args: next(answers))
    with pytest.raises(noise.SimulationError, match="not a physical operating point"):
        noise.physical_points(None, None, 6, (0.38, 0.28), [("mid", [0.6, 0.1, 0.2]), ("out", [0.3, 0.4, 0.2])])
