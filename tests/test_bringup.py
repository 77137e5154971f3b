"""C bring-up routine against the loop model and the Verilated logic, through the harness."""

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PARAMS = ROOT / "model" / "params_tt.txt"
LINEAR = Path(__file__).parent / "cases" / "model_linear.txt"
BRINGUP_KEYS = {"result", "band", "locked", "search_fail", "relock_fail", "polls", "cycles", "vctrl", "error_ps"}

# the routine starts 32 reference cycles after edge 0 (16 in reset, 16 for the reset synchroniser)
CALL_CYCLE = 32

# The register map's bound by hand, 5 (8 + 60 + 5 (9 + SETTLE + 512)) + 768 logic cycles, and the
# poll limits from it, an eighth more over 8 cycles a poll.
BOUNDS = {32: 14933, 4096: 116533, 0: 14133}
POLL_LIMITS = {32: 2100, 4096: 16388, 0: 1988}


def header_constants():
    text = (ROOT / "sw" / "horvek.h").read_text()
    # plain decimal values only, with an optional u suffix and a trailing comment
    found = re.findall(r"^#define\s+(HORVEK_\w+)\s+\(?(-?\d+)u?\)?\s*(?:/\*.*\*/)?$", text, re.MULTILINE)
    return {name: int(value) for name, value in found}


CODES = header_constants()


@pytest.fixture(scope="session")
def harness():
    # the model tests build into the same folder, so one pytest run builds the harness once
    build = ROOT / "build" / "test_model"
    done = subprocess.run(["make", "-C", str(ROOT / "model"), f"BUILD={build}"], capture_output=True, text=True)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    path = build / "model" / "horvek_harness"
    assert path.is_file()
    return path


def run(harness, *arguments):
    return subprocess.run([str(harness), *map(str, arguments)], capture_output=True, text=True)


def figures(text, keys):
    values = {}
    for line in text.splitlines():
        name, equals, value = line.partition("=")
        assert equals, f"unparsed harness line {line!r}"
        values[name.strip()] = float(value)
    assert keys <= values.keys(), f"harness output lacks {keys - values.keys()}"
    return values


def bringup(harness, ghz, *options, params=PARAMS):
    done = run(harness, "--params", params, "--freq-ghz", ghz, "--bringup", *options)
    assert done.returncode == 0, done.stderr
    return figures(done.stdout, BRINGUP_KEYS)


def search_band(harness, ghz):
    done = run(harness, "--params", PARAMS, "--freq-ghz", ghz, "--from-reset")
    assert done.returncode == 0, done.stderr
    result = figures(done.stdout, {"locked", "band"})
    assert result["locked"] == 1
    return int(result["band"])


def window():
    keys = {}
    for line in PARAMS.read_text().splitlines():
        words = line.split("#")[0].split()
        if len(words) == 2 and words[0] in ("comp_lo", "comp_hi"):
            keys[words[0]] = float(words[1])
    return keys["comp_lo"], keys["comp_hi"]


def vctrl_at(harness, band, ghz):
    done = run(harness, "--params", PARAMS, "--query-vctrl", band, 1e-9 / ghz)
    if done.returncode == 3:
        return None
    assert done.returncode == 0, done.stderr
    return figures(done.stdout, {"vctrl"})["vctrl"]


def test_header_has_the_codes():
    errors = [name for name in CODES if name.startswith("HORVEK_ERR_")]
    assert len(errors) == 5 and len({CODES[name] for name in errors}) == 5
    assert all(CODES[name] < 0 for name in errors)
    assert CODES["HORVEK_ERR_RELOCK_FAIL"] < 0


STUB = """
#include <stdio.h>
#include <stdlib.h>
#include "horvek.h"
uint32_t horvek_reg_read(uint32_t offset) { (void)offset; return 0; }
void horvek_reg_write(uint32_t offset, uint32_t value) { (void)offset; (void)value; }
void horvek_wait_cycles(uint32_t cycles) { (void)cycles; }
int main(int argc, char **argv)
{
    for (int i = 1; i < argc; i++) {
        uint32_t settle = (uint32_t)strtoul(argv[i], NULL, 0);
        printf("%lu %lu\\n", (unsigned long)horvek_bound_cycles(settle),
               (unsigned long)horvek_poll_limit(settle));
    }
    return 0;
}
"""


