"""rtl bench: the logic's self-checking cases around the loop model, and its reset test in Icarus."""

from __future__ import annotations

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PARAMS = ROOT / "model" / "params_tt.txt"
RESET_BENCH = ROOT / "benches" / "rtl_reset_tb.sv"

CASE_LINE = re.compile(r"^case (\S+): (pass|FAIL) \((.*)\)$")
COUNT_LINE = re.compile(r"^(cases|failures) = (\d+)$")
UNKNOWN_LINE = re.compile(r"^unknown_outputs = (\d+)$")


class BenchError(Exception):
    pass


def parse_suite(text: str) -> tuple[list[tuple[str, bool, str]], int, int]:
    """Case lines and the two counts of the harness's --suite, checked against each other."""
    cases, counts = [], {}
    for line in text.splitlines():
        line = line.strip()
        if not line:
            continue
        case = CASE_LINE.match(line)
        count = COUNT_LINE.match(line)
        if case:
            if counts:
                raise BenchError(f"case line after the counts: {line!r}")
            cases.append((case.group(1), case.group(2) == "pass", case.group(3)))
        elif count:
            if count.group(1) in counts:
                raise BenchError(f"second {count.group(1)} line")
            counts[count.group(1)] = int(count.group(2))
        else:
            raise BenchError(f"unparsed line from the harness: {line!r}")
    if set(counts) != {"cases", "failures"}:
        raise BenchError("the harness printed no cases or failures count")
    if counts["cases"] != len(cases) or counts["cases"] == 0:
        raise BenchError(f"cases = {counts['cases']} but {len(cases)} case lines")
    failed = sum(1 for _, passed, _ in cases if not passed)
    if counts["failures"] != failed:
        raise BenchError(f"failures = {counts['failures']} but {failed} FAIL lines")
    names = [name for name, _, _ in cases]
    if len(set(names)) != len(names):
        raise BenchError("two cases share a name")
    return cases, counts["cases"], counts["failures"]


def parse_reset(text: str) -> int:
    """unknown_outputs from the Icarus reset test; exactly one such line."""
    found = [int(match.group(1)) for match in map(UNKNOWN_LINE.match, text.splitlines()) if match]
    if len(found) != 1:
        raise BenchError(f"the reset test printed {len(found)} unknown_outputs lines, expected one")
    return found[0]


def run(command: list[str], log: Path, what: str) -> str:
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        tail = "\n".join((done.stdout + done.stderr).splitlines()[-15:])
        raise BenchError(f"{what} failed (exit {done.returncode}); see {log}\n{tail}")
    return done.stdout


def folder() -> Path:
    base = os.environ.get("SIGNOFF_DIR")
    path = Path(base) / "rtlbench" if base else ROOT / "build" / "rtlbench"
    path.mkdir(parents=True, exist_ok=True)
    return path


def main() -> int:
    work = folder()
    try:
        for needed in (PARAMS, RESET_BENCH):
            if not needed.is_file():
                raise BenchError(f"{needed.relative_to(ROOT)} is missing")
        sources = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
        if not sources:
            raise BenchError("no RTL in rtl/")

        # harness from source, in this run's own folder
        run(["make", "-C", str(ROOT / "model"), f"BUILD={work / 'build'}"], work / "build.log", "harness build")
        harness = work / "build" / "model" / "horvek_harness"
        done = subprocess.run([str(harness), "--params", str(PARAMS), "--suite"], cwd=work,
                              capture_output=True, text=True)
        (work / "suite.log").write_text(done.stdout + done.stderr)
        if done.returncode not in (0, 1):
            raise BenchError(f"the harness's suite stopped (exit {done.returncode}): {done.stderr.strip()[-400:]}")
        cases, count, failures = parse_suite(done.stdout)
        if (done.returncode == 0) != (failures == 0):
            raise BenchError(f"the harness exited {done.returncode} with failures = {failures}")

        # reset test in Icarus
        compiled = work / "rtl_reset_tb.vvp"
        run(["iverilog", "-g2012", "-o", str(compiled), str(RESET_BENCH), *sources], work / "iverilog.log",
            "iverilog of the reset test")
        unknown = parse_reset(run(["vvp", "-n", str(compiled)], work / "vvp.log", "the reset test"))
    except (BenchError, OSError) as error:
        print(f"rtlbench: {error}", file=sys.stderr)
        return 1

    for name, passed, detail in cases:
        print(f"case {name}: {'pass' if passed else 'FAIL'} ({detail})")
    print(f"cases = {count}")
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"rtlbench: {usage.ru_utime + usage.ru_stime:.1f} CPU seconds, build included", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
