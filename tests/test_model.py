"""Loop model through its harness: table look-up, loop gain, pump sign and the parameter reader."""

import csv
import subprocess
from pathlib import Path

import numpy as np
import pytest

from horvek import characterise, measure

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
LINEAR = CASES / "model_linear.txt"

# model_linear.txt: 1 ps/mV, 50 uA, 200 fF, so g = 50e-6 * 1e-9 / 200e-15
GAIN = 0.25


@pytest.fixture(scope="session")
def harness():
    build = ROOT / "build" / "test_model"
    done = subprocess.run(["make", "-C", str(ROOT / "model"), f"BUILD={build}"], capture_output=True, text=True)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    return build / "model" / "horvek_harness"


def run(harness, *arguments):
    return subprocess.run([str(harness), *map(str, arguments)], capture_output=True, text=True)


def figures(text):
    return {name.strip(): float(value) for name, value in (line.split("=") for line in text.splitlines())}


def trace(harness, tmp_path, params, band, vctrl, cycles=40):
    path = tmp_path / "trace.csv"
    done = run(harness, "--params", params, "--open", band, vctrl, "--cycles", cycles, "--trace", path)
    assert done.returncode == 0, done.stderr
    with open(path) as handle:
        return [{key: float(value) for key, value in row.items()} for row in csv.DictReader(handle)]


@pytest.mark.parametrize("band, delay, expected", [(5, 500e-12, 0.35), (5, 490e-12, 0.36), (6, 560e-12, 0.34)])
def test_query_vctrl(harness, band, delay, expected):
    done = run(harness, "--params", LINEAR, "--query-vctrl", band, delay)
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["vctrl"] == pytest.approx(expected, abs=1e-6)


def test_query_out_of_table_fails(harness):
    assert run(harness, "--params", LINEAR, "--query-vctrl", 5, 700e-12).returncode != 0


@pytest.mark.parametrize("start_ps", [-10, -30])
def test_error_shrinks_by_the_loop_gain(harness, tmp_path, start_ps):
    # a short line decays by 1 - g a cycle from the first pairing on
    rows = trace(harness, tmp_path, LINEAR, 5, 0.35 - start_ps * 1e-3)
    assert rows[0]["error_s"] == pytest.approx(start_ps * 1e-12, abs=1e-15)
    for before, after in zip(rows[0:5], rows[1:6]):
        assert after["error_s"] / before["error_s"] == pytest.approx(1 - GAIN, abs=1e-3)
    assert abs(rows[-1]["error_s"]) < 0.01e-12


def test_long_line_opens_on_the_wrong_edge(harness, tmp_path):
    # armed on a line 10 ps long: the first fb edge pairs with the reference edge after next, so dn
    # is on for T - 10 ps + t_rst against t_rst of up; the next fb edge falls in the reset and is lost
    rows = trace(harness, tmp_path, LINEAR, 5, 0.34, cycles=100)
    assert rows[2]["vctrl"] - rows[0]["vctrl"] == pytest.approx(-50e-6 * 490e-12 / 200e-15, rel=1e-3)
    assert abs(rows[-1]["error_s"]) < 0.01e-12


def test_bias_lag_slows_the_first_step(harness, tmp_path):
    # The pump takes 2.5 mV off vctrl after the first pairing. The bias has half of that step a
    # period later, and the next edge, whose stage k sees it (k - 1/2) 490 ps / 8 - 40 ps after
    # the reset, sees 23.47% of it: 0.587 mV, 0.587 ps of a 1 ps/mV line.
    rows = trace(harness, tmp_path, CASES / "model_lag.txt", 5, 0.36, cycles=200)
    assert rows[1]["vctrl"] == pytest.approx(0.3575, abs=1e-7)
    assert rows[1]["error_s"] == pytest.approx(-9.413279e-12, abs=1e-16)
    assert abs(rows[-1]["error_s"]) < 0.01e-12


def test_short_line_pumps_down(harness, tmp_path):
    rows = trace(harness, tmp_path, LINEAR, 5, 0.37, cycles=3)
    assert rows[1]["vctrl"] < rows[0]["vctrl"]
    assert rows[1]["delay_s"] > rows[0]["delay_s"]