@pytest.fixture(scope="session")
def poll_limit(tmp_path_factory):
    folder = tmp_path_factory.mktemp("poll_limit")
    (folder / "main.c").write_text(STUB)
    program = folder / "poll_limit"
    done = subprocess.run(["gcc", "-std=c99", "-Wall", "-Werror", "-I", str(ROOT / "sw"), "-o", str(program),
                           str(folder / "main.c"), str(ROOT / "sw" / "horvek_bringup.c")], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr

    def limit(*settles):
        done = subprocess.run([str(program), *map(str, settles)], capture_output=True, text=True, check=True)
        return [tuple(int(word) for word in line.split()) for line in done.stdout.splitlines()]
    return limit


def test_bound_and_poll_limit_known_answers(poll_limit):
    assert poll_limit(*POLL_LIMITS) == [(BOUNDS[settle], POLL_LIMITS[settle]) for settle in POLL_LIMITS]


def test_poll_limit_waits_out_the_bound_and_an_eighth(poll_limit):
    # counted at the wait alone, the polls cover the bound and its margin, and no more than one poll over
    for bound, polls in poll_limit(0, 32, 1000, 4096, 0xFFFF):
        wait = polls * CODES["HORVEK_POLL_INTERVAL"]
        assert bound * 9 / 8 - 1 <= wait < bound * 9 / 8 + CODES["HORVEK_POLL_INTERVAL"]


def test_poll_limit_grows_with_settle_and_takes_its_sixteen_bits(poll_limit):
    small, large, top, wrapped = poll_limit(100, 200, 0xFFFF, 0x10000 + 32)
    assert small < large < top
    assert wrapped == (BOUNDS[32], POLL_LIMITS[32])


# normal bring-up

@pytest.mark.parametrize("ghz", [1.6, 2.0, 2.4])
def test_search_returns_the_band_a_start_from_reset_keeps(harness, ghz):
    result = bringup(harness, ghz)
    expected = search_band(harness, ghz)
    assert result["result"] == expected == result["band"]
    assert (result["locked"], result["search_fail"], result["relock_fail"]) == (1, 0, 0)
    assert 0 < result["polls"] < POLL_LIMITS[32]


def test_bands_differ_over_the_range(harness):
    # a slower reference needs a slower band, so a swapped search would show here
    assert search_band(harness, 1.6) > search_band(harness, 2.0) > search_band(harness, 2.4)


@pytest.mark.parametrize("offset", [-1, -2])
def test_forced_band_is_returned(harness, offset):
    # a faster band than the search keeps still reaches T inside the comparator window
    band = search_band(harness, 2.0) + offset
    lowest, highest = window()
    vctrl = vctrl_at(harness, band, 2.0)
    assert vctrl is not None and lowest < vctrl < highest
    result = bringup(harness, 2.0, "--force", band)
    assert result["result"] == band == result["band"]
    assert (result["locked"], result["search_fail"]) == (1, 0)


def test_forced_band_out_of_reach_fails(harness):
    assert vctrl_at(harness, 0, 1.6) is None
    result = bringup(harness, 1.6, "--force", 0)
    assert result["result"] == CODES["HORVEK_ERR_SEARCH_FAIL"]
    assert (result["locked"], result["search_fail"]) == (0, 1)


# failures

@pytest.mark.parametrize("ghz", [4.0, 1.0])
def test_reference_outside_every_band_fails_the_search(harness, ghz):
    assert all(vctrl_at(harness, band, ghz) is None for band in range(16))
    result = bringup(harness, ghz)
    assert result["result"] == CODES["HORVEK_ERR_SEARCH_FAIL"]
    assert (result["locked"], result["search_fail"], result["relock_fail"]) == (0, 1, 0)
    assert 0 < result["polls"] < POLL_LIMITS[32]


@pytest.mark.parametrize("forced", [False, True])
def test_stuck_early_bit_ends_in_relock_fail(harness, forced):
    # the search (or a forced band that reaches T) passes and the window never reads in lock, so the
    # fourth restart stops in FAIL
    options = ["--force", search_band(harness, 2.0) - 1] if forced else []
    result = bringup(harness, 2.0, "--stuck-early", *options)
    assert result["result"] == CODES["HORVEK_ERR_RELOCK_FAIL"]
    assert (result["locked"], result["search_fail"], result["relock_fail"]) == (0, 0, 1)
    assert result["polls"] < POLL_LIMITS[32]


@pytest.mark.parametrize("settle", [32, 4096])
def test_stuck_early_bit_ends_in_relock_fail_within_the_limit(harness, settle):
    # Four restarts of at most 589 + SETTLE logic cycles each, then relock_fail. The routine waits
    # its interval before every read, so its polls take at least that long in logic cycles, and the
    # limit it reads from SETTLE is not reached.
    result = bringup(harness, 2.0, "--stuck-early", "--settle", settle)
    assert result["result"] == CODES["HORVEK_ERR_RELOCK_FAIL"]
    assert (result["locked"], result["search_fail"], result["relock_fail"]) == (0, 0, 1)
    logic_cycles = result["cycles"] / 4
    assert result["polls"] * CODES["HORVEK_POLL_INTERVAL"] <= logic_cycles
    assert 4 * (577 + settle) <= logic_cycles <= 4 * (589 + settle) + 32
    assert result["polls"] < POLL_LIMITS[settle]


def test_poll_limit_follows_settle(harness):
    # A settle count of 4096 stretches the four restarts past 1000 polls, which a fixed limit of
    # 1000 misses and the limit read from SETTLE covers.
    fixed = bringup(harness, 2.0, "--stuck-early", "--settle", 4096, "--polls", 1000)
    assert fixed["result"] == CODES["HORVEK_ERR_TIMEOUT"] and fixed["polls"] == 1000
    locked = bringup(harness, 2.0, "--settle", 4096)
    assert locked["result"] == search_band(harness, 2.0)
    assert 4 * 4096 < locked["cycles"] < 4 * (4096 + 1000)


def test_poll_limit_is_exact(harness):
    needed = int(bringup(harness, 2.0)["polls"])
    enough = bringup(harness, 2.0, "--polls", needed)
    assert enough["result"] == search_band(harness, 2.0) and enough["polls"] == needed
    short = bringup(harness, 2.0, "--polls", needed - 1)
    assert short["result"] == CODES["HORVEK_ERR_TIMEOUT"]
    assert short["polls"] == needed - 1


def test_no_polls_times_out_at_once(harness):
    result = bringup(harness, 2.0, "--polls", 0)
    assert result["result"] == CODES["HORVEK_ERR_TIMEOUT"]
    assert result["polls"] == 0


def test_lock_lost_during_the_hold(harness):
    # 1.6 to 2.0 GHz is too far for one band step: the logic loses lock and searches again
    normal = bringup(harness, 1.6)
    end = CALL_CYCLE + int(normal["cycles"])
    inside = bringup(harness, 1.6, "--step-ghz", 2.0, "--step-cycle", end - 4 * CODES["HORVEK_HOLD_CYCLES"] // 2)
    assert inside["result"] == CODES["HORVEK_ERR_LOST_LOCK"]
    after = bringup(harness, 1.6, "--step-ghz", 2.0, "--step-cycle", end + 8)
    assert after["result"] == normal["result"] == search_band(harness, 1.6)


@pytest.mark.parametrize("band", [16, -2])
def test_bad_band_is_refused(harness, band):
    result = bringup(harness, 2.0, "--force", band)
    assert result["result"] == CODES["HORVEK_ERR_ARGUMENT"]
    assert result["polls"] == 0 and result["cycles"] == 0


# the bias reference settling after power-up

@pytest.mark.parametrize("start", [0, 0.5])
@pytest.mark.parametrize("ghz", [1.6, 2.0, 2.4])
def test_early_release_locks_on_a_band_that_reaches_t(harness, ghz, start):
    # A release before the 2 us hold must still end locked and held, on a band whose line is at T
    # with vctrl inside the comparator window, though not always the band of a settled start.
    result = bringup(harness, ghz, "--reference-start", start)
    assert result["result"] == result["band"] >= 0
    assert (result["locked"], result["search_fail"], result["relock_fail"]) == (1, 0, 0)
    lowest, highest = window()
    assert lowest < result["vctrl"] < highest
    assert abs(result["error_ps"]) < 8


def reset_trace(harness, tmp_path, *options):
    path = tmp_path / "trace.csv"
    done = run(harness, "--params", LINEAR, "--from-reset", "--cycles", 8, "--trace", path, *options)
    assert done.returncode == 0, done.stderr
    rows = path.read_text().splitlines()
    return [float(row.split(",")[4]) for row in rows[1:]]


def test_reference_shortfall_shortens_the_line(harness, tmp_path):
    # model_linear.txt: 1 ps/mV, vdd 0.7 V. A reference at 0.9 of 0.35 V is 35 mV short, which
    # decays by e at 2 ns (four cycles at 2.0 GHz) and shortens the line by as many ps.
    settled = reset_trace(harness, tmp_path)
    early = reset_trace(harness, tmp_path, "--reference-start", 0.9, "--reference-tau", 2e-9)
    assert settled[0] - early[0] == pytest.approx(35e-12, abs=1e-16)
    assert settled[4] - early[4] == pytest.approx(35e-12 / 2.718281828459045, abs=1e-16)


# bad input

@pytest.mark.parametrize("arguments", [
    ["--params", PARAMS, "--bringup", "--polls", "x"],
    ["--params", PARAMS, "--from-reset", "--force", 3],
    ["--params", PARAMS, "--bringup", "--cycles", 100],
    ["--params", PARAMS, "--bringup", "--step-ghz", 2.0],
    ["--params", PARAMS, "--open", 5, 0.35, "--reference-start", 0],
    ["--params", Path(__file__).parent / "cases" / "model_garbled.txt", "--bringup"],
    ["--params", Path(__file__).parent / "cases" / "model_none.txt", "--bringup"],
])
def test_bad_arguments_fail(harness, arguments):
    assert run(harness, *arguments).returncode != 0
