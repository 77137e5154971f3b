"""The slow-end bench against the delay-line bench that it stands in for at one crossing."""

import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
BENCHES = ROOT / "benches"

# the delay-line bench's rule for one band end, which both decks must keep
RULE = ["let edge = 2",
        "let tstop = 200e-12 + (edge - 1)*tnow + 1.3*est",
        "tran 4p $&tstop 0 4p",
        "meas tran dline trig v(buf0) val=$&half rise=$&edge targ v(phase8) val=$&half rise=$&edge",
        "let est = 2*est",
        "if abs(dnow - tnow) gt 0.1*dnow",
        "if tries ge 3",
        ".ic v(xline.xbias.vref)={vdd/2}",
        ".include line_fixture.inc"]


def lines(name):
    return [line.strip() for line in (BENCHES / name).read_text().splitlines()]


@pytest.mark.parametrize("deck", ["delayline.sp", "line_slow_end.sp"])
def test_both_decks_keep_the_rule(deck):
    text = lines(deck)
    for line in RULE:
        assert line in text, f"{deck} lost {line!r}"


def test_slow_end_is_band_15_at_0p4_vdd():
    text = lines("line_slow_end.sp")
    for bit in range(4):
        assert f"alterparam b{bit} = 1" in text
    assert "alterparam vc = 0.4" in text
    assert 'echo "line_max_ps = $&line_max_ps"' in text
    assert "let line_max_ps = 1e12*dnow" in text
    # the whole bench reads the same figure from band 15's slow side
    assert "let line_max_ps = 1e12*slow[15]" in lines("delayline.sp")


def test_slow_end_against_the_delay_line_bench_at_ff_hot_low():
    runs = {}
    for line in (CASES / "line_slow_end_pair_ff_hot_low.txt").read_text().splitlines():
        if line and not line.startswith("#"):
            bench, delay, period = line.split()
            runs[bench] = (float(delay), float(period))
    assert set(runs) == {"delayline", "line_slow_end"}
    # both periods within 10% of the delay read, as the rule asks
    for delay, period in runs.values():
        assert abs(delay - period) <= 0.1 * delay
    assert runs["line_slow_end"][0] == pytest.approx(runs["delayline"][0], abs=1.0)


def test_hot_low_row_reads_the_slow_end_bench():
    config = (ROOT / "signoff" / "horvek.toml").read_text()
    row = re.search(r'(?ms)^name = "line_reaches_1g6_hot_low"\n(.*?)^about', config)
    assert row is not None
    assert 'figure = "line_slow_end.line_max_ps"' in row.group(1)
    assert "min = 625" in row.group(1)
