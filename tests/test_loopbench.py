"""The loop bench's own decisions: the band search, the reading of the sense bits and of the logic."""

import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from horvek import loopbench, measure

CASES = Path(__file__).resolve().parent / "cases"

VDD = 0.7


def fake_line(delays_ps):
    """A line whose delay at the search tap is given per band, in ps."""
    calls = []

    def line_delay(folder, header, netlist, vdd, band):
        calls.append(band)
        return delays_ps[band] * 1e-12

    return line_delay, calls


# band 5 reads exactly T at 500 ps, which is not short
@pytest.mark.parametrize("period_ps, expected", [(500, 4), (501, 5), (455, 3), (405.1, 2), (320, 0), (2000, 15)])
def test_search_keeps_slowest_short_band(monkeypatch, period_ps, expected):
    delays = [300 + 40 * band for band in range(16)]  # band 5 is 500 ps, band 4 is 460 ps
    line_delay, calls = fake_line(delays)
    monkeypatch.setattr(loopbench, "line_delay", line_delay)
    monkeypatch.setattr(loopbench, "PERIOD", period_ps * 1e-12)
    band, trials = loopbench.search(None, None, None, VDD)
    assert band == expected
    assert calls[0] == 8
    assert len(trials) >= 4


def test_search_order_of_trials(monkeypatch):
    delays = [300 + 40 * band for band in range(16)]
    line_delay, calls = fake_line(delays)
    monkeypatch.setattr(loopbench, "line_delay", line_delay)
    monkeypatch.setattr(loopbench, "PERIOD", 500e-12)
    loopbench.search(None, None, None, VDD)
    assert calls == [8, 4, 6, 5]


def test_search_reference_too_fast(monkeypatch):
    delays = [600 + 40 * band for band in range(16)]
    line_delay, _ = fake_line(delays)
    monkeypatch.setattr(loopbench, "line_delay", line_delay)
    monkeypatch.setattr(loopbench, "PERIOD", 500e-12)
    with pytest.raises(SystemExit):
        loopbench.search(None, None, None, VDD)


def logic_waves(levels, glitch=None):
    """clk_logic at 500 MHz and static bits, with a bit optionally parked at mid-rail."""
    t = np.arange(0, 40e-9, 5e-12)
    clk = np.where((t % 2e-9) < 1e-9, VDD, 0.0)
    waves = {"v(clk_logic)": clk}
    for name in loopbench.LOCK_BITS:
        waves[f"v({name})"] = np.full_like(t, VDD * levels.get(name, loopbench.LOCK_BITS[name]))
    if glitch:
        waves[f"v({glitch})"][:] = VDD / 2
    return t, waves


def test_bits_read_in_lock():
    t, waves = logic_waves({})
    bits = loopbench.bits_at_lock(t, waves, VDD, 11e-9, 27e-9)
    for name, value in loopbench.LOCK_BITS.items():
        assert np.all(bits[name] == value)
    assert len(bits["s5"]) >= 4


def test_bits_read_a_set_flag():
    t, waves = logic_waves({"range_hi": 1, "s5": 0})
    bits = loopbench.bits_at_lock(t, waves, VDD, 11e-9, 27e-9)
    assert np.all(bits["range_hi"] == 1)
    assert np.all(bits["s5"] == 0)
    assert np.all(bits["range_lo"] == 0)


def test_bit_between_rails_fails():
    t, waves = logic_waves({}, glitch="early")
    with pytest.raises(ValueError):
        loopbench.bits_at_lock(t, waves, VDD, 11e-9, 27e-9)


def test_too_few_logic_samples_fails():
    t, waves = logic_waves({})
    with pytest.raises(ValueError):
        loopbench.bits_at_lock(t, waves, VDD, 11e-9, 14e-9)


def test_missing_bit_fails():
    t, waves = logic_waves({})
    del waves["v(late)"]
    with pytest.raises(KeyError):
        loopbench.bits_at_lock(t, waves, VDD, 11e-9, 27e-9)


