"""The mismatch bench's flattening, draws, edge measurements and line setting."""

from pathlib import Path

import numpy as np
import pytest

from horvek import mismatch

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent
VDD = 0.7
T = 500e-12


def flat(name):
    subckts, top = {}, []
    mismatch.read_netlist(CASES / name, subckts, top)
    return mismatch.flatten(top, subckts)


# flattening

def test_flatten_names_nodes_and_fins():
    others, devices = flat("mismatch_top.sp")
    names = [device.name for device in devices]
    assert names == sorted(names)
    assert names == ["xa.cw", "xa.x1.nn", "xa.x1.np", "xa.x2.nn", "xa.x2.np",
                     "xb.cw", "xb.x1.nn", "xb.x1.np", "xb.x2.nn", "xb.x2.np"]
    lines = {device.name: device.line for device in devices}
    assert lines["xa.x1.nn"].startswith("n.xa.x1.nn xa.mid in1 0 0 nmos_lvt")
    assert lines["xb.x2.np"].startswith("n.xb.x2.np out2 xb.mid vdd vdd pmos_lvt")
    assert lines["xa.cw"] == "c.xa.cw xa.mid 0 {cwire}"
    fins = {device.name: device.nfin for device in devices}
    assert fins["xa.x1.np"] == 4 and fins["xa.x1.nn"] == 4
    assert fins["xa.x2.np"] == 1 and fins["xa.x2.nn"] == 1
    assert fins["xa.cw"] == 0
    assert "vdd vdd 0 0.7" in others and "cl out1 0 1f" in others


def test_two_instances_get_their_own_shifts():
    _, devices = flat("mismatch_top.sp")
    shifts = mismatch.threshold_shifts(devices, 3)
    assert set(shifts) == {device.name for device in devices if device.nfin > 0}
    assert shifts["xa.x1.nn"] != shifts["xb.x1.nn"]
    assert shifts["xa.x2.np"] != shifts["xb.x2.np"]
    assert len(set(shifts.values())) == len(shifts)


def test_same_seed_same_netlist():
    others, devices = flat("mismatch_top.sp")
    first = mismatch.flat_netlist(others, devices, mismatch.threshold_shifts(devices, 5))
    again = mismatch.flat_netlist(*flat("mismatch_top.sp"), mismatch.threshold_shifts(devices, 5))
    other = mismatch.flat_netlist(others, devices, mismatch.threshold_shifts(devices, 6))
    assert first == again
    assert first != other
    assert first.count("delvtrand=") == 8


def test_only_keeps_the_draw_of_the_group():
    _, devices = flat("mismatch_top.sp")
    every = mismatch.threshold_shifts(devices, 4)
    some = mismatch.threshold_shifts(devices, 4, only=["xb.x1.*"])
    assert some["xb.x1.nn"] == every["xb.x1.nn"] and some["xb.x1.np"] == every["xb.x1.np"]
    assert all(value == 0 for name, value in some.items() if not name.startswith("xb.x1."))


@pytest.mark.parametrize("fins, sigma", [(1, 15e-3), (4, 7.5e-3), (9, 5e-3)])
def test_sigma_goes_as_one_over_root_fins(fins, sigma):
    devices = [mismatch.Device(f"n{k:05d}", "", fins) for k in range(4000)]
    values = np.array(list(mismatch.threshold_shifts(devices, 1).values()))
    assert abs(values.std() / sigma - 1) < 0.05
    assert abs(values.mean()) < 4 * sigma / np.sqrt(values.size)


@pytest.mark.parametrize("name, words", [
    ("mismatch_no_ends.sp", "no .ends"),
    ("mismatch_no_nfin.sp", "no nfin"),
    ("mismatch_ports.sp", "3 nodes"),
    ("mismatch_unknown_cell.sp", "unknown subcircuit"),
    ("mismatch_source_inside.sp", "not supported"),
    ("mismatch_has_shift.sp", "already sets delvtrand"),
    ("mismatch_twice.sp", "defined twice"),
    ("no_such_file.sp", "no netlist"),
])
def test_garbled_netlists_fail(name, words):
    with pytest.raises(ValueError, match=words):
        flat(name)


CELLS = ("horvek_inbuf", "horvek_bmr", "horvek_bias", "horvek_stage", "horvek_phasebuf", "horvek_duty", "horvek_pfd",
         "horvek_pump", "horvek_comp", "horvek_window", "horvek_div4", "horvek_sampler")


@pytest.fixture
def cells(tmp_path):
    path = tmp_path / "cells.sp"
    path.write_text("\n".join((ROOT / "circuits" / f"{cell}.sp").read_text() for cell in CELLS))
    return path


