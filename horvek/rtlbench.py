"""rtl bench: the logic's self-checking cases around the loop model, and its reset test in Icarus."""

from __future__ import annotations

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

from horvek.characterise import circuits_hash

ROOT = Path(__file__).resolve().parent.parent
PARAMS = ROOT / "model" / "params_tt.txt"
CIRCUITS = ROOT / "circuits"
REGISTERS = ROOT / "doc" / "registers.md"
RESET_BENCH = ROOT / "benches" / "rtl_reset_tb.sv"

# Cases that fail on the committed fit and stay in, each with its reason. A listed case is still run
# and printed, but not counted in failures; one that passes again must leave this list.
_NO_STEP_NEEDED = ("on the tt fit of the present circuits band 7 reaches 454.5 ps inside the window (vctrl 0.404 V), "
                   "so the step to 2.2 GHz needs no band step and loses no lock; the past_fast_edge cases step past "
                   "the locked band's fast edge instead")
KNOWN_MISSES: dict[str, str] = {
    "step_2.0_to_2.2ghz_tracked": _NO_STEP_NEEDED,
    "step_2.0_to_2.2ghz_relock": _NO_STEP_NEEDED,
    "settle_raised_while_locked_relock": _NO_STEP_NEEDED,
    "settle_raised_while_locked_tracked": _NO_STEP_NEEDED,
    "step_1.6_to_2.2ghz_range_hi_with_s3": ("on the tt fit band 12 reads 1.21 T at its fast rail at 2.2 GHz, under s3's "
                                            "trip (4/3 T and 17 ps for the sense offset), and the pump takes vctrl there "
                                            "before the first sample, so range_hi steps the band with s3 at 0 on the "
                                            "older logic too; step_1.6ghz_to_rail_between_s3_and_early carries the rule"),
    "reference_settle_2.0ghz": ("the early search closes on band 10 and range tracking stops on band 8 at vctrl 0.413 V, "
                                "about 5 mV under range_hi, where a settled search keeps band 7; band 8 reaches T inside "
                                "the window, which is what the datasheet promises for an early release"),
}

CASE_LINE = re.compile(r"^case (\S+): (pass|FAIL) \((.*)\)$")
COUNT_LINE = re.compile(r"^(cases|failures) = (\d+)$")
RESET_FIGURES = ("unknown_outputs", "reset_mismatches")
STAMP_LINE = re.compile(r"^# circuits sha256 ([0-9a-f]{64})\b")
TABLE_ROW = re.compile(r"^\|(.*)\|\s*$")
HEX = re.compile(r"^0x[0-9A-Fa-f_]+$")
REGISTER_NAMES = ("CTRL", "STATUS", "BAND", "SETTLE", "SAMPLES", "ID")
OUTPUT_NAMES = ("band", "preset", "level", "arm")


class BenchError(Exception):
    pass


# the fit's stamp, which horvek.characterise writes

def check_fit(params: Path, circuits: Path) -> None:
    """Refuses a parameter file fitted on circuits other than those beside it."""
    stamps = [match.group(1) for match in map(STAMP_LINE.match, params.read_text().splitlines()) if match]
    if len(stamps) != 1:
        raise BenchError(f"{params.name} carries {len(stamps)} circuits hash lines, expected one; refit it with "
                         f"'python3 -m horvek.characterise fit --out model/params_tt.txt' in a signoff run at tt")
    try:
        present = circuits_hash(circuits)
    except ValueError as error:
        raise BenchError(str(error)) from None
    if stamps[0] != present:
        raise BenchError(f"{params.name} was fitted on other circuits (sha256 {stamps[0][:12]}), and circuits/*.sp "
                         f"now hash to {present[:12]}; refit it with 'python3 -m horvek.characterise fit --out "
                         f"model/params_tt.txt' in a signoff run at tt")


# the harness's suite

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


def judge(cases: list[tuple[str, bool, str]], known: dict[str, str]) -> tuple[list[str], int, int]:
    """Report lines, failures outside the list and listed misses. A listed case that passes, or one
    that was not run, is a failure, so the list can't outlive its reason."""
    lines, failures, misses = [], 0, 0
    names = {name for name, _, _ in cases}
    for name, passed, detail in cases:
        if name in known and not passed:
            misses += 1
            lines.append(f"case {name}: FAIL ({detail}) known miss: {known[name]}")
        elif name in known:
            failures += 1
            lines.append(f"case {name}: pass ({detail}) but listed as a known miss; take it off the list")
        else:
            failures += 0 if passed else 1
            lines.append(f"case {name}: {'pass' if passed else 'FAIL'} ({detail})")
    for name in sorted(set(known) - names):
        failures += 1
        lines.append(f"case {name}: listed as a known miss but not run")
    return lines, failures, misses


# the reset test