def test_static_error_from_pump_mismatch(harness, tmp_path):
    # up 49 uA against down 50 uA: the line settles long by t_rst (I_dn - I_up) / I_up
    rows = trace(harness, tmp_path, CASES / "model_mismatch.txt", 5, 0.36, cycles=200)
    assert rows[-1]["error_s"] == pytest.approx(40e-12 * 1 / 49, rel=1e-3)


def test_locked_line_reads_in_lock(harness, tmp_path):
    rows = trace(harness, tmp_path, LINEAR, 5, 0.355, cycles=60)
    last = rows[-1]
    assert [last[bit] for bit in ("s2", "s3", "s5", "s8", "early", "late", "range_lo", "range_hi")] == [0, 0, 1, 1, 0, 0, 0, 0]


@pytest.mark.parametrize("vctrl, expected", [(0.326, 0), (0.318, 1)])
def test_s2_reads_tap_two_past_twice_the_period(harness, tmp_path, vctrl, expected):
    # Band 15 of model_linear.txt held at 1024 or 1032 ps, pump off, T = 500 ps. Tap 2 falls D/4 + T/2
    # after its launch, which is after the sense clock plus s = 7 ps only for D over 2 T + 4 s, 1028 ps.
    path = tmp_path / "trace.csv"
    done = run(harness, "--params", LINEAR, "--open", 15, vctrl, "--pump-scale", 0, "--cycles", 12, "--trace", path)
    assert done.returncode == 0, done.stderr
    with open(path) as handle:
        last = list(csv.DictReader(handle))[-1]
    assert float(last["delay_s"]) == pytest.approx(1000e-12 + (0.35 - vctrl) * 1e-9, abs=1e-15)
    assert (int(last["s2"]), int(last["s3"])) == (expected, 1)


def test_temperature_moves_the_table(harness):
    # band 5 is 40 ps faster at 105 C, so half of that at 65 C
    done = run(harness, "--params", LINEAR, "--temp", 65, "--query-vctrl", 5, 480e-12)
    assert figures(done.stdout)["vctrl"] == pytest.approx(0.35, abs=1e-6)


@pytest.mark.parametrize("name, message", [
    ("model_missing_key.txt", "missing key 'window_late'"),
    ("model_unknown_key.txt", "unknown key 'ladder_extra'"),
    ("model_garbled.txt", "'2.0e-13F' is not a number"),
    ("model_band_missing.txt", "no delay line for band 7 at 105 C"),
    ("model_none.txt", "cannot open"),
    ("model_partial_extra.txt", "delay line for a band that the bands line leaves out"),
    ("model_partial_missing.txt", "no delay line for band 6 at 25 C"),
    ("model_partial_order.txt", "bands must be listed once each, in ascending order"),
])
def test_bad_parameter_file_fails(harness, name, message):
    done = run(harness, "--params", CASES / name, "--open", 5, 0.35)
    assert done.returncode != 0
    assert message in done.stderr


def test_partial_file_runs_its_own_bands(harness, tmp_path):
    partial = CASES / "model_partial.txt"
    done = run(harness, "--params", partial, "--query-vctrl", 6, 560e-12)
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["vctrl"] == pytest.approx(0.34, abs=1e-6)
    assert trace(harness, tmp_path, partial, 5, 0.36) == trace(harness, tmp_path, LINEAR, 5, 0.36)


def test_partial_file_refuses_a_band_it_leaves_out(harness):
    done = run(harness, "--params", CASES / "model_partial.txt", "--open", 7, 0.35)
    assert done.returncode != 0
    assert "no delay table for band 7" in done.stderr


def test_unknown_option_fails(harness):
    assert run(harness, "--params", LINEAR, "--from-rest").returncode != 0


# the agreement bench's fit: the bands the search tries, and the one it keeps

# band b is 300 + 40 b ps at the search tap, so band 5 reads exactly T at 500 ps, which is not short
@pytest.mark.parametrize("period_ps, tried, kept", [(500, [8, 4, 6, 5], 4), (501, [8, 4, 6, 5], 5),
                                                    (2000, [8, 12, 14, 15], 15), (320, [8, 4, 2, 1, 0], 0)])
