"""Parsing of the rtl bench: the harness's suite output and the Icarus reset test."""

from pathlib import Path

import pytest

from horvek import rtlbench

CASES = Path(__file__).parent / "cases"


def read(name):
    return (CASES / name).read_text()


def test_suite_counts_and_failed_cases():
    cases, count, failures = rtlbench.parse_suite(read("rtl_suite_two_fail.txt"))
    assert (count, failures) == (4, 2)
    assert [name for name, passed, _ in cases if not passed] == ["reference_too_fast", "relock_2.0_to_2.2ghz"]
    assert cases[0][2].startswith("search kept 5")


@pytest.mark.parametrize("name", ["rtl_suite_miscount.txt", "rtl_suite_garbled.txt", "rtl_suite_truncated.txt"])
def test_suite_bad_output_fails(name):
    with pytest.raises(rtlbench.BenchError):
        rtlbench.parse_suite(read(name))


def test_suite_empty_fails():
    with pytest.raises(rtlbench.BenchError):
        rtlbench.parse_suite("cases = 0\nfailures = 0\n")


def test_reset_unknown_outputs():
    assert rtlbench.parse_reset(read("rtl_reset_good.txt")) == 3


@pytest.mark.parametrize("text", ["", "unknown_outputs = x\n", read("rtl_reset_twice.txt")])
def test_reset_bad_output_fails(text):
    with pytest.raises(rtlbench.BenchError):
        rtlbench.parse_reset(text)


def test_missing_parameter_file_fails(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(rtlbench, "PARAMS", rtlbench.ROOT / "model" / "params_missing.txt")
    assert rtlbench.main() != 0
    assert "params_missing.txt is missing" in capsys.readouterr().err