def test_whole_line_flattens_with_every_stage_apart(cells):
    others, devices = mismatch.line_circuit(cells)
    transistors = [device for device in devices if device.nfin > 0]
    stages = {device.name.split(".")[1] for device in transistors if device.name.startswith("xline.xs")}
    assert stages == {f"xs{k}" for k in range(10)}
    per_stage = {stage: sum(device.name.startswith(f"xline.{stage}.") for device in transistors) for stage in stages}
    assert len(set(per_stage.values())) == 1
    assert any(device.name.startswith("xbmr.") for device in transistors)
    assert len({device.name for device in devices}) == len(devices)


def test_fixtures_draw_as_the_macro_does(cells):
    known = mismatch.macro_names(mismatch.read_cells(cells))
    for build in (mismatch.line_circuit, mismatch.static_circuit, mismatch.comparator_circuit):
        _, devices = build(cells)
        shifts = mismatch.threshold_shifts(devices, 7)
        assert shifts and set(shifts) <= known
    _, devices = mismatch.static_circuit(cells)
    names = {device.name for device in devices if device.nfin > 0}
    assert any(name.startswith("xpfd.") for name in names) and any(name.startswith("xpump.") for name in names)
    assert any(name.startswith("xline.xduty8.") for name in names)
    assert {name.split(".")[0] for name in names if name.startswith("xdummy")} == {f"xdummy{k}" for k in range(1, 8)}


def test_static_circuit_keeps_the_detector_off_the_line_supply(cells):
    _, devices = mismatch.static_circuit(cells)
    for device in devices:
        if device.nfin > 0 and device.name.startswith(("xpfd.", "xpump.", "xdummy")):
            assert " vdd " not in f" {device.line} "
    assert any(device.name.startswith("xline.") and " vdd " in device.line for device in devices)


def test_bench_loads_draw_no_shift(cells):
    _, devices = mismatch.fixture_circuit(cells, "Xbench_detector phase8 vdd 0 horvek_pfd_load")
    names = {device.name for device in devices if device.nfin > 0}
    assert {name for name in names if name.startswith("xbench_")}
    assert not {name for name in mismatch.threshold_shifts(devices, 7) if name.startswith("xbench_")}


def test_loop_deck_takes_the_same_shifts(cells, tmp_path):
    from horvek import loopbench
    deck = tmp_path / "loop.sp"
    deck.write_text("* loop\nvdd vdd 0 0.7\nXdut ref phase1 phase2 phase3 phase4 phase5 phase6 phase7 phase8 clk_logic\n"
                    "+ band0 band1 band2 band3 preset level0 level1 arm s2 s3 s5 s8 early late range_lo range_hi"
                    " vdd 0 horvek_dll\n.end\n")
    text = loopbench.with_seed(deck, 7, cells).read_text()
    _, devices = mismatch.line_circuit(cells)
    line = mismatch.threshold_shifts(devices, 7)
    known = mismatch.macro_names(mismatch.read_cells(cells))
    assert text.count("delvtrand=") == len(known)
    for name in ("xline.xs3.nns1a", "xbmr.nn1_1", "xline.xb8.nn1"):
        assert name in line
        assert f"delvtrand={line[name]:.6e}" in text.split(f"n.xdut.{name} ")[1].splitlines()[0]
    assert "xdut ref" not in text.lower()


def test_stray_device_fails(cells, tmp_path):
    with pytest.raises(ValueError, match="not in horvek_dll"):
        mismatch.fixture_circuit(cells, "Xodd in out mid vdd 0 horvek_phasebuf", fixture=None)


def test_fin_expressions():
    assert mismatch.evaluate("{(4)*2}") == 8
    assert mismatch.evaluate("{-(3) + 1.5}") == -1.5
    assert mismatch.evaluate("3") == 3
    with pytest.raises(ValueError):
        mismatch.evaluate("{cwire*2}")
    with pytest.raises(ValueError):
        mismatch.evaluate("{__import__('os')}")


def test_spice_numbers():
    assert mismatch.spice_number("20n") == pytest.approx(20e-9)
    assert mismatch.spice_number("3.6k") == pytest.approx(3600)
    assert mismatch.spice_number("2meg") == pytest.approx(2e6)
    assert mismatch.spice_number("1e-15") == pytest.approx(1e-15)
    with pytest.raises(ValueError):
        mismatch.spice_number("fins")


# edges, intervals and duty

def clock(t, first_rise, high, period=T, edge=6e-12):
    """A trapezoid clock whose half-swing crossings are first_rise + k period (rise) and that plus high (fall)."""
    phase = (t - first_rise + edge / 2) % period
    level = np.clip(phase / edge, 0, 1) - np.clip((phase - high) / edge, 0, 1)
    return VDD * level