def test_searched_bands_follow_the_search(period_ps, tried, kept):
    delays = (300 + 40 * np.arange(16)) * 1e-12
    run = []

    def reads_short(band):
        run.append(band)
        return delays[band] < period_ps * 1e-12

    assert characterise.searched_bands(reads_short) == tried
    assert run == tried
    column = int(np.flatnonzero(np.isclose(characterise.GRID, characterise.SEARCH_TAP))[0])
    table = np.full((16, characterise.GRID.size), np.nan)
    table[tried, column] = delays[tried]
    if kept == 0 and delays[0] >= period_ps * 1e-12:
        with pytest.raises(characterise.SimulationError):
            characterise.search_band(table, period_ps * 1e-12)
    else:
        assert characterise.search_band(table, period_ps * 1e-12) == kept


def test_partial_fit_writes_only_its_bands(harness, tmp_path):
    grid = characterise.GRID
    corner = characterise.Corner("tt", 0.7, 25.0, tmp_path / "h", tmp_path / "n", tmp_path, 1.0)
    table = np.full((16, grid.size), np.nan)
    bands = [8, 9, 10, 12]
    for band in bands:
        table[band] = (300 + 40 * band - 500 * (grid - 0.5)) * 1e-12
    blocks = characterise.Blocks(corner, tables={25.0: table}, bands=bands, reset=40e-12, filter_c=340e-15,
                                 settle=0.5e-9, pump={"iup": np.full(grid.size, 50e-6), "idn": np.full(grid.size, 50e-6),
                                                      "ladder": [0.28, 0.35, 0.448, 0.406]},
                                 sense={"sense_offset": 8e-12, "window_early": 40e-12, "window_late": 40e-12},
                                 thresholds={"comp_lo": 0.28, "comp_hi": 0.42})
    params = tmp_path / "params.txt"
    params.write_text(characterise.parameter_text(blocks, "test"))
    lines = params.read_text().splitlines()
    assert "bands 8 9 10 12" in lines
    assert [int(line.split()[2]) for line in lines if line.startswith("delay ")] == bands
    # band 8 is 620 ps at 0.5 vdd and falls 0.5 ps/mV
    done = run(harness, "--params", params, "--query-vctrl", 8, 620e-12)
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["vctrl"] == pytest.approx(0.35, abs=1e-4)
    assert run(harness, "--params", params, "--query-vctrl", 11, 620e-12).returncode != 0


def test_agreement_fit_ramps_a_band_the_model_asks_for(tmp_path, monkeypatch):
    corner = characterise.Corner("tt", 0.7, 25.0, tmp_path / "h", tmp_path / "n", tmp_path, 1.0)
    blocks = characterise.Blocks(corner, bands=[8, 9, 10, 12])
    ramped, runs = [], []

    def ramp_more(band):
        ramped.append(band)
        blocks.bands = sorted(blocks.bands + [band])

    blocks.ramp_more = ramp_more

    def figures(params, folder, frequencies):
        runs.append(list(blocks.bands))
        if 11 not in blocks.bands:
            raise characterise.SimulationError("horvek_harness exited 2: horvek_harness: no delay table for band 11")
        return {}

    monkeypatch.setattr(characterise, "characterise", lambda *arguments: blocks)
    monkeypatch.setattr(characterise, "parameter_text", lambda *arguments: "")
    monkeypatch.setattr(characterise, "model_figures", figures)
    with pytest.raises(characterise.SimulationError, match="locks at none"):
        characterise.model_bench(corner, others=False, search_only=True)
    assert ramped == [11]
    assert runs == [[8, 9, 10, 12], [8, 9, 10, 11, 12]]


def test_full_fit_does_not_ramp_more(tmp_path, monkeypatch):
    corner = characterise.Corner("tt", 0.7, 25.0, tmp_path / "h", tmp_path / "n", tmp_path, 1.0)
    blocks = characterise.Blocks(corner)

    def figures(params, folder, frequencies):
        raise characterise.SimulationError("horvek_harness: no delay table for band 11")

    monkeypatch.setattr(characterise, "characterise", lambda *arguments: blocks)
    monkeypatch.setattr(characterise, "parameter_text", lambda *arguments: "")
    monkeypatch.setattr(characterise, "model_figures", figures)
    with pytest.raises(characterise.SimulationError, match="band 11"):
        characterise.model_bench(corner)


def delay_tables(path):
    return {int(line.split()[2]): np.array([float(word) for word in line.split()[3:]])
            for line in path.read_text().splitlines() if line.startswith("delay ")}


