"""The loop bench's own decisions: the band search and the reading of the sense bits."""

import numpy as np
import pytest

from horvek import loopbench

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
    marks = {"settled_run": "1", "settle_cycle_run": "14", "static_from_run": "9.45E-09", "ripple_from_run": "1.745E-08"}
    marks.update(overrides)
    lines = ["cycle_error 0 -2.7E-11"] + [f"{name} = {value}" for name, value in marks.items() if value is not None]
    return "\n".join(lines) + "\n"


def test_run_marks_read_the_settling_decision():
    marks = loopbench.run_marks(loop_log())
    assert marks["settled_run"] == 1
    assert marks["settle_cycle_run"] == 14
    assert marks["static_from_run"] == pytest.approx(9.45e-9)
    assert marks["ripple_from_run"] - marks["static_from_run"] == pytest.approx(16 * 500e-12)


@pytest.mark.parametrize("overrides", [{"static_from_run": None}, {"settled_run": "yes"}])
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
    for line in shared:
        assert line in loop
