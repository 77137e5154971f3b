"""The slow-end bench against the delay-line bench that it stands in for at one crossing."""

import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
BENCHES = ROOT / "benches"


def lines(name):
    return (BENCHES / name).read_text().splitlines()


def one_end(name):
    """The run of one band end with its period estimate and retries, up to the next side."""
    text = lines(name)
    start = text.index("    let q1 = floor(k/2)")
    end = text.index("    let side = side + 1")
    return [line for line in text[start:end + 1] if "no edge came through the line" not in line]


def test_slow_end_runs_the_delay_line_benchs_own_end_runs():
    assert one_end("line_slow_end.sp") == one_end("delayline.sp")
    text = [line.strip() for line in lines("line_slow_end.sp")]
    for line in (".include line_fixture.inc", ".ic v(xline.xbias.vref)={vdd/2}", "let edge = 2"):
        assert line in text
    assert "let line_max_ps = 1e12*slow[15]" in text
    assert "let line_max_ps = 1e12*slow[15]" in [line.strip() for line in lines("delayline.sp")]


def test_slow_end_runs_band_0_fast_then_every_slow_side():
    # band 0 starts on its fast side, every later band on its slow side alone
    text = [line.strip() for line in lines("line_slow_end.sp")]
    loop = text[text.index("while k lt 16"):]
    assert loop[:2] == ["while k lt 16", "while side lt 2"]
    assert text[text.index("let k = 0") + 1] == "let side = 0"
    tail = text.index("let k = k + 1")
    assert text[tail + 1] == "let side = 1"


def test_slow_end_against_the_delay_line_bench():
    runs = {}
    for line in (CASES / "line_slow_end_pair.txt").read_text().splitlines():
        if line and not line.startswith("#"):
            corner, bench, delay, cpu = line.split()
            runs[(corner, bench)] = float(delay)
    corners = {corner for corner, _ in runs}
    assert corners == {"tt", "ff_105C_0.665V"}
    for corner in corners:
        assert runs[(corner, "line_slow_end")] == pytest.approx(runs[(corner, "delayline")], abs=0.001)


def test_hot_low_row_reads_the_slow_end_bench():
    config = (ROOT / "signoff" / "horvek.toml").read_text()
    row = re.search(r'(?ms)^name = "line_reaches_1g6_hot_low"\n(.*?)^about', config)
    assert row is not None
    assert 'figure = "line_slow_end.line_max_ps"' in row.group(1)
    assert "min = 625" in row.group(1)