# both agreement runs read 16.383% at tt and 9.136% at ss; the search fit must stay within 0.25 points
@pytest.mark.parametrize("corner, expected", [("tt", 16.383), ("ss", 9.136)])
def test_agreement_with_the_searched_bands_against_the_full_fit(corner, expected):
    rows = np.loadtxt(CASES / f"agreement_fit_pair_{corner}.csv", delimiter=",", skiprows=2)
    full = measure.step_difference(rows[:, 1], rows[:, 2], 25e-12, 8)
    search = measure.step_difference(rows[:, 3], rows[:, 4], 25e-12, 8)
    assert full == pytest.approx(expected, abs=0.002)
    assert search == pytest.approx(full, abs=0.25)


def test_searched_bands_at_tt_against_the_full_fit(harness):
    # the searched bands' tables are the full fit's, and the model at 2.0 GHz needs no other band
    partial = CASES / "agreement_params_search_tt.txt"
    whole = delay_tables(CASES / "agreement_params_full_tt.txt")
    tables = delay_tables(partial)
    assert sorted(tables) == [8, 9, 10, 12]
    for band, table in tables.items():
        assert np.max(np.abs(table - whole[band])) < 0.1e-12
    done = run(harness, "--params", partial, "--freq-ghz", 2.0, "--cycles", 1500, "--from-reset")
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["band"] == 8


# tables at another temperature, scaled from the corner's own

def own_table():
    from horvek import characterise
    grid = characterise.GRID
    return np.array([(300 + 20 * band - 200 * (grid - 0.34)) * 1e-12 for band in range(16)])


def test_scaled_table_follows_the_ratio_between_measured_bands():
    from horvek import characterise
    own = own_table()
    # 10% slower in band 0, 2% faster in band 15, so 6% slower in band 5 and 0.8% in band 8
    measured = {0: 1.10 * own[0], 15: 0.98 * own[15]}
    table = characterise.scaled_table(own, measured)
    assert table[0] == pytest.approx(measured[0], rel=1e-12)
    assert table[15] == pytest.approx(measured[15], rel=1e-12)
    assert table[5] == pytest.approx(1.06 * own[5], rel=1e-12)
    assert table[8] == pytest.approx(1.036 * own[8], rel=1e-12)


def test_scaled_table_keeps_a_measured_middle_band():
    from horvek import characterise
    own = own_table()
    measured = {0: own[0], 5: 1.2 * own[5], 15: own[15]}
    table = characterise.scaled_table(own, measured)
    assert table[5] == pytest.approx(1.2 * own[5], rel=1e-12)
    assert table[3] == pytest.approx(1.12 * own[3], rel=1e-12)
    assert table[10] == pytest.approx(1.1 * own[10], rel=1e-12)


@pytest.mark.parametrize("change", ["no_band_15", "short_row", "nan", "rising"])
def test_scaled_table_rejects_bad_input(change):
    from horvek import characterise
    own = own_table()
    measured = {0: 1.1 * own[0], 15: 1.1 * own[15]}
    if change == "no_band_15":
        del measured[15]
    elif change == "short_row":
        measured[15] = measured[15][:-1]
    elif change == "nan":
        measured[0] = measured[0].copy()
        measured[0][3] = np.nan
    else:
        measured[0] = measured[0][::-1].copy()
    with pytest.raises(characterise.SimulationError):
        characterise.scaled_table(own, measured)


# run lengths of the line ramps

def queue_with(records):
    from horvek import characterise
    corner = characterise.Corner("ss", 0.665, 105.0, Path("h"), Path("n"), Path("."), 1.1)
    queue = characterise.LineQueue(corner, [105.0])
    for band, delays, estimate in records:
        run = characterise.LineRun(band, 105.0, np.zeros(len(delays)), np.zeros(len(delays)), np.array(delays) * 1e-12)
        queue.record(run, estimate * 1e-12, characterise.SAMPLES_OWN)
    return queue


def test_ramp_length_follows_the_measured_line():
    # six delays of eight samples: nothing was swallowed, so band 13 grows from band 12's own maximum
    queue = queue_with([(12, [944, 900, 866, 823, 775, 731], 1100)])
    assert queue.estimate(13, 105.0) == pytest.approx(944e-12 * 1.15 * 1.1, rel=1e-9)


def test_ramp_length_keeps_the_estimate_of_a_swallowing_band():
    # band 13 lost its slow edges and measured only 813 ps at most, against an estimate of 1194 ps
    queue = queue_with([(12, [944, 900, 866, 823, 775, 731], 1100), (13, [813, 772, 741], 1194)])
    assert queue.estimate(14, 105.0) == pytest.approx(1194e-12 * 1.15 * 1.1, rel=1e-9)