def loop_log(**overrides):
    marks = {"release_check_run": "2.45E-09", "settled_run": "1", "settle_cycle_run": "14", "static_from_run": "9.45E-09", "ripple_from_run": "1.745E-08"}
    marks.update(overrides)
    lines = ["cycle_error 0 -2.7E-11"] + [f"{name} = {value}" for name, value in marks.items() if value is not None]
    return "\n".join(lines) + "\n"


def test_run_marks_read_the_settling_decision():
    marks = loopbench.run_marks(loop_log())
    assert marks["release_check_run"] == pytest.approx(2.45e-9)
    assert marks["settled_run"] == 1
    assert marks["settle_cycle_run"] == 14
    assert marks["static_from_run"] == pytest.approx(9.45e-9)
    assert marks["ripple_from_run"] - marks["static_from_run"] == pytest.approx(16 * 500e-12)


@pytest.mark.parametrize("overrides", [{"static_from_run": None}, {"settled_run": "yes"}, {"release_check_run": None}])
def test_run_marks_reject_a_missing_or_garbled_mark(overrides):
    with pytest.raises(ValueError):
        loopbench.run_marks(loop_log(**overrides))


def test_run_marks_reject_a_repeated_mark():
    with pytest.raises(ValueError):
        loopbench.run_marks(loop_log() + "settle_cycle_run = 15\n")


def test_first_settle_check_falls_between_reference_edges(monkeypatch):
    # reference edges at 0.2 ns and every 500 ps; release at 2.05 ns, next edge 2.2 ns
    monkeypatch.setattr(loopbench, "PERIOD", 500e-12)
    assert loopbench.first_settle_check() == pytest.approx(2.45e-9)
    monkeypatch.setattr(loopbench, "PERIOD", 1 / 2.4e9)
    assert loopbench.first_settle_check() == pytest.approx(0.2e-9 + 5.5 / 2.4e9)


# the macro deck that the loop and agreement runs share

def source_lines(text):
    return {line.split()[0]: line for line in text.splitlines() if line[:1] in "vV" and len(line.split()) > 2}


@pytest.mark.parametrize("band, level", [(10, 2), (5, 3), (0, 0), (15, 1)])
def test_macro_netlist_sets_band_and_level(band, level):
    text = loopbench.macro_netlist("test", "header.spice", "cells.spice", VDD, band, 500e-12, level, 1e-9, 2.05e-9)
    sources = source_lines(text)
    for bit in range(4):
        assert float(sources[f"vb{bit}"].split()[3]) == pytest.approx(VDD * ((band >> bit) & 1))
    assert float(sources["vl0"].split()[3]) == pytest.approx(VDD * (level & 1))
    assert float(sources["vl1"].split()[3]) == pytest.approx(VDD * (level >> 1))


def test_macro_netlist_arms_before_the_release():
    text = loopbench.macro_netlist("test", "h", "n", VDD, 10, 500e-12, 2, 1e-9, 2.05e-9)
    sources = source_lines(text)
    assert "pwl(0 0 1e-09 0 1.02e-09 0.7)" in sources["varm"]
    assert "pwl(0 0.7 2.05e-09 0.7 2.07e-09 0)" in sources["vpre"]
    assert "pulse(0 0.7 2e-10 15p 15p 2.35e-10 5e-10)" in sources["vin"]


def test_macro_netlist_ripple_only_when_asked():
    plain = source_lines(loopbench.macro_netlist("test", "h", "n", VDD, 10, 500e-12, 2, 1e-9, 2.05e-9))
    ripple = source_lines(loopbench.macro_netlist("test", "h", "n", VDD, 10, 500e-12, 2, 1e-9, 2.05e-9, ripple=True))
    assert "sin" not in plain["vdd"]
    assert "sin(0.7 5m 50meg 1 0 0)" in ripple["vdd"]