def table_rows(text: str, heading: str) -> list[list[str]]:
    """Cells of the first table under a '## heading' or '### heading', header and rule left out."""
    lines = text.splitlines()
    try:
        start = next(i for i, line in enumerate(lines) if re.match(rf"^#+ {re.escape(heading)}\s*$", line))
    except StopIteration:
        raise BenchError(f"the register map has no section {heading!r}") from None
    rows, inside = [], False
    for line in lines[start + 1:]:
        match = TABLE_ROW.match(line)
        if match:
            inside = True
            rows.append([cell.strip() for cell in match.group(1).split("|")])
        elif inside or line.startswith("#"):
            break
    if len(rows) < 3:
        raise BenchError(f"no table under {heading!r}")
    return rows[2:]


def hex_value(text: str, what: str) -> int:
    if not HEX.match(text):
        raise BenchError(f"{what}: {text!r} is not a hexadecimal value")
    return int(text.replace("_", ""), 16)


def whole_value(text: str, what: str) -> int:
    if not text.isdigit():
        raise BenchError(f"{what}: {text!r} is not a whole number")
    return int(text)


def documented_resets(text: str) -> dict[str, int]:
    """Reset values of the register map's table and of the control sequence's Reset row, by name."""
    values = {}
    for cells in table_rows(text, "Register map"):
        if len(cells) != 5:
            raise BenchError(f"register map row with {len(cells)} cells: {cells}")
        name, reset = cells[1], cells[3]
        if name in values:
            raise BenchError(f"two register map rows for {name}")
        # a live register reads its inputs, which the reset test holds at 0
        values[name] = 0 if reset == "live" else hex_value(reset, f"reset value of {name}")
    missing = [name for name in REGISTER_NAMES if name not in values]
    if missing:
        raise BenchError(f"the register map has no row for {', '.join(missing)}")

    reset_rows = [cells for cells in table_rows(text, "Control sequence") if cells[0] == "Reset"]
    if len(reset_rows) != 1 or len(reset_rows[0]) != 7:
        raise BenchError("the control sequence needs exactly one Reset row of seven cells")
    for name, cell in zip(OUTPUT_NAMES, reset_rows[0][2:6]):
        values[name] = whole_value(cell, f"reset value of {name}")
    return values


def parse_reset(text: str) -> dict[str, int]:
    """unknown_outputs and reset_mismatches of the Icarus reset test, exactly one line each."""
    figures = {}
    for name in RESET_FIGURES:
        found = re.findall(rf"(?m)^{name} = (.*)$", text)
        if len(found) != 1:
            raise BenchError(f"the reset test printed {len(found)} {name} lines, expected one")
        if not found[0].strip().isdigit():
            raise BenchError(f"the reset test printed {name} = {found[0]!r}")
        figures[name] = int(found[0])
    return figures


def run(command: list[str], log: Path, what: str) -> str:
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        tail = "\n".join((done.stdout + done.stderr).splitlines()[-15:])
        raise BenchError(f"{what} failed (exit {done.returncode}); see {log}\n{tail}")
    return done.stdout


def reset_test(work: Path, sources: list[str], registers: Path) -> dict[str, int]:
    values = documented_resets(registers.read_text())
    compiled = work / "rtl_reset_tb.vvp"
    run(["iverilog", "-g2012", "-o", str(compiled), str(RESET_BENCH), *sources], work / "iverilog.log",
        "iverilog of the reset test")
    plusargs = [f"+reset_{name}={value:x}" for name, value in values.items()]
    return parse_reset(run(["vvp", "-n", str(compiled), *plusargs], work / "vvp.log", "the reset test"))


def folder() -> Path:
    base = os.environ.get("SIGNOFF_DIR")
    path = Path(base) / "rtlbench" if base else ROOT / "build" / "rtlbench"
    path.mkdir(parents=True, exist_ok=True)
    return path


def main() -> int:
    work = folder()
    try:
        for needed in (PARAMS, RESET_BENCH, REGISTERS):
            if not needed.is_file():
                raise BenchError(f"{needed.relative_to(ROOT)} is missing")
        check_fit(PARAMS, CIRCUITS)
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
        cases, count, failed = parse_suite(done.stdout)
        if (done.returncode == 0) != (failed == 0):
            raise BenchError(f"the harness exited {done.returncode} with failures = {failed}")
        lines, failures, misses = judge(cases, KNOWN_MISSES)

        reset = reset_test(work, sources, REGISTERS)
    except (BenchError, OSError) as error:
        print(f"rtlbench: {error}", file=sys.stderr)
        return 1

    print("\n".join(lines))
    print(f"cases = {count}")
    print(f"failures = {failures}")
    print(f"known_misses = {misses}")
    for name in RESET_FIGURES:
        print(f"{name} = {reset[name]}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"rtlbench: {usage.ru_utime + usage.ru_stime:.1f} CPU seconds, build included", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