def test_ramp_length_takes_a_longer_measured_line_over_the_estimate():
    queue = queue_with([(13, [1250, 1200, 1150], 1194)])
    assert queue.estimate(14, 105.0) == pytest.approx(1250e-12 * 1.15 * 1.1, rel=1e-9)


# pulses lost on a line ramp

def tap_waves(lost):
    """Nine taps 60 ps apart, eight pulses of 250 ps every 500 ps; pulse n never reaches the taps lost[n] and on."""
    from horvek import characterise
    t = np.arange(0, 5e-9, 1e-12)
    waves = {}
    for k, tap in enumerate(characterise.TAPS):
        level = np.zeros(t.size)
        for n in range(8):
            if k < lost.get(n, 9):
                start = 0.1e-9 + n * 500e-12 + k * 60e-12
                level[(t >= start) & (t < start + 250e-12)] = 0.7
        waves[tap] = level
    return t, waves


@pytest.mark.parametrize("lost, launches, swallowed", [
    ({}, 7, 0),
    ({0: 7, 1: 4}, 5, 0),        # the idle line's first two edges
    ({4: 6}, 5, 1),              # one pulse swallowed in mid-line
    ({3: 8, 4: 2, 5: 7}, 3, 3),
])
def test_line_edges_count_pulses_swallowed_between_whole_edges(lost, launches, swallowed):
    from horvek import characterise
    t, waves = tap_waves(lost)
    launch, passing, count = characterise.line_edges(t, waves, 0.7)
    assert (launch.size, count) == (launches, swallowed)
    assert passing[8] - launch == pytest.approx(np.full(launches, 480e-12), abs=2e-12)


def test_swallowed_pulses_let_the_table_continue_below_the_ramp():
    from horvek import characterise
    # band 15 at 0 C: the ramp's lowest edge sees 0.44 vdd at 665 ps, under 1.4 periods
    vctrl = np.array([0.44, 0.52, 0.61, 0.70, 0.80])
    delay = np.array([665.3, 590.0, 544.0, 535.7, 530.0]) * 1e-12
    run = characterise.LineRun(15, 0.0, vctrl, vctrl, delay)
    with pytest.raises(characterise.SimulationError, match="the ramp covers"):
        characterise.fit_table(run, 0.5)
    run = characterise.LineRun(15, 0.0, vctrl, vctrl, delay, swallowed=6)
    table = characterise.fit_table(run, 0.5)
    assert run.extended == int(np.count_nonzero(characterise.GRID < 0.44 - 0.015))
    assert np.all(np.diff(table) < 0) and table[0] > 665.3e-12


# the edges launched before the ramp's drive moves

def held_run(held):
    from horvek import characterise
    # the first edge reads a higher vctrl than the second although it is slower, as a slow band's does at ss
    vctrl = np.array([0.303, 0.295, 0.318, 0.373, 0.440, 0.509, 0.581, 0.657, 0.732])
    delay = np.array([785.4, 784.3, 776.8, 751.6, 708.8, 658.3, 609.9, 569.0, 538.7]) * 1e-12
    return characterise.LineRun(7, 105.0, vctrl, vctrl, delay, held=held)


def test_held_edges_merge_into_one_point():
    from horvek import characterise
    run = held_run(2)
    # the merged point is the mean of both held edges, 784.85 ps at 0.299
    assert characterise.delay_at(run, 0.5, 0.299) == pytest.approx(784.85e-12, abs=1e-16)
    assert characterise.delay_at(run, 0.5, 0.440) == pytest.approx(708.8e-12, abs=1e-16)


def test_unmerged_held_edges_fail_as_rising():
    from horvek import characterise
    with pytest.raises(characterise.SimulationError, match="does not fall"):
        characterise.delay_at(held_run(0), 0.5, 0.4)


def test_spline_is_natural():
    from horvek import characterise
    # through (0, 0), (1, 1), (2, 0) with no curvature at the ends: 1.5 x - 0.5 x^3 on the first span
    x, y = np.array([0.0, 1.0, 2.0]), np.array([0.0, 1.0, 0.0])
    assert characterise.spline(x, y, np.array([0.5, 1.5])) == pytest.approx([0.6875, 0.6875], abs=1e-12)
    line = characterise.spline(x, 3 * x - 1, np.array([-0.5, 0.25, 2.5]))
    assert line == pytest.approx([-2.5, -0.25, 6.5], abs=1e-12)