def test_loop_and_agreement_decks_share_the_macro(tmp_path, monkeypatch):
    from horvek import characterise
    corner = characterise.Corner("tt", VDD, 25.0, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path, 1.0)
    agreement, _ = characterise.agreement_deck(corner, 10, 525e-12, "agreement")
    loop = loopbench.loop_deck(tmp_path, corner.header, corner.netlist, VDD, 10).read_text()
    shared = [line for line in agreement.splitlines() if line.startswith(("Xdut", "+ preset", "Cl", "vb", "Rin"))]
    assert len(shared) == 15
    # the loop deck's band sources feed the logic's drivers
    for line in shared:
        assert line in loop or line.replace(" band", " logic_band", 1) in loop
    logic = loopbench.loop_deck(tmp_path, corner.header, corner.netlist, VDD, 10, tmp_path / "logic.vvp").read_text()
    for line in shared:
        assert line in logic or line.startswith("vb")


def test_source_deck_drives_every_macro_input_through_a_driver(tmp_path):
    deck = loopbench.loop_deck(tmp_path, tmp_path / "h", tmp_path / "n", VDD, 10).read_text()
    sources = source_lines(deck)
    for name, source in [("band0", "vb0"), ("band3", "vb3"), ("level0", "vl0"), ("level1", "vl1"), ("arm", "varm"),
                         ("preset", "vpre")]:
        assert sources[source].split()[1] == f"logic_{name}"
    for name in loopbench.MACRO_INPUTS:
        assert f"Xdrive_{name} logic_{name} {name} vlogic 0 horvek_bench_driver" in deck
        assert not any(line.split()[1] == name for line in sources.values())
    for name in loopbench.LOGIC_INPUTS:
        assert f"Cflop_{name} {name} 0 0.6f" in deck
    # the drivers' supply is its own and carries no ripple, so power_mw reads the macro alone
    assert sources["vlogic"] == "vlogic vlogic 0 0.7"
    assert "sin(" in sources["vdd"]
    assert "i(vdd)" in deck and "i(vlogic)" not in deck


# the logic in the loop

def test_logic_deck_drives_every_macro_input_through_a_driver(tmp_path):
    deck = loopbench.loop_deck(tmp_path, tmp_path / "h", tmp_path / "n", VDD, 10, tmp_path / "logic.vvp").read_text()
    assert not any(line.split()[0] in ("vb0", "vl0", "vl1", "varm", "vpre") for line in deck.splitlines() if line.strip())
    for name in loopbench.MACRO_INPUTS:
        assert f"Xdrive_{name} logic_{name} {name} vlogic 0 horvek_bench_driver" in deck
    for name in loopbench.LOGIC_INPUTS:
        assert f"Cflop_{name} {name} 0 0.6f" in deck
    assert f'sim_args=["{tmp_path / "logic.vvp"}"] delay=20p' in deck
    assert "rise_delay=1p fall_delay=1p" in deck and "t_rise=20p t_fall=20p" in deck
    assert "vlogic vlogic 0 0.7" in deck
    assert "find v(locked)" in deck
    # a released preset reads a few uV below ground; only the -1 of a failed meas is an error
    assert "if preset_at lt -0.5" in deck and "if locked_now lt -0.5" in deck


def logic_record(preset_fall=90e-9, arm_rise=88e-9, lock_rise=114e-9, lock_fall=None, band=10, fail=0):
    """Logic pins as the loop deck records them: preset from 2 ns, arm, locked, band bits and search_fail."""
    t = np.arange(0, 140e-9, 10e-12)

    def step(rise, fall=None):
        wave = np.where(t >= rise, VDD, 0.0)
        if fall is not None:
            wave[t >= fall] = 0.0
        return wave

    waves = {"v(preset)": step(2e-9, preset_fall), "v(arm)": step(arm_rise),
             "v(locked)": step(lock_rise, lock_fall) if lock_rise else np.zeros_like(t),
             "v(search_fail)": np.full_like(t, VDD * fail)}
    for bit in range(4):
        waves[f"v(band{bit})"] = np.full_like(t, VDD * ((band >> bit) & 1))
    return t, waves


