"""Parsing of the rtl bench, its reset test and bound on restarts in Icarus, and the stamp of its model fit."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

from horvek import rtlbench

CASES = Path(__file__).parent / "cases"
ROOT = rtlbench.ROOT
REGISTERS = rtlbench.REGISTERS.read_text()


def read(name):
    return (CASES / name).read_text()


# the harness's suite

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


# known misses

SUITE = [("lock_2.0ghz", True, "locked"), ("pump_dead", False, "locked once"), ("pump_reversed", False, "railed")]


def test_a_listed_miss_is_printed_and_not_counted():
    lines, failures, misses = rtlbench.judge(SUITE, {"pump_dead": "the refit moved band 9"})
    assert (failures, misses) == (1, 1)
    assert lines[1] == "case pump_dead: FAIL (locked once) known miss: the refit moved band 9"
    assert lines[2] == "case pump_reversed: FAIL (railed)"


def test_a_listed_case_that_passes_or_is_not_run_fails():
    _, failures, misses = rtlbench.judge(SUITE, {"lock_2.0ghz": "was short", "gone": "renamed"})
    assert (failures, misses) == (4, 0)


# the reset test

def test_reset_figures():
    assert rtlbench.parse_reset(read("rtl_reset_good.txt")) == {"unknown_outputs": 3, "reset_mismatches": 2}


@pytest.mark.parametrize("text", ["", "unknown_outputs = x\nreset_mismatches = 0\n", read("rtl_reset_twice.txt"),
                                  read("rtl_reset_no_mismatches.txt"), read("rtl_reset_mismatches_garbled.txt")])
def test_reset_bad_output_fails(text):
    with pytest.raises(rtlbench.BenchError):
        rtlbench.parse_reset(text)


def test_documented_resets_of_the_register_map():
    values = rtlbench.documented_resets(REGISTERS)
    assert values == {"CTRL": 0x0A, "STATUS": 0, "BAND": 8, "SETTLE": 32, "SAMPLES": 0, "ID": 0x48564B01,
                      "band": 8, "preset": 1, "level": 1, "arm": 0}


@pytest.mark.parametrize("old, new", [
    ("| 0x0C | SETTLE | R/W | 0x0000_0020 |", "| 0x0C | SETTLE | R/W | 32 |"),
    ("| 0x0C | SETTLE | R/W | 0x0000_0020 | settle count after each loop closure |\n", ""),
    ("| 0x08 | BAND |", "| 0x08 | CTRL |"),
    ("| Reset | while rst_n = 0, and 2 after | 8 |", "| Reset | while rst_n = 0, and 2 after | eight |"),
    ("## Register map", "## Registers"),
])
def test_garbled_register_map_fails(old, new):
    assert old in REGISTERS
    with pytest.raises(rtlbench.BenchError):
        rtlbench.documented_resets(REGISTERS.replace(old, new, 1))


def reset_run(tmp_path, text):
    registers = tmp_path / "registers.md"
    registers.write_text(text)
    sources = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    return rtlbench.reset_test(tmp_path, sources, registers)


def test_reset_test_matches_the_register_map(tmp_path):
    assert reset_run(tmp_path, REGISTERS) == {"unknown_outputs": 0, "reset_mismatches": 0}


@pytest.mark.parametrize("old, new, mismatches", [
    # one register read after the release
    ("| 0x0C | SETTLE | R/W | 0x0000_0020 |", "| 0x0C | SETTLE | R/W | 0x0000_0021 |", 1),
    # the band output, checked in reset, after the release and after the asynchronous reset
    ("| Reset | while rst_n = 0, and 2 after | 8 |", "| Reset | while rst_n = 0, and 2 after | 9 |", 3),
])
def test_reset_test_counts_values_that_differ(tmp_path, old, new, mismatches):
    figures = reset_run(tmp_path, REGISTERS.replace(old, new, 1))
    assert figures == {"unknown_outputs": 0, "reset_mismatches": mismatches}


# the fit's stamp

def test_committed_fit_is_accepted():
    rtlbench.check_fit(rtlbench.PARAMS, rtlbench.CIRCUITS)


def circuits_copy(tmp_path):
    circuits = tmp_path / "circuits"
    shutil.copytree(rtlbench.CIRCUITS, circuits)
    return circuits


def test_fit_of_other_circuits_is_refused(tmp_path):
    circuits = circuits_copy(tmp_path)
    stage = circuits / "horvek_stage.sp"
    stage.write_text(stage.read_text().replace("nfin=", "nfin= ", 1))
    with pytest.raises(rtlbench.BenchError, match="fitted on other circuits"):
        rtlbench.check_fit(rtlbench.PARAMS, circuits)


def test_a_mended_comment_keeps_the_stamp(tmp_path):
    circuits = circuits_copy(tmp_path)
    pump = circuits / "horvek_pump.sp"
    pump.write_text("* a comment line\n" + pump.read_text() + "\n* another\n")
    rtlbench.check_fit(rtlbench.PARAMS, circuits)


def test_a_renamed_circuit_changes_the_stamp(tmp_path):
    circuits = circuits_copy(tmp_path)
    (circuits / "horvek_pump.sp").rename(circuits / "horvek_pump2.sp")
    with pytest.raises(rtlbench.BenchError, match="fitted on other circuits"):
        rtlbench.check_fit(rtlbench.PARAMS, circuits)


@pytest.mark.parametrize("stamps", [0, 2])
def test_fit_without_one_stamp_is_refused(tmp_path, stamps):
    lines = rtlbench.PARAMS.read_text().splitlines()
    own = [line for line in lines if rtlbench.STAMP_LINE.match(line)]
    rest = [line for line in lines if not rtlbench.STAMP_LINE.match(line)]
    assert len(own) == 1
    params = tmp_path / "params_tt.txt"
    params.write_text("\n".join(rest[:1] + own * stamps + rest[1:]) + "\n")
    with pytest.raises(rtlbench.BenchError, match=f"carries {stamps} circuits hash lines"):
        rtlbench.check_fit(params, rtlbench.CIRCUITS)


def test_bench_refuses_a_stale_fit_before_building(monkeypatch, tmp_path, capsys):
    circuits = circuits_copy(tmp_path)
    comparator = circuits / "horvek_comp.sp"
    comparator.write_text(comparator.read_text().replace("nfin=", "nfin=1", 1))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setattr(rtlbench, "CIRCUITS", circuits)
    assert rtlbench.main() != 0
    assert "fitted on other circuits" in capsys.readouterr().err
    assert not (tmp_path / "run" / "rtlbench" / "build").exists()


def test_missing_parameter_file_fails(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(rtlbench, "PARAMS", rtlbench.ROOT / "model" / "params_missing.txt")
    assert rtlbench.main() != 0
    assert "params_missing.txt is missing" in capsys.readouterr().err


# A sequencer that never leaves INIT never locks, so the negative cases must fail on their own path.

def test_sequencer_stuck_in_init_fails_the_negative_cases(tmp_path):
    patch = ROOT / "tests" / "faults" / "sequencer_stuck_init.patch"
    assert patch.read_text().startswith("Deliberate test bug")
    shutil.copytree(ROOT / "rtl", tmp_path / "rtl")
    subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=tmp_path, check=True, capture_output=True)
    done = subprocess.run(["make", "-C", str(ROOT / "model"), f"RTL_DIR={tmp_path / 'rtl'}", f"BUILD={tmp_path}"],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    suite = subprocess.run([str(tmp_path / "model" / "horvek_harness"), "--params", str(rtlbench.PARAMS), "--suite"],
                           capture_output=True, text=True)
    cases, _, _ = rtlbench.parse_suite(suite.stdout)
    outcome = {name: passed for name, passed, _ in cases}
    for name in ("pump_dead", "pump_reversed", "forced_band_unreachable"):
        assert outcome[name] is False, name


# The register map's bound, run in Icarus on the worst path the logic allows: every attempt takes
# its band steps on the last samples before the wait runs out, and one of them fails and is retried.

@pytest.fixture(scope="module")
def bound_bench(tmp_path_factory):
    compiled = tmp_path_factory.mktemp("bound") / "rtl_bound_tb.vvp"
    sources = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    subprocess.run(["iverilog", "-g2012", "-o", str(compiled), str(ROOT / "benches" / "rtl_bound_tb.sv"), *sources],
                   check=True, capture_output=True)

    def run(**plusargs):
        done = subprocess.run(["vvp", "-n", str(compiled), *(f"+{name}={value}" for name, value in plusargs.items())],
                              capture_output=True, text=True, check=True)
        figures = dict(re.findall(r"(?m)^(attempts|relock_fail|search_fail|cycles) = (\d+)$", done.stdout))
        assert figures.keys() == {"attempts", "relock_fail", "search_fail", "cycles"}, done.stdout
        return {name: int(value) for name, value in figures.items()}
    return run


@pytest.mark.parametrize("settle", [0, 32, 4096])
def test_longest_run_without_lock_meets_the_bound(bound_bench, settle):
    figures = bound_bench(settle=settle, step_fail=1)
    assert figures == {"attempts": 5, "relock_fail": 1, "search_fail": 0, "cycles": 14133 + 25 * settle}


@pytest.mark.parametrize("settle, retry", [(32, 0), (4096, 0), (32, 2)])
def test_stuck_bit_figure_with_and_without_a_retry(bound_bench, settle, retry):
    figures = bound_bench(settle=settle, steps=0, search_fail=retry)
    assert figures["relock_fail"] == 1 and figures["cycles"] == 2356 + 4 * settle + (836 if retry else 0)


def test_a_second_failed_search_ends_in_search_fail(bound_bench):
    figures = bound_bench(settle=32, step_fail=1, search_fail=3)
    assert (figures["relock_fail"], figures["search_fail"], figures["attempts"]) == (0, 1, 3)
