"""The deck runner that starts a bench deck from its own operating point."""

from pathlib import Path

import pytest

from horvek import deckrun

ROOT = Path(__file__).resolve().parent.parent
DECK = """* a two-run deck
.include fixture.inc
.param vc=0.6
.control
tran 4p 1n
print vc
.endc
.end
"""


def write(tmp_path, text=DECK):
    (tmp_path / "fixture.inc").write_text("* fixture\n")
    deck = tmp_path / "deck.sp"
    deck.write_text(text)
    return deck


def test_split_deck_known_answer():
    title, circuit, control = deckrun.split_deck(DECK)
    assert title == "* a two-run deck"
    assert circuit == ".include fixture.inc\n.param vc=0.6"
    assert control == ".control\ntran 4p 1n\nprint vc\n.endc"


@pytest.mark.parametrize("text, words", [
    (DECK.replace("* a two-run deck\n", ""), "title line"),
    (DECK.replace(".control\n", "").replace(".endc\n", ""), "has 0"),
    (DECK.replace(".end\n", ".control\nop\n.endc\n.end\n"), "has 2"),
])
def test_split_deck_refuses_odd_decks(text, words):
    with pytest.raises(deckrun.DeckError, match=words):
        deckrun.split_deck(text)


def test_compose_puts_the_start_before_the_control_section(tmp_path):
    deck = write(tmp_path)
    text = deckrun.compose(deck, Path("/h/header.spice"), Path("/n/cells.spice"), start=Path("/s/start.inc"))
    lines = text.splitlines()
    assert lines[:3] == ["* a two-run deck", '.include "/h/header.spice"', '.include "/n/cells.spice"']
    assert f'.include "{tmp_path / "fixture.inc"}"' in lines
    assert lines.index('.include "/s/start.inc"') == lines.index(".control") - 1
    assert lines[-1] == ".end" and lines.count(".end") == 1


def test_compose_swaps_the_control_section(tmp_path):
    text = deckrun.compose(write(tmp_path), Path("/h"), Path("/n"), control="op\nwrnodev start.ic")
    assert "tran 4p 1n" not in text and ".control\nop\nwrnodev start.ic\n.endc" in text
    assert ".nodeset" not in text and "start.inc" not in text


def test_compose_refuses_a_missing_include(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text(DECK)
    with pytest.raises(deckrun.DeckError, match="no file"):
        deckrun.compose(deck, Path("/h"), Path("/n"))


def test_the_bench_decks_compose(tmp_path):
    for name in ("delayline.sp", "line_slow_end.sp"):
        text = deckrun.compose(ROOT / "benches" / name, tmp_path / "header", tmp_path / "cells", start=tmp_path / "s")
        assert f'.include "{ROOT / "benches" / "line_fixture.inc"}"' in text
        assert text.count(".control") == 1 and text.count(".endc") == 1


@pytest.mark.parametrize("log, found", [
    ("line_min_ps = 275.9\nNote: Simulation executed from .control section\n", []),
    ("Warning: singular matrix:  check node n.x#t\n", []),
    ("Error: no such vector v(buf9)\n", ["Error: no such vector v(buf9)"]),
    ("doAnalyses: TRAN:  Timestep too small; time = 1e-9\n", ["doAnalyses: TRAN:  Timestep too small; time = 1e-9"]),
    ("meas tran dline trig v(buf0) val=0.35 rise=2 failed!\n", ["failed measure dline"]),
])
def test_log_faults(log, found):
    assert deckrun.log_faults(log) == found


def test_compose_sets_parameters_after_the_decks_own(tmp_path):
    text = deckrun.compose(write(tmp_path), Path("/h"), Path("/n"), start=Path("/s"), params=["vc=0.5"])
    lines = text.splitlines()
    assert lines.index(".param vc=0.6") < lines.index(".param vc=0.5") < lines.index('.include "/s"')


def test_ci_runs_the_delay_line_bench_without_its_gain_pass():
    config = (ROOT / "signoff" / "horvek.toml").read_text()
    assert 'command = "python3 -m horvek.deckrun benches/delayline.sp --param gain_pass=0"' in config
    assert 'command = "python3 -m horvek.deckrun benches/delayline.sp"\n' in config
    deck = (ROOT / "benches" / "delayline.sp").read_text().splitlines()
    fenced, depth = set(), 0
    for line in deck:
        word = line.strip()
        if word == "if gain_run gt 0.5":
            depth = 1
        elif depth and word.startswith(("if ", "while ")):
            depth += 1
        elif depth and word == "end":
            depth -= 1
        elif depth:
            fenced.add(word)
    for name in ("kdl_lo", "kdl_mid", "kdl_hi", "kdl_2g0", "line_vdd"):
        assert any(line.startswith(f'echo "{name}') for line in fenced)
    assert "tran 4p $&tstop 0 4p" in fenced
    assert 'echo "overlap_min_pct = $&overlap_min_pct"' not in fenced