def test_logic_events_known_answer():
    t, waves = logic_record()
    events = loopbench.logic_events(t, waves, VDD, 130e-9)
    assert events["release"] == pytest.approx(90e-9, abs=10e-12)
    assert events["arm"] == pytest.approx(88e-9, abs=10e-12)
    assert events["lock"] - events["release"] == pytest.approx(24e-9, abs=20e-12)
    assert events["locked"] == 1 and events["search_fail"] == 0
    assert events["band"] == 10
    assert events["closes"] == 1


def test_logic_events_lock_lost_before_the_probe():
    t, waves = logic_record(lock_fall=120e-9, band=5)
    events = loopbench.logic_events(t, waves, VDD, 130e-9)
    assert events["locked"] == 0
    assert events["lock"] == pytest.approx(114e-9, abs=10e-12)
    assert events["band"] == 5


def test_logic_events_never_locked():
    t, waves = logic_record(lock_rise=None, fail=1)
    events = loopbench.logic_events(t, waves, VDD, 130e-9)
    assert events["lock"] is None and events["locked"] == 0 and events["search_fail"] == 1


def test_logic_events_count_a_second_close():
    t, waves = logic_record()
    waves["v(preset)"][(t >= 100e-9) & (t < 104e-9)] = VDD
    assert loopbench.logic_events(t, waves, VDD, 130e-9)["closes"] == 2


@pytest.mark.parametrize("change", ["no_release", "late_arm", "mid_rail", "missing"])
def test_logic_events_fail_on_a_bad_record(change):
    t, waves = logic_record(arm_rise=92e-9 if change == "late_arm" else 88e-9)
    if change == "no_release":
        waves["v(preset)"] = np.where(t >= 2e-9, VDD, 0.0)
    if change == "mid_rail":
        waves["v(locked)"][t >= 125e-9] = VDD / 2
    if change == "missing":
        del waves["v(search_fail)"]
    with pytest.raises((ValueError, KeyError)):
        loopbench.logic_events(t, waves, VDD, 130e-9)


def test_compile_logic_without_iverilog_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(loopbench.shutil, "which", lambda name: None)
    with pytest.raises(SystemExit):
        loopbench.compile_logic(tmp_path, 8)


def test_compile_logic_garbled_wrapper_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(loopbench, "LOGIC_WRAPPER", CASES / "loop_logic_garbled.sv")
    with pytest.raises(SystemExit):
        loopbench.compile_logic(tmp_path, 8)


needs_tools = pytest.mark.skipif(shutil.which("iverilog") is None or shutil.which("ngspice") is None,
                                 reason="iverilog and ngspice are needed")