def waves(offsets_ps, duties, line_ps=500.0):
    t = np.arange(0, 2.6e-9, 0.5e-12)
    start = 200e-12
    rises = [start] + [start + offset * 1e-12 for offset in offsets_ps] + [start + line_ps * 1e-12]
    duty = [0.5] + list(duties) + [0.5]
    return t, {name: clock(t, rise, share * T) for name, rise, share in zip(mismatch.OUTPUTS, rises, duty)}


OFFSETS = [60.0, 126.0, 187.5, 250.0, 310.0, 375.0, 441.0]
DUTIES = [0.5, 0.5, 0.47, 0.5, 0.53, 0.5, 0.5]


def test_cycle_edges_known_answer():
    t, record = waves(OFFSETS, DUTIES, line_ps=503.0)
    edges = mismatch.cycle_edges(t, record, VDD, T, 3)
    assert edges[0, 0] == pytest.approx(200e-12 + 2 * T, abs=0.05e-12)
    spacing = mismatch.intervals(edges) * 1e12
    assert spacing == pytest.approx([60.0, 66.0, 61.5, 62.5, 60.0, 65.0, 66.0, 62.0], abs=0.05)
    duty = mismatch.duty_cycles(edges)
    assert duty == pytest.approx([50, 50, 47, 50, 53, 50, 50, 50], abs=0.02)
    assert mismatch.line_delay(edges) == pytest.approx(503e-12, abs=0.05e-12)


def test_phase8_pairs_with_its_own_reference_edge():
    # phase8 rises just before the next buf0 rise; it still belongs to this cycle
    t, record = waves(OFFSETS, DUTIES, line_ps=497.0)
    edges = mismatch.cycle_edges(t, record, VDD, T, 2)
    assert mismatch.line_delay(edges) == pytest.approx(497e-12, abs=0.05e-12)


def test_cycle_edges_fail_on_bad_records():
    t, record = waves(OFFSETS, DUTIES)
    with pytest.raises(ValueError, match="before cycle"):
        mismatch.cycle_edges(t, record, VDD, T, 4)
    missing = dict(record)
    del missing["phase5"]
    with pytest.raises(ValueError, match="phase5"):
        mismatch.cycle_edges(t, missing, VDD, T, 2)
    stuck = dict(record, phase3=np.zeros_like(t))
    with pytest.raises(ValueError, match="phase3"):
        mismatch.cycle_edges(t, stuck, VDD, T, 2)
    late = dict(record, phase2=clock(t, 200e-12 + 300e-12, T / 2))
    with pytest.raises(ValueError, match="phase2"):
        mismatch.cycle_edges(t, late, VDD, T, 2)
    with pytest.raises(ValueError):
        mismatch.cycle_edges(t, record, VDD, T, 0)
    garbled = dict(record, phase1=np.full_like(t, np.nan))
    with pytest.raises(ValueError):
        mismatch.cycle_edges(t, garbled, VDD, T, 2)


def test_edge_delay_known_answer():
    t = np.arange(0, 2e-9, 0.5e-12)
    start = clock(t, 200e-12, T / 2)
    end = np.where(t > 600e-12, clock(t, 200e-12 + 512e-12, T / 2), 0.0)
    assert mismatch.edge_delay(t, start, end, VDD, 2) == pytest.approx(512e-12, abs=0.05e-12)
    with pytest.raises(ValueError):
        mismatch.edge_delay(t, end, start, VDD, 2)
    with pytest.raises(ValueError):
        mismatch.edge_delay(t, start, np.zeros_like(t), VDD, 1)


# worst over seeds

def test_extreme_picks_value_seed_and_position_in_either_order():
    assert mismatch.extreme({1: [1.0, 5.0], 2: [3.0, 2.0]}, largest=True) == (5.0, 1, 2)
    assert mismatch.extreme({1: [3.0, 2.0], 2: [1.0, 5.0]}, largest=True) == (5.0, 2, 2)
    assert mismatch.extreme({1: [1.0, 5.0], 2: [3.0, 2.0]}, largest=False) == (1.0, 1, 1)
    assert mismatch.extreme({1: [3.0, 2.0], 2: [5.0, 1.0]}, largest=False) == (1.0, 2, 2)


@pytest.mark.parametrize("table", [{}, {1: []}, {1: [1.0, np.nan]}, {1: [[1.0], [2.0]]}])
def test_extreme_refuses_empty_or_garbled(table):
    with pytest.raises(ValueError):
        mismatch.extreme(table, largest=True)


def seed_setting(shift_ps, phase, static_ps=0.0, offset_lo=0.0, offset_hi=0.0, vctrl=0.55, duty=0.49):
    rises = 200e-12 + np.arange(9) * T / 8
    rises[phase:] += shift_ps * 1e-12
    edges = np.stack([rises, rises + duty * T, rises + T], axis=1)
    static = mismatch.Static(static_ps * 1e-12, True, 50e-6, [(0.0, 0.0), (1e-12, 5e-17)], [vctrl, vctrl])
    trips = {"trip_lo": 0.28 + offset_lo, "trip_hi": 0.42 + offset_hi, "tap_lo": 0.28, "tap_hi": 0.42,
             "offset_lo": offset_lo, "offset_hi": offset_hi}
    return mismatch.Setting(vctrl, T, edges, 0.4, 1, first_line=T, band=10, trials=1, static=static, comparators=trips)