def weighted_run():
    from horvek import characterise
    # vbn reads 0.02 vdd above the true static vctrl and vbp 0.02 below; delay 800 ps at 0.3, 4 ps per 0.01
    true = np.arange(0.30, 0.701, 0.05)
    return characterise.LineRun(3, 25.0, true + 0.02, true - 0.02, (800 - 400 * (true - 0.3)) * 1e-12)


def test_bias_weight_finds_the_weight_that_meets_the_held_delay():
    from horvek import characterise
    run = weighted_run()
    # the held delay is that of vctrl 0.51, so the weighted read of 0.50 must rise by 0.01: weight 0.25
    assert characterise.bias_weight(run, 0.50, (800 - 400 * 0.21) * 1e-12) == pytest.approx(0.25, abs=1e-8)
    assert characterise.bias_weight(run, 0.50, (800 - 400 * 0.19) * 1e-12) == pytest.approx(0.75, abs=1e-8)
    with pytest.raises(characterise.SimulationError, match="no bias weight"):
        characterise.bias_weight(run, 0.50, 600e-12)


# length of the agreement run

def decay(ratio, cycles=48):
    return -25e-12 * ratio ** np.arange(cycles)


@pytest.mark.parametrize("ratio, expected", [(0.6, 24), (0.78, 32), (0.9, 48), (0.97, 48)])
def test_compared_cycles_follow_the_model_settling(ratio, expected):
    assert characterise.compared_cycles(decay(ratio)) == expected


@pytest.mark.parametrize("change", ["short", "nan", "flat"])
def test_compared_cycles_reject_a_bad_trace(change):
    model = decay(0.78)
    if change == "short":
        model = model[:40]
    elif change == "nan":
        model[10] = np.nan
    else:
        model[:] = 0.0
    with pytest.raises(characterise.SimulationError):
        characterise.compared_cycles(model)


def test_shorter_agreement_run_against_the_full_one_at_tt():
    # the bench's own 48-cycle record at tt read 8.572%
    rows = np.loadtxt(CASES / "agreement_errors_tt.csv", delimiter=",", skiprows=2)
    model, transistors = rows[:, 1], rows[:, 2]
    full = measure.step_difference(model, transistors, 25e-12, 8)
    assert full == pytest.approx(8.572, abs=0.002)
    cycles = characterise.compared_cycles(model)
    assert cycles == 32
    assert measure.step_difference(model[:cycles], transistors[:cycles], 25e-12, 8) == pytest.approx(full, abs=0.25)


def test_ramp_waits_for_a_slow_line_to_settle():
    period = characterise.PERIOD
    assert characterise.ramp_start(1.2 * period) == pytest.approx(100e-12 + period)
    assert characterise.ramp_start(1.8 * period) == pytest.approx(100e-12 + 5 * period)
    # 3.6 periods of line: two transits are 7.2 periods, so the drive waits 8
    assert characterise.ramp_start(3.6 * period) == pytest.approx(100e-12 + 9 * period)


# lock time of the loop against the logic's locked, on the committed tt fit

TT = ROOT / "model" / "params_tt.txt"


def from_reset(harness, tmp_path, *options, freq=2.0):
    path = tmp_path / "reset.csv"
    done = run(harness, "--params", TT, "--freq-ghz", freq, "--cycles", 1500, *options, "--from-reset", "--trace", path)
    assert done.returncode == 0, done.stderr
    return measure.read_trace(path)


def release(rows):
    return int(np.flatnonzero((rows["preset"] == 0) & (rows["arm"] == 1))[0])


def test_weaker_pump_moves_the_settled_lock(harness, tmp_path):
    # the error's settling from the release takes about five times as long with a fifth of the current
    nominal = from_reset(harness, tmp_path)
    weak = from_reset(harness, tmp_path, "--pump-scale", 0.2)
    logic, settled, lock = measure.loop_lock(nominal, 500e-12, 256)
    weak_logic, weak_settled, weak_lock = measure.loop_lock(weak, 500e-12, 256)
    assert weak_logic == logic
    ratio = (weak_settled - release(weak)) / (settled - release(nominal))
    assert 3.5 < ratio < 8
    assert (lock, weak_lock) == (max(logic, settled), max(weak_logic, weak_settled))