def run_logic_alone(folder, band, bits):
    """The compiled logic under d_cosim with ideal bits, clk_logic rising at 1 ns and every 2 ns after."""
    compiled = loopbench.compile_logic(folder, band)
    sources = "\n".join(f"v{name} {name} 0 {VDD * bits.get(name, 0):g}" for name in loopbench.LOGIC_INPUTS[1:])
    outputs = [f"logic_{name}" for name in loopbench.MACRO_INPUTS] + ["locked", "search_fail"]
    (folder / "alone.sp").write_text(f"""* logic alone
vclk clk_logic 0 pulse(0 {VDD} 1n 20p 20p 0.98n 2n)
{sources}
{loopbench.logic_core(VDD, compiled)}
.control
tran 10p 80n
wrdata alone.dat {" ".join(f"v({name})" for name in outputs)}
.endc
.end
""")
    done = subprocess.run(["ngspice", "-b", "alone.sp"], cwd=folder, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    data = np.loadtxt(folder / "alone.dat")
    return data[:, 0], {name: data[:, 2 * k + 1] for k, name in enumerate(outputs)}


def first_time(t, wave, high=True):
    hits = np.flatnonzero((wave > VDD / 2) == high)
    return t[hits[0]] if len(hits) else None


@needs_tools
def test_logic_alone_long_band_fails_at_the_search_tap(tmp_path):
    # s5 without s8 reads long, so the forced band fails its first check, 12 logic cycles after
    # the search tap is set on the twelfth clk_logic rise (23 ns)
    t, out = run_logic_alone(tmp_path, 10, {"s5": 1})
    assert first_time(t, out["logic_band3"]) < 3e-9
    assert first_time(t, out["logic_band1"]) == pytest.approx(23e-9, abs=0.1e-9)
    assert first_time(t, out["logic_band0"]) is None and first_time(t, out["logic_band2"]) is None
    assert first_time(t, out["logic_level1"]) == pytest.approx(23e-9, abs=0.1e-9)
    assert first_time(t, out["search_fail"]) == pytest.approx(47e-9, abs=0.1e-9)
    assert first_time(t, out["logic_arm"]) is None


@needs_tools
def test_logic_alone_short_band_fails_at_the_slow_edge(tmp_path):
    # every bit low reads short at both taps: the slow-edge check fails 12 cycles later
    t, out = run_logic_alone(tmp_path, 6, {})
    assert first_time(t, out["search_fail"]) == pytest.approx(71e-9, abs=0.1e-9)
    level0_low = first_time(t[t > 23.5e-9], out["logic_level0"][t > 23.5e-9], high=False)
    assert level0_low is None or level0_low > 46e-9
    # reset band 8, then the forced band 6 from the twelfth rise
    assert first_time(t, out["logic_band0"]) is None
    assert first_time(t, out["logic_band1"]) == pytest.approx(23e-9, abs=0.1e-9)
    assert first_time(t, out["logic_band2"]) == pytest.approx(23e-9, abs=0.1e-9)
    assert first_time(t[t > 3e-9], out["logic_band3"][t > 3e-9], high=False) == pytest.approx(23e-9, abs=0.1e-9)


# the record against the run's settling decision

def decay_record(start_ps, ratio, cycles=60, period=500e-12, first=2.7e-9):
    """phase8 edge times and a first-order decay of the error, one edge a period."""
    times = first + period * np.arange(cycles)
    return times, start_ps * 1e-12 * ratio ** np.arange(cycles)


def decided_at(times, index, period=500e-12):
    """The run's check half a period after the edge it read last."""
    return times[index] + period / 2


@pytest.mark.parametrize("start_ps", [-64.0, 40.0])
def test_record_bears_out_a_settled_run(start_ps):
    times, errors = decay_record(start_ps, 0.7)
    check = decided_at(times, 20)
    assert loopbench.record_settled(times, errors, check, check + 16 * 500e-12, 500e-12, 3e-12) == ""


def test_record_bears_out_a_slow_decay_read_two_cycles_later():
    # A decay of 0.88 a cycle whose change sits near the 0.25 ps tolerance: the record's first
    # quiet edge comes two cycles before the run's decision, which the index check refused
    times, errors = decay_record(-32.0, 0.88)
    errors[1:] += np.where(np.arange(1, errors.size) % 2, 0.02e-12, -0.02e-12)
    found = measure.settle_cycle(errors, loopbench.SETTLE_STEP_PS * 1e-12, loopbench.SETTLE_QUIET)
    check = decided_at(times, found + 2)
    assert abs(times[found] - (check - 250e-12)) > 1.5 * 500e-12
    assert loopbench.record_settled(times, errors, check, check + 16 * 500e-12, 500e-12,
                                    loopbench.SETTLED_PP_PS * 1e-12) == ""


@pytest.mark.parametrize("start_ps", [-32.0, 32.0])
def test_record_still_moving_after_the_decision_fails(start_ps):
    # decided after five cycles of a 0.9 decay: about 14 ps more to go
    times, errors = decay_record(start_ps, 0.9)
    check = decided_at(times, 5)
    problem = loopbench.record_settled(times, errors, check, check + 16 * 500e-12, 500e-12, 3e-12)
    assert "moves 1" in problem


@pytest.mark.parametrize("drift_ps, passes", [(2.8, True), (3.2, False), (-2.8, True), (-3.2, False)])
def test_record_spread_known_answer(drift_ps, passes):
    # a straight drift from the decision edge to the last edge of the window
    times = 2.7e-9 + 500e-12 * np.arange(40)
    errors = np.zeros(40)
    errors[10:27] = np.linspace(0.0, drift_ps * 1e-12, 17)
    errors[27:] = drift_ps * 1e-12
    check = decided_at(times, 10)
    problem = loopbench.record_settled(times, errors, check, check + 16 * 500e-12, 500e-12, 3e-12)
    assert (problem == "") is passes
    if not passes:
        assert f"{abs(drift_ps):.2f} ps" in problem


@pytest.mark.parametrize("change", ["empty", "no_edge_at_decision", "gap_in_window", "unequal"])
def test_missing_record_fails(change):
    times, errors = decay_record(-32.0, 0.7)
    check = decided_at(times, 20)
    if change == "empty":
        times, errors = times[:0], errors[:0]
    if change == "no_edge_at_decision":
        keep = (times < times[19]) | (times > check)
        times, errors = times[keep], errors[keep]
    if change == "gap_in_window":
        keep = (times < times[24]) | (times > times[27])
        times, errors = times[keep], errors[keep]
    if change == "unequal":
        errors = errors[:-1]
    assert loopbench.record_settled(times, errors, check, check + 16 * 500e-12, 500e-12, 3e-12) != ""


# jitter under the supply ripple

def ripple_edges(amplitude_ps, onset_ps=0.0, tau_ns=4.5, cycles=90):
    """phase8 edges with a 50 MHz time-interval error and a decaying onset term, the ripple from 10 ns."""
    start = 10e-9
    times = start + 0.25e-9 + 500e-12 * np.arange(cycles)
    after = times - start
    error = amplitude_ps * np.sin(2 * np.pi * 50e6 * after) + onset_ps * np.exp(-after / (tau_ns * 1e-9))
    return times + error * 1e-12, start


def test_ripple_jitter_reads_a_full_period():
    edges, start = ripple_edges(3.0)
    assert loopbench.ripple_jitter(edges, start) == pytest.approx(6.0e-12, abs=0.05e-12)
    assert loopbench.ripple_jitter(edges, start, lead=0.0) == pytest.approx(6.0e-12, abs=0.05e-12)


def test_ripple_jitter_lead_outlasts_the_onset():
    # an onset term three times the ripple's amplitude, decaying five times over the lead
    edges, start = ripple_edges(3.0, onset_ps=9.0, tau_ns=loopbench.RIPPLE_LEAD * 1e9 / 5)
    assert loopbench.ripple_jitter(edges, start, lead=0.0) > 8e-12
    assert loopbench.ripple_jitter(edges, start) == pytest.approx(6.0e-12, abs=0.2e-12)


def test_ripple_jitter_short_record_fails():
    edges, start = ripple_edges(3.0, cycles=40)
    with pytest.raises(ValueError):
        loopbench.ripple_jitter(edges, start)


def test_ripple_jitter_missing_edge_fails():
    edges, start = ripple_edges(3.0)
    middle = int((loopbench.RIPPLE_LEAD + loopbench.RIPPLE_TIME / 2) / 500e-12)
    with pytest.raises(ValueError):
        loopbench.ripple_jitter(np.delete(edges, middle), start)


def recorded_ripple(name):
    lines = (CASES / name).read_text().splitlines()
    label, value = lines[1].split()
    assert label == "ripple_from"
    return np.array([float(line) for line in lines[2:]]), float(value)


def test_ripple_lead_against_the_long_lead_at_ss():
    # the bench's own record at ss, where the loop is slowest: the 20 ns lead read 5.921 ps
    edges, start = recorded_ripple("loop_ripple_edges_ss.txt")
    long = loopbench.ripple_jitter(edges, start, lead=20e-9)
    assert long == pytest.approx(5.921e-12, abs=0.001e-12)
    short = loopbench.ripple_jitter(edges, start)
    assert long <= short <= 1.05 * long
    assert loopbench.ripple_jitter(edges, start, lead=0.0) < 0.95 * long


# the 4 ns lead against the runs with a 6 ns lead; the short run at tt read 3.438 ps
@pytest.mark.parametrize("corner, long_ps", [("tt", 3.438), ("ss", 6.055), ("ff", 2.778)])
def test_ripple_lead_against_the_6ns_runs(corner, long_ps):
    edges, start = recorded_ripple(f"loop_ripple_edges_6ns_{corner}.txt")
    long = loopbench.ripple_jitter(edges, start, lead=6e-9)
    assert long == pytest.approx(long_ps * 1e-12, abs=0.001e-12)
    short = loopbench.ripple_jitter(edges, start)
    assert short == pytest.approx(long, rel=0.01)
    if corner == "tt":
        assert short == pytest.approx(3.438e-12, abs=0.001e-12)
    # a lead of 2 ns still reads the onset low at ss
    if corner == "ss":
        assert loopbench.ripple_jitter(edges, start, lead=2e-9) < 0.95 * long


def test_lock_only_run_stops_after_the_static_window(tmp_path, monkeypatch):
    monkeypatch.setattr(loopbench, "RIPPLE", True)
    full = loopbench.loop_deck(tmp_path, tmp_path / "h", tmp_path / "n", VDD, 10).read_text()
    assert "alter @vdd[sin]" in full
    loopbench.lock_only()
    short = loopbench.loop_deck(tmp_path, tmp_path / "h", tmp_path / "n", VDD, 10).read_text()
    assert "alter @vdd[sin]" not in short
    stop = [line for line in short.splitlines() if line.startswith("let stop_at")]
    assert stop == ["let stop_at = ripple_from + 0 + 0.3e-9"]


# the harmonic case

def lock_bits(**changes):
    """Eight samples of the decoded bits, in lock unless changed (a value or a list a sample)."""
    bits = {name: np.full(8, value) for name, value in loopbench.LOCK_BITS.items()}
    for name, value in changes.items():
        bits[name] = np.asarray(value) if np.ndim(value) else np.full(8, value)
    return bits


@pytest.mark.parametrize("changes, expected", [
    ({}, [True] * 8), ({"s3": 1}, [False] * 8), ({"s2": 1}, [False] * 8), ({"s5": 0}, [False] * 8),
    ({"range_lo": 1}, [False] * 8), ({"late": [0, 0, 0, 1, 0, 0, 0, 0]}, [True] * 3 + [False] + [True] * 4)])
def test_in_lock_decode(changes, expected):
    assert list(loopbench.in_lock(lock_bits(**changes))) == expected


# A locked loop keeps lock through fewer than four bad samples in a row, and an unlocked one needs
# eight good samples in a row.
@pytest.mark.parametrize("reads, caught", [
    ([0] * 8, True), ([1] * 8, False), ([1] * 7 + [0], False), ([0] + [1] * 7 + [0] * 4, True),
    ([1] * 8 + [0] * 4, True), ([0] * 4 + [1] * 8, False), ([0] * 5 + [1] * 3, True), ([1] * 4 + [0] * 4, True),
    ([1, 0] * 6, False), ([1, 1, 1, 0, 0, 0] * 2, False), ([0] * 3 + [1] + [0] * 4, True)])
def test_logic_catches_as_the_lock_detector(reads, caught):
    assert loopbench.logic_catches(reads) is caught


def test_logic_catches_needs_eight_samples():
    with pytest.raises(ValueError):
        loopbench.logic_catches([0] * 7)


def tap_record(period, delay_periods, cycles=30, step=2e-12):
    """Taps 0 to 8 of a running line, tap k trailing tap 0 by k/8 of the line's delay."""
    t = np.arange(0, (cycles + 4) * period, step)
    waves = {}
    for k, tap in enumerate(loopbench.TAPS):
        phase = (t - 0.2e-9 - k * delay_periods * period / 8) % period
        waves[tap] = np.where((phase < period / 2) & (t >= 0.2e-9 + k * delay_periods * period / 8), VDD, 0.0)
    return t, waves


@pytest.mark.parametrize("delay_periods", [1.6, 1.9, 2.3, 0.8])
def test_line_delays_known_answer(delay_periods):
    period = 1 / 2.4e9
    t, waves = tap_record(period, delay_periods)
    arrivals, periods = loopbench.line_delays(t, waves, VDD, period)
    assert periods == pytest.approx(np.full(periods.size, delay_periods), abs=0.01)
    assert arrivals[0] == pytest.approx(0.2e-9 + delay_periods * period, abs=5e-12)


def test_line_delays_stalled_line_fails():
    period = 1 / 2.4e9
    t, waves = tap_record(period, 1.9)
    waves["v(xdut.xline.tap5)"][:] = 0.0
    with pytest.raises(ValueError):
        loopbench.line_delays(t, waves, VDD, period)


def test_line_delays_missing_tap_fails():
    period = 1 / 2.4e9
    t, waves = tap_record(period, 1.9)
    del waves["v(xdut.xline.tap8)"]
    with pytest.raises(KeyError):
        loopbench.line_delays(t, waves, VDD, period)


def test_delay_at_samples_takes_the_last_edge_through_before_the_sense_edge():
    # edges reach tap 8 at 1, 2, 3 and 4 ns with delays of 1.5, 2.0, 2.5 and 1.2 periods
    arrivals = np.array([1e-9, 2e-9, 3e-9, 4e-9])
    periods = np.array([1.5, 2.0, 2.5, 1.2])
    sense = np.arange(0.1e-9, 6e-9, 0.4e-9)
    rises = np.array([0.2e-9, 1.2e-9, 2.95e-9, 3.05e-9, 5.5e-9])
    delays = loopbench.delay_at_samples(rises, sense, arrivals, periods)
    # sense edges before each rise: 0.1, 0.9 (none through), 2.9, 2.9, 5.3 ns
    assert np.isnan(delays[0]) and np.isnan(delays[1])
    assert list(delays[2:]) == [2.0, 2.0, 1.2]


def test_longest_gap_counts_from_the_start():
    edges = np.array([0.5, 1.0, 1.5, 4.0, 4.5]) * 1e-9
    assert loopbench.longest_gap(edges, 0.2e-9) == pytest.approx(2.5e-9)
    assert loopbench.longest_gap(edges, 4.2e-9) == pytest.approx(0.3e-9)
    assert loopbench.longest_gap(edges, 5e-9) == float("inf")


def test_harmonic_deck_runs_a_fixed_time_through_the_drivers(tmp_path, monkeypatch):
    monkeypatch.setattr(loopbench, "PERIOD", 1 / 2.4e9)
    deck = loopbench.harmonic_deck(tmp_path, tmp_path / "h", tmp_path / "n", VDD, 15).read_text()
    sources = source_lines(deck)
    assert sources["vb3"] == "vb3 logic_band3 0 0.7" and sources["vl1"] == "vl1 logic_level1 0 0.7"
    assert sources["vl0"] == "vl0 logic_level0 0 0"
    assert "Xdrive_preset logic_preset preset vlogic 0 horvek_bench_driver" in deck
    assert "while" not in deck and "wrdata harmonic.dat" in deck
    stop = loopbench.first_settle_check() + loopbench.HARMONIC_CYCLES / 2.4e9
    assert f"tran {loopbench.STEP} {stop:g} 0 {loopbench.STEP}" in deck