def test_figures_take_the_size_of_a_negative_spacing_error():
    nominal = seed_setting(0.0, 1)
    table = dict(mismatch.figures(nominal, {1: seed_setting(3.0, 2), 2: seed_setting(-7.0, 5)}, VDD))
    assert table["spacing_error_ps"] == pytest.approx(7.0)
    assert table["spacing_worst_seed"] == 2 and table["spacing_worst_phase"] == 5
    assert table["duty_min_pct"] == pytest.approx(49.0)
    assert table["nominal_spacing_error_ps"] == pytest.approx(0.0, abs=1e-9)


def test_spread_figures_known_answer():
    # seed 1 moves interval 2 by +3 ps and interval 1 is left at -3 ps by the move; seed 2 moves nothing
    table = dict(mismatch.spread_figures({1: seed_setting(3.0, 2, duty=0.47), 2: seed_setting(0.0, 1, duty=0.51)}))
    assert table["spacing_mean_ps"] == pytest.approx(3.0 / 16, abs=1e-6)
    assert table["duty_mean_pct"] == pytest.approx(49.0, abs=1e-6)
    assert table["duty_sigma_pct"] == pytest.approx(np.std([47.0] * 8 + [51.0] * 8, ddof=1), abs=1e-6)


@pytest.mark.parametrize("order", [(1, 2), (2, 1)])
def test_static_figures_take_the_largest_magnitude_in_either_order(order):
    values = {1: 2.5, 2: -6.0}
    settings = {seed: seed_setting(0.0, 1, static_ps=values[seed]) for seed in order}
    table = dict(mismatch.static_figures(seed_setting(0.0, 1, static_ps=0.3), settings))
    assert table["static_error_ps"] == pytest.approx(6.0)
    assert table["static_error_signed_ps"] == pytest.approx(-6.0)
    assert table["static_error_worst_seed"] == 2
    assert table["static_error_mean_ps"] == pytest.approx(-1.75)
    assert table["static_error_sigma_ps"] == pytest.approx(np.std([2.5, -6.0], ddof=1))
    assert table["nominal_static_error_ps"] == pytest.approx(0.3)


def test_static_figures_give_the_mean_plus_four_sigma_with_a_negative_mean():
    settings = {1: seed_setting(0.0, 1, static_ps=-1.0), 2: seed_setting(0.0, 1, static_ps=-3.0),
                3: seed_setting(0.0, 1, static_ps=-5.0)}
    table = dict(mismatch.static_figures(seed_setting(0.0, 1), settings))
    # mean -3 ps, sample sigma 2 ps
    assert table["static_error_mean_ps"] == pytest.approx(-3.0)
    assert table["static_error_sigma_ps"] == pytest.approx(2.0)
    assert table["static_error_4sigma_ps"] == pytest.approx(11.0)


@pytest.mark.parametrize("order", [(1, 2), (2, 1)])
def test_static_figures_pick_the_weakest_pump(order):
    settings = {seed: seed_setting(0.0, 1, static_ps=1.0) for seed in order}
    settings[2].static.gain = 8e-6
    table = dict(mismatch.static_figures(seed_setting(0.0, 1), settings))
    assert table["pump_gain_min_ua"] == pytest.approx(8.0) and table["pump_gain_min_seed"] == 2


def test_static_figures_give_no_worst_with_a_stalled_pump():
    settings = {seed: seed_setting(0.0, 1, static_ps=1.0) for seed in (1, 2, 3)}
    for seed in (3, 2):
        settings[seed].static = None
        settings[seed].stalled = "the pump's charge does not rise as phase8 lags"
    table = dict(mismatch.static_figures(seed_setting(0.0, 1), settings))
    assert table["static_stalled"] == 2 and table["static_stalled_seed"] == 2
    assert "static_error_ps" not in table and "static_error_sigma_ps" not in table
    assert table["pump_gain_min_seed"] == 1


def test_static_figures_refuse_a_seed_without_a_value():
    settings = {1: seed_setting(0.0, 1, static_ps=1.0), 2: seed_setting(0.0, 1)}
    settings[2].static = None
    with pytest.raises(ValueError, match="no static error"):
        mismatch.static_figures(seed_setting(0.0, 1), settings)