def test_pump_twenty_times_lower_outlasts_the_logic(harness, tmp_path):
    # the logic reads locked while the error is still outside 1% of T, so the loop sets the figure
    logic, settled, lock = measure.loop_lock(from_reset(harness, tmp_path, "--pump-scale", 0.05), 500e-12, 256)
    assert settled > logic
    assert lock == settled
    assert lock > measure.loop_lock(from_reset(harness, tmp_path), 500e-12, 256)[2]


# comparator trip offsets

# trips at 0.28 and 0.42 V before the offsets
@pytest.mark.parametrize("vctrl, options, expected", [
    (0.41, (), (0, 0)),
    (0.41, ("--range-hi-offset", -0.02), (0, 1)),
    (0.43, ("--range-hi-offset", 0.02), (0, 0)),
    (0.30, ("--range-lo-offset", 0.03), (1, 0)),
    (0.27, ("--range-lo-offset", -0.02), (0, 0)),
])
def test_comparator_offsets_move_the_trips(harness, tmp_path, vctrl, options, expected):
    path = tmp_path / "trace.csv"
    done = run(harness, "--params", LINEAR, *options, "--open", 5, vctrl, "--cycles", 1, "--trace", path)
    assert done.returncode == 0, done.stderr
    row = measure.read_trace(path)
    assert (row["range_lo"][0], row["range_hi"][0]) == expected


def test_comparator_offsets_from_the_parameter_file(harness, tmp_path):
    params = tmp_path / "params.txt"
    params.write_text(LINEAR.read_text() + "comp_hi_offset -0.02\n")
    path = tmp_path / "trace.csv"
    assert run(harness, "--params", params, "--open", 5, 0.41, "--cycles", 1, "--trace", path).returncode == 0
    assert measure.read_trace(path)["range_hi"][0] == 1


@pytest.mark.parametrize("options", [("--range-lo-offset", 0.15), ("--range-hi-offset", "-20mV")])
def test_comparator_offsets_that_cross_or_garble_fail(harness, options):
    done = run(harness, "--params", LINEAR, *options, "--open", 5, 0.41)
    assert done.returncode != 0


# range step while locked

@pytest.mark.parametrize("ppm, direction, flag", [(10, -1, "range_hi"), (-10, 1, "range_lo")])
def test_drift_steps_the_band_once(harness, tmp_path, ppm, direction, flag):
    path = tmp_path / "step.csv"
    done = run(harness, "--params", TT, "--freq-ghz", 2.0, "--cycles", 1000, "--range-step", ppm, "--trace", path)
    assert done.returncode == 0, done.stderr
    printed = figures(done.stdout)
    rows = measure.read_trace(path)
    step = measure.range_step(rows, 500e-12, 256)
    assert (printed["band"] - printed["band_locked"], printed["locked"], printed["lost_lock"]) == (direction, 1, 0)
    assert printed["step_cycle"] == step["step"]
    assert rows[flag][step["step"] - 1] == 1
    assert printed["drift_at_step"] * ppm > 0
    # the band steps with vctrl preset to the closing tap, so the line opens short of T
    assert np.all(step["excursion"] < 0)
    assert step["relock"] < 800


def test_range_step_needs_a_drift(harness):
    assert run(harness, "--params", TT, "--range-step", 0).returncode != 0


# the model bench's range step and comparator offset figures, on the committed tt fit

def tt_blocks(folder):
    lines = [line.split() for line in TT.read_text().splitlines() if line.strip() and not line.startswith("#")]
    keys = {words[0]: words[1:] for words in lines if words[0] != "delay"}
    temp = float(keys["temp"][0])
    table = np.full((16, characterise.GRID.size), np.nan)
    for words in lines:
        if words[0] == "delay" and float(words[1]) == temp:
            table[int(words[2])] = [float(word) for word in words[3:]]
    corner = characterise.Corner("tt", float(keys["vdd"][0]), temp, folder / "h", folder / "n", folder, 1.0)
    return characterise.Blocks(corner, tables={temp: table}, sense={"sense_offset": float(keys["sense_offset"][0])},
                               thresholds={"comp_lo": float(keys["comp_lo"][0]), "comp_hi": float(keys["comp_hi"][0])})


