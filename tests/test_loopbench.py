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


def test_bits_read_in_lock(monkeypatch):
    monkeypatch.setattr(loopbench, "STATIC_FROM", 11e-9)
    monkeypatch.setattr(loopbench, "STATIC_TO", 27e-9)
    t, waves = logic_waves({})
    bits = loopbench.bits_at_lock(t, waves, VDD)
    for name, value in loopbench.LOCK_BITS.items():
        assert np.all(bits[name] == value)
    assert len(bits["s5"]) >= 4


def test_bits_read_a_set_flag(monkeypatch):
    monkeypatch.setattr(loopbench, "STATIC_FROM", 11e-9)
    monkeypatch.setattr(loopbench, "STATIC_TO", 27e-9)
    t, waves = logic_waves({"range_hi": 1, "s5": 0})
    bits = loopbench.bits_at_lock(t, waves, VDD)
    assert np.all(bits["range_hi"] == 1)
    assert np.all(bits["s5"] == 0)
    assert np.all(bits["range_lo"] == 0)


def test_bit_between_rails_fails(monkeypatch):
    monkeypatch.setattr(loopbench, "STATIC_FROM", 11e-9)
    monkeypatch.setattr(loopbench, "STATIC_TO", 27e-9)
    t, waves = logic_waves({}, glitch="early")
    with pytest.raises(ValueError):
        loopbench.bits_at_lock(t, waves, VDD)


def test_too_few_logic_samples_fails(monkeypatch):
    monkeypatch.setattr(loopbench, "STATIC_FROM", 11e-9)
    monkeypatch.setattr(loopbench, "STATIC_TO", 14e-9)
    t, waves = logic_waves({})
    with pytest.raises(ValueError):
        loopbench.bits_at_lock(t, waves, VDD)


def test_missing_bit_fails(monkeypatch):
    monkeypatch.setattr(loopbench, "STATIC_FROM", 11e-9)
    monkeypatch.setattr(loopbench, "STATIC_TO", 27e-9)
    t, waves = logic_waves({})
    del waves["v(late)"]
    with pytest.raises(KeyError):
        loopbench.bits_at_lock(t, waves, VDD)