@pytest.mark.parametrize("order", [(1, 2, 3), (3, 2, 1)])
def test_comparator_figures_known_answer(order):
    # vctrl 0.5 vdd is 70 mV from both thresholds; seed 3's vctrl sits 7 mV above 0.4 vdd
    parts = {1: dict(offset_lo=0.004, offset_hi=-0.002), 2: dict(offset_lo=-0.010, offset_hi=0.012),
             3: dict(offset_lo=0.001, offset_hi=0.003, vctrl=0.41)}
    settings = {seed: seed_setting(0.0, 1, **parts[seed]) for seed in order}
    table = dict(mismatch.comparator_figures(seed_setting(0.0, 1, offset_lo=0.0005), settings, VDD))
    assert table["comp_lo_offset_worst_mv"] == pytest.approx(-10.0) and table["comp_lo_offset_worst_seed"] == 2
    assert table["comp_hi_offset_worst_mv"] == pytest.approx(12.0) and table["comp_hi_offset_worst_seed"] == 2
    assert table["comp_hi_offset_mean_mv"] == pytest.approx(13.0 / 3)
    assert table["nominal_comp_lo_offset_mv"] == pytest.approx(0.5)
    # closing tap 0.64 vdd = 448 mV against a trip of 420 + 12 mV
    assert table["closing_margin_min_mv"] == pytest.approx(16.0) and table["closing_margin_seed"] == 2
    assert table["lock_margin_min_mv"] == pytest.approx(7.0) and table["lock_margin_seed"] == 3
    # seed 3: 287 mV against a trip of 281 mV
    assert table["lock_trip_margin_min_mv"] == pytest.approx(6.0) and table["lock_trip_margin_seed"] == 3

    assert table["comparators_run"] == 1


def test_figures_without_comparators_keep_every_row_figure():
    settings = {1: seed_setting(3.0, 2), 2: seed_setting(-7.0, 5, static_ps=-4.0)}
    for setting in [*settings.values()]:
        setting.comparators = {}
    nominal = seed_setting(0.0, 1)
    nominal.comparators = {}
    table = dict(mismatch.figures(nominal, settings, VDD))
    assert table["comparators_run"] == 0
    assert table["spacing_error_ps"] == pytest.approx(7.0)
    assert table["static_error_ps"] == pytest.approx(4.0)
    assert "duty_min_pct" in table and "duty_max_pct" in table
    assert not any(name.startswith(("comp_", "closing_", "lock_")) for name in table)
    assert "range_hi trip" not in mismatch.seed_summary(settings[1], VDD)


def test_comparator_figures_refuse_seeds_without_trips():
    settings = {1: seed_setting(0.0, 1), 2: seed_setting(0.0, 1)}
    settings[2].comparators = {}
    with pytest.raises(ValueError, match="some seeds"):
        mismatch.comparator_figures(seed_setting(0.0, 1), settings, VDD)


@pytest.mark.parametrize("corner, asked, expected", [
    ("tt", "", True), ("ss", "", False), ("ff", "", False), ("ss", "1", True), ("tt", "0", False), ("ff", "1", True),
])
def test_comparators_run_at_tt_unless_asked(corner, asked, expected):
    assert mismatch.comparators_wanted(corner, asked) is expected


def test_comparator_switch_must_be_zero_or_one():
    with pytest.raises(ValueError, match="0 or 1"):
        mismatch.comparators_wanted("tt", "yes")


# line setting and band search

def test_slope_and_set_point_known_answer():
    slope = mismatch.delay_slope((0.5, 540e-12), (0.6, 480e-12))
    assert slope == pytest.approx(-600e-12)
    assert mismatch.set_point((0.6, 480e-12), slope, 500e-12) == pytest.approx(0.6 - 20 / 600)
    assert mismatch.set_point((0.5, 540e-12), slope, 500e-12) == pytest.approx(0.5 + 40 / 600)


@pytest.mark.parametrize("first, second", [((0.5, 480e-12), (0.6, 540e-12)), ((0.5, 500e-12), (0.5, 510e-12)),
                                           ((0.5, np.nan), (0.6, 480e-12))])
def test_slope_refuses_bad_points(first, second):
    with pytest.raises(ValueError):
        mismatch.delay_slope(first, second)


def linear_check(delay_at, calls):
    def check(vctrl, number):
        calls.append(vctrl)
        line = delay_at(vctrl)
        edges = np.stack([np.array([0.0] * 8 + [line]), np.full(9, 0.25e-9), np.full(9, 0.5e-9)], axis=1)
        return edges, 0.4
    return check


def test_set_line_hits_a_straight_line_in_one_check():
    calls = []
    delay_at = lambda v: 800e-12 - 550e-12 * v
    setting = mismatch.set_line(linear_check(delay_at, calls), (0.58, delay_at(0.58)), (0.53, delay_at(0.53)), "test")
    assert calls == [pytest.approx(300 / 550)]
    assert setting.checks == 1 and setting.line == pytest.approx(T)