def tt_keys():
    words = [line.split() for line in TT.read_text().splitlines() if line.strip() and not line.startswith("#")]
    return {line[0]: float(line[1]) for line in words if line[0] in ("comp_lo", "comp_hi")}


def printed_figures(text):
    return {name.strip(): float(value) for name, value in
            (line.split(" = ") for line in text.splitlines() if " = " in line)}


def test_bench_range_step_figures_at_tt(harness, tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(characterise, "HARNESS", harness)
    characterise.range_step_report(characterise.range_step_figures(TT, tmp_path))
    printed = printed_figures(capsys.readouterr().out)
    # one band faster for range_hi, one slower for range_lo, from the same locked band
    assert printed["range_step_lo_band"] - printed["range_step_hi_band"] == 2
    assert printed["range_step_excursion_ps"] == max(printed["range_step_hi_excursion_ps"],
                                                     printed["range_step_lo_excursion_ps"])
    assert printed["range_step_relock_cycles"] < 800


def test_bench_comparator_offsets_at_tt(harness, tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(characterise, "HARNESS", harness)
    characterise.comparator_offset_figures(tt_blocks(tmp_path), TT, tmp_path, 9)
    printed = printed_figures(capsys.readouterr().out)
    # range_hi 4 sigma low is 0.42 - 2.4 mV - 16.4 mV, and range_lo 4 sigma high 0.28 - 5.2 mV + 19.2 mV
    assert printed["comp_offset_trip_hi_v"] == pytest.approx(0.4012, abs=1e-9)
    assert printed["comp_offset_trip_lo_v"] == pytest.approx(0.2940, abs=1e-9)
    # the fastest reference of the band locks above the shifted trip, and the logic steps one band down
    assert printed["comp_offset_margin_hi_mv"] < 0 < printed["comp_offset_margin_hi_nominal_mv"]
    assert printed["comp_offset_margin_hi_nominal_mv"] - printed["comp_offset_margin_hi_mv"] == pytest.approx(
        (tt_keys()["comp_hi"] - 0.4012) * 1e3, abs=1e-3)
    assert printed["comp_offset_locked"] == printed["comp_offset_references"] == 9
    assert 0 < printed["comp_offset_stepped"] < 9
    assert printed["comp_offset_steps_max"] == 1
    assert printed["comp_offset_lock_cycles_max"] <= 800


# comparator staircase on the pump's ladder

def test_comparator_ladder_takes_the_three_resistors_alone():
    text = characterise.comparator_ladder(ROOT / "circuits" / "horvek_pump.sp")
    lines = text.splitlines()
    assert lines[0] == ".subckt horvek_ladder ref_lo ref_hi vdd vss" and lines[-1] == ".ends horvek_ladder"
    assert lines[1:-1] == ["rref_top vdd ref_hi {80k*res_scale}", "rref_mid ref_hi ref_lo {40k*res_scale}",
                           "rref_bot ref_lo vss {80k*res_scale}"]


@pytest.mark.parametrize("change, words", [
    (("Rref_bot ref_lo vss", "Rref_bot ref_lo nbot"), "reaches"),
    (("Cfilt vctrl vss", "Cfilt ref_lo vss"), "more on its ladder taps"),
    ((".subckt horvek_pump", ".subckt horvek_pump_old"), "no subcircuit horvek_pump"),
])
def test_comparator_ladder_refuses_a_changed_pump(tmp_path, change, words):
    text = (ROOT / "circuits" / "horvek_pump.sp").read_text()
    assert change[0] in text
    path = tmp_path / "pump.sp"
    path.write_text(text.replace(change[0], change[1]))
    with pytest.raises(characterise.SimulationError, match=words):
        characterise.comparator_ladder(path)


def test_line_decks_start_from_the_given_operating_point(tmp_path):
    corner = characterise.Corner("tt", 0.7, 25.0, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path, 1.0)
    plain = characterise.ramp_deck(corner, 7, 25.0, 8, 600e-12, "line_b7_25C")
    started = characterise.ramp_deck(corner, 7, 25.0, 8, 600e-12, "line_b7_25C", tmp_path / "start.inc")
    assert ".nodeset" not in plain and "start.inc" not in plain
    assert f'.include "{tmp_path / "start.inc"}"' in started
    assert [line for line in started.splitlines() if "start.inc" not in line] == \
           [line for line in plain.splitlines() if "from scratch" not in line]