def test_set_line_takes_one_more_step_on_a_curve():
    calls = []
    delay_at = lambda v: 800e-12 - 550e-12 * v + 3000e-12 * (v - 0.55) ** 2
    setting = mismatch.set_line(linear_check(delay_at, calls), (0.58, delay_at(0.58)), (0.50, delay_at(0.50)), "test")
    assert len(calls) == 2 and setting.checks == 2
    assert abs(setting.line - T) <= mismatch.LINE_TOLERANCE


def test_set_line_steps_along_the_secant_to_the_check():
    calls = []
    # the gain grows toward low vctrl, so the far secant undershoots and the near one lands
    delay_at = lambda v: 500e-12 + 600e-12 * (0.46 - v) + 2400e-12 * (0.46 - v) ** 2
    first, second = (0.58, delay_at(0.58)), (0.47, delay_at(0.47))
    setting = mismatch.set_line(linear_check(delay_at, calls), first, second, "test")
    assert len(calls) == 2
    assert calls[1] == pytest.approx(0.46, abs=0.001)
    assert abs(setting.line - T) <= mismatch.LINE_TOLERANCE


def test_set_line_fails_when_the_line_cannot_be_set():
    calls = []
    flat_top = lambda v: 800e-12 - 550e-12 * min(v, 0.5)
    with pytest.raises(ValueError, match="after 2 checks"):
        mismatch.set_line(linear_check(flat_top, calls), (0.4, flat_top(0.4)), (0.45, flat_top(0.45)), "test")
    assert len(calls) == 2


def test_nominal_search_keeps_the_slowest_short_band():
    delays = {band: (300 + 40 * band) * 1e-12 for band in range(16)}
    calls = []
    band, trials = mismatch.search(lambda trial: calls.append(trial) or delays[trial], never)
    assert band == 4 and calls == [8, 4, 6, 5]
    with pytest.raises(ValueError, match="too fast"):
        mismatch.search(lambda trial: (600 + 40 * trial) * 1e-12, never)


def test_band_15_must_read_long_at_the_slow_edge():
    fast = lambda trial: (200 + 10 * trial) * 1e-12
    with pytest.raises(ValueError, match="too slow"):
        mismatch.search(fast, lambda trial: 480e-12)
    band, _ = mismatch.search(fast, lambda trial: 520e-12)
    assert band == 15
    nominal = {band: (300 + 10 * band) * 1e-12 for band in (8, 12, 14, 15)}
    with pytest.raises(ValueError, match="too slow"):
        mismatch.seed_band(fast, lambda trial: 480e-12, nominal, 15)


def never(trial):
    raise AssertionError(f"band {trial} tried at the slow edge")


# 0.8 x 625 ps is the period itself, and 0.7993 x 625 ps is 0.44 ps under it: both inside the margin
@pytest.mark.parametrize("scale, expected", [(1.0, 4), (0.8, 7), (0.7993, 7), (0.7985, 8), (1.3, 1), (2.0, 0)])
def test_predict_band(scale, expected):
    nominal = {band: (305 + 40 * band) * 1e-12 for band in (8, 4, 6, 5)}
    assert mismatch.predict_band(nominal, scale) == expected


def test_seed_band_follows_the_prediction():
    nominal = {band: (300 + 40 * band) * 1e-12 for band in (8, 4, 6, 5)}
    slower = lambda band: 1.2 * (300 + 40 * band) * 1e-12 + 30e-12
    calls = []
    band, trials = mismatch.seed_band(lambda trial: calls.append(trial) or slower(trial), never, nominal, 4)
    assert calls == [4, 2] and band == 2


def test_seed_band_steps_down_to_a_short_band():
    nominal = {band: (300 + 40 * band) * 1e-12 for band in (8, 4, 6, 5)}
    # bands twice as far apart as the fit says, so the prediction lands two bands too slow
    steeper = lambda band: (100 + 80 * band) * 1e-12
    calls = []
    band, trials = mismatch.seed_band(lambda trial: calls.append(trial) or steeper(trial), never, nominal, 4)
    assert calls == [4, 6, 5] and band == 4


def test_seed_band_fails_when_no_band_reads_short():
    nominal = {band: (300 + 40 * band) * 1e-12 for band in (8, 4, 6, 5)}
    with pytest.raises(ValueError, match="too fast"):
        mismatch.seed_band(lambda trial: 2 * T, never, nominal, 4)


# range under mismatch

def settling_line(delay, pull=0.01):
    """A line whose second edge reads `delay` plus a small pull toward the reference period."""
    def run(period, number, calls):
        calls.append(period)
        return delay + pull * (period - delay)
    return run


def test_line_reading_keeps_a_period_within_ten_percent():
    calls = []
    run = settling_line(450e-12)
    reading = mismatch.line_reading(lambda period, number: run(period, number, calls), 430e-12, "test")
    assert calls == [pytest.approx(430e-12)]
    assert reading.runs == 1 and reading.period == pytest.approx(430e-12)
    assert reading.delay == pytest.approx(449.8e-12)


def test_line_reading_runs_again_at_the_delay_it_read():
    calls = []
    run = settling_line(450e-12)
    reading = mismatch.line_reading(lambda period, number: run(period, number, calls), 400e-12, "test")
    assert calls == [pytest.approx(400e-12), pytest.approx(449.5e-12)]
    assert reading.runs == 2 and reading.delay == pytest.approx(449.995e-12)


def test_line_reading_doubles_the_period_when_no_edge_came():
    calls = []

    def run(period, number):
        calls.append(period)
        return None if period < 600e-12 else 760e-12

    reading = mismatch.line_reading(run, 400e-12, "test")
    assert calls == [pytest.approx(400e-12), pytest.approx(800e-12)]
    assert reading.delay == pytest.approx(760e-12) and reading.runs == 2


@pytest.mark.parametrize("run, estimate", [
    (lambda period, number: None, 400e-12),
    (lambda period, number: 2 * period, 400e-12),
    (lambda period, number: float("nan"), 400e-12),
    (lambda period, number: -500e-12, 400e-12),
    (lambda period, number: 400e-12, 0.0),
])
def test_line_reading_fails_without_a_reading(run, estimate):
    with pytest.raises(ValueError):
        mismatch.line_reading(run, estimate, "test")


def test_range_limits_from_the_file():
    limits = mismatch.range_limits(CASES / "mismatch_limits.toml")
    assert limits["line_min"] == ("line_reaches_2g4", pytest.approx(410e-12))
    assert limits["line_max"] == ("line_reaches_1g6", pytest.approx(630e-12))
    locked = mismatch.range_limits()
    assert locked["line_min"][1] == pytest.approx(416.7e-12)
    assert locked["line_max"][1] == pytest.approx(625e-12)


@pytest.mark.parametrize("name, words", [
    ("mismatch_limits_no_row.toml", "line_reaches_2g4"),
    ("mismatch_limits_text_bound.toml", "line_reaches_1g6"),
    ("mismatch_limits_garbled.toml", "mismatch_limits_garbled"),
    ("no_such_limits.toml", "no limits file"),
])
def test_range_limits_fail_on_bad_files(name, words):
    with pytest.raises(ValueError, match=words):
        mismatch.range_limits(CASES / name)


def ends(fast_ps, slow_ps, runs=1):
    return (mismatch.Reading(fast_ps * 1e-12, fast_ps * 1e-12, runs), mismatch.Reading(slow_ps * 1e-12, slow_ps * 1e-12, 1))


LIMITS = {"line_min": ("line_reaches_2g4", 416.7e-12), "line_max": ("line_reaches_1g6", 625e-12)}


@pytest.mark.parametrize("order", [(1, 2, 3), (3, 2, 1)])
def test_range_figures_take_the_longest_fast_end_and_the_shortest_slow_end(order):
    # seed 2 has the longest fast end, seed 3 the shortest slow end
    values = {1: ends(400.0, 700.0), 2: ends(420.0, 690.0, runs=2), 3: ends(405.0, 620.0)}
    readings = {seed: values[seed] for seed in order}
    table = dict(mismatch.range_figures(ends(410.0, 680.0), readings, LIMITS))
    assert table["line_min_worst_ps"] == pytest.approx(420.0)
    assert table["line_min_worst_seed"] == 2
    assert table["line_min_margin_ps"] == pytest.approx(-3.3)
    assert table["line_max_worst_ps"] == pytest.approx(620.0)
    assert table["line_max_worst_seed"] == 3
    assert table["line_max_margin_ps"] == pytest.approx(-5.0)
    assert table["line_min_best_ps"] == pytest.approx(400.0)
    assert table["line_max_best_ps"] == pytest.approx(700.0)
    assert table["nominal_line_min_ps"] == pytest.approx(410.0)
    assert table["range_rows_missed"] == 2
    assert table["range_extra_runs"] == 1
    assert table["line_reaches_2g4_max_ps"] == pytest.approx(416.7)
    assert table["line_reaches_1g6_min_ps"] == pytest.approx(625.0)


def test_range_figures_margins_are_positive_when_met():
    table = dict(mismatch.range_figures(ends(410.0, 680.0), {1: ends(400.0, 700.0), 2: ends(410.0, 650.0)}, LIMITS))
    assert table["line_min_margin_ps"] == pytest.approx(6.7)
    assert table["line_max_margin_ps"] == pytest.approx(25.0)
    assert table["range_rows_missed"] == 0


@pytest.mark.parametrize("order", [(1, 2, 3), (3, 2, 1)])
def test_range_figures_mean_and_sigma_known_answer(order):
    values = {1: ends(400.0, 680.0), 2: ends(410.0, 660.0), 3: ends(420.0, 640.0)}
    table = dict(mismatch.range_figures(ends(410.0, 660.0), {seed: values[seed] for seed in order}, LIMITS))
    assert table["line_min_mean_ps"] == pytest.approx(410.0)
    assert table["line_min_sigma_ps"] == pytest.approx(10.0)
    assert table["line_min_4sigma_ps"] == pytest.approx(450.0)
    assert table["line_min_limit_sigmas"] == pytest.approx(0.67)
    assert table["line_max_mean_ps"] == pytest.approx(660.0)
    assert table["line_max_sigma_ps"] == pytest.approx(20.0)
    assert table["line_max_4sigma_ps"] == pytest.approx(580.0)
    assert table["line_max_limit_sigmas"] == pytest.approx(1.75)


def test_range_figures_limit_sigmas_are_negative_past_the_limit():
    readings = {1: ends(420.0, 600.0), 2: ends(430.0, 620.0)}
    table = dict(mismatch.range_figures(ends(425.0, 610.0), readings, LIMITS))
    assert table["line_min_limit_sigmas"] == pytest.approx((416.7 - 425.0) / np.sqrt(50.0))
    assert table["line_max_limit_sigmas"] == pytest.approx((610.0 - 625.0) / np.sqrt(200.0))


def test_range_figures_limit_sigmas_without_spread():
    table = dict(mismatch.range_figures(ends(410.0, 660.0), {1: ends(410.0, 660.0), 2: ends(410.0, 660.0)}, LIMITS))
    assert table["line_min_sigma_ps"] == 0.0
    assert table["line_min_limit_sigmas"] == float("inf")
    assert table["line_max_limit_sigmas"] == float("inf")


@pytest.mark.parametrize("readings", [{}, {1: ends(400.0, float("nan"))}, {1: ends(float("nan"), 700.0)},
                                      {1: ends(400.0, 700.0)}, {1: ends(400.0, 700.0), 2: ends(410.0, float("inf"))}])
def test_range_figures_refuse_empty_or_garbled(readings):
    with pytest.raises(ValueError):
        mismatch.range_figures(ends(410.0, 680.0), readings, LIMITS)


def test_range_switch_must_be_zero_or_one(monkeypatch):
    monkeypatch.setenv("HORVEK_MISMATCH_RANGE", "yes")
    monkeypatch.setattr("sys.argv", ["mismatch"])
    with pytest.raises(SystemExit) as stop:
        mismatch.main()
    assert stop.value.code == 2


# duty at the lock point

def test_lock_point_duty_known_answer():
    duty = np.full(8, 50.0)
    moved = mismatch.lock_point_duty(duty, 501e-12, 3e-12)
    assert moved == pytest.approx([50.2] * 4 + [49.8] * 4, abs=1e-9)
    moved = mismatch.lock_point_duty(duty, 499e-12, -3e-12)
    assert moved == pytest.approx([49.8] * 4 + [50.2] * 4, abs=1e-9)


def test_lock_point_duty_refuses_garbled_input():
    with pytest.raises(ValueError):
        mismatch.lock_point_duty(np.full(7, 50.0), 500e-12, 0.0)
    with pytest.raises(ValueError):
        mismatch.lock_point_duty(np.full(8, 50.0), float("nan"), 0.0)


class ComposeBench:
    """Stands in for a Bench: each static run reads a charge of 0.5 fC a ps past +1 ps of error."""

    def __init__(self):
        self.runs = []

    def static_run(self, circuit, name, band, vctrl):
        self.runs.append((name, vctrl))
        error = (0.55 - vctrl) * 1e-9
        return error, 0.5e-3 * (error - 1e-12)


def test_finish_seed_takes_the_check_for_the_first_static_run():
    bench = ComposeBench()
    setting = seed_setting(0.0, 1, vctrl=0.55)
    checked = {0.54: (5e-12, 1e-15), 0.55: (0.0, -0.5e-15)}
    mismatch.finish_seed(bench, setting, "seed01", Path("static.inc"), None, -1e-9, 0.5e-3, checked)
    assert [name for name, _ in bench.runs] == ["seed01_static1"]
    assert setting.static.points[0] == (0.0, -0.5e-15)
    assert setting.static.error == pytest.approx(1e-12, abs=1e-16)


def test_finish_seed_runs_the_first_static_run_without_a_check():
    bench = ComposeBench()
    setting = seed_setting(0.0, 1, vctrl=0.55)
    mismatch.finish_seed(bench, setting, "seed01", Path("static.inc"), None, -1e-9, 0.5e-3, {0.54: (5e-12, 1e-15)})
    assert [name for name, _ in bench.runs] == ["seed01_static0", "seed01_static1"]
    assert setting.static.error == pytest.approx(1e-12, abs=1e-16)
