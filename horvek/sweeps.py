"""Crossing and doubled-wire sweeps of the signoff benches, each run in its own copy of the tree."""

from __future__ import annotations

import argparse
import csv
import fcntl
import math
import os
import re
import shlex
import shutil
import subprocess
import sys
import tempfile
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/horvek.toml"

# the shortest bench of each block
SHORT_BENCHES = ("delayline", "bias", "divider", "sense", "pump", "pfd")

# Whole loops at the crossings where a margin is thinnest: with fast passives the delay gain is
# lowest and the ripple jitter highest of any case run.
LOOP_CROSSINGS = ("ss_fast_passives",)


@dataclass(frozen=True)
class Crossing:
    name: str
    corner: str
    at: tuple[str, ...]
    title: str


CROSSINGS = (
    Crossing("ss_cold", "ss", ("temp=0",), "ss, 0 C"),
    Crossing("ff_hot_low", "ff", ("temp=105", "vdd=0.665"), "ff, 105 C, 0.665 V"),
    Crossing("ss_fast_passives", "ss", ("res_scale=0.8", "cap_scale=0.9"), "ss, fast passives"),
    Crossing("ff_slow_passives", "ff", ("res_scale=1.2", "cap_scale=1.1"), "ff, slow passives"),
)

WIRE_CORNERS = ("tt", "ss", "ff")
DOUBLED_WIRE = "cwire=0.3e-15"

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")


class FigureError(ValueError):
    pass


# rows and benches of the configuration

@dataclass(frozen=True)
class Row:
    name: str
    bench: str
    figure: str
    low: float | None = None
    high: float | None = None
    unit: str = ""
    corners: tuple[str, ...] = ()
    at: dict = field(default_factory=dict, compare=False, hash=False)
    stretch: bool = False

    def applies(self, corner: str) -> bool:
        return not self.corners or corner in self.corners

    def limit_text(self) -> str:
        unit = f" {self.unit}" if self.unit else ""
        parts = []
        if self.low is not None:
            parts.append(f"at least {self.low:g}{unit}")
        if self.high is not None:
            parts.append(f"at most {self.high:g}{unit}")
        return ", ".join(parts)


@dataclass
class Config:
    rows: list[Row]
    benches: dict[str, dict]


def _load_toml(root: Path, name: str, seen: set[Path]) -> list[dict]:
    path = (root / name).resolve()
    if path in seen:
        return []
    seen.add(path)
    with open(path, "rb") as handle:
        data = tomllib.load(handle)
    includes = data.get("include", [])
    parts = []
    for include in [includes] if isinstance(includes, str) else includes:
        parts += _load_toml(root, include, seen)
    return parts + [data]


def load_config(root: Path = ROOT, config: str = CONFIG) -> Config:
    """Rows and benches of a configuration and the files it includes (paths from the root)."""
    rows, benches = [], {}
    for data in _load_toml(root, config, set()):
        for bench in data.get("bench", []):
            benches[bench["name"]] = bench
        for spec in data.get("spec", []):
            bench, _, figure = spec["figure"].partition(".")
            if not figure:
                raise FigureError(f"row {spec['name']}: figure {spec['figure']!r} is not BENCH.NAME")
            rows.append(Row(spec["name"], bench, figure, spec.get("min"), spec.get("max"),
                            spec.get("unit", ""), tuple(spec.get("corners", ())), dict(spec.get("at", {})),
                            bool(spec.get("stretch", False))))
    return Config(rows, benches)


# figures of a run

def parse_figures(text: str) -> dict[str, list[str]]:
    """Every "name = value" line, value as printed (the first word after the sign)."""
    figures: dict[str, list[str]] = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if match:
            figures.setdefault(match.group(1), []).append(match.group(2))
    return figures


def figure_values(figures: dict[str, list[str]], name: str) -> list[float]:
    if name not in figures:
        raise FigureError(f"{name} is not printed")
    values = []
    for text in figures[name]:
        try:
            value = float(text)
        except ValueError:
            raise FigureError(f"{name} = {text} is not a number") from None
        if not math.isfinite(value):
            raise FigureError(f"{name} = {text} is not finite")
        values.append(value)
    return values


def numeric_names(figures: dict[str, list[str]]) -> list[str]:
    names = []
    for name in figures:
        try:
            figure_values(figures, name)
        except FigureError:
            continue
        names.append(name)
    return names


# margins

def bound_margins(value: float, row: Row) -> list[float]:
    """Margin against each bound as a share of the bound; negative fails."""
    margins = []
    for limit, sign in ((row.low, 1.0), (row.high, -1.0)):
        if limit is None:
            continue
        if limit == 0:
            raise FigureError(f"row {row.name} has a zero limit, so its margin has no share")
        margins.append(sign * (value - limit) / abs(limit))
    if not margins:
        raise FigureError(f"row {row.name} has no limit")
    return margins


def margin(value: float, row: Row) -> float:
    return min(bound_margins(value, row))


def worst(values: list[float], row: Row) -> tuple[float, float]:
    """The value with the least margin, and that margin."""
    if not values:
        raise FigureError(f"row {row.name}: no value")
    pick = min(values, key=lambda value: margin(value, row))
    return pick, margin(pick, row)


# jobs

@dataclass(frozen=True)
class Job:
    bench: str
    corner: str
    at: tuple[str, ...] = ()
    label: str = ""

    def command(self) -> list[str]:
        words = ["signoff", "sim", CONFIG, self.bench, "--corner", self.corner]
        for item in self.at:
            words += ["--at", item]
        return words

    def command_text(self) -> str:
        return shlex.join(self.command())


@dataclass
class Result:
    job: Job
    figures: dict[str, list[str]] = field(default_factory=dict)
    failure: str = ""
    returncode: int | None = None
    cpu_s: float = 0.0
    setup_cpu_s: float = 0.0
    log: Path | None = None
    source: str = ""


def _run(words: list[str], cwd: Path, log: Path) -> tuple[int, float]:
    """Run a command into a log and return its exit code and CPU seconds, children included."""
    with open(log, "ab") as handle:
        handle.write(f"$ {shlex.join(words)}\n".encode())
        handle.flush()
        process = subprocess.Popen(words, cwd=cwd, stdout=handle, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    return process.returncode, usage.ru_utime + usage.ru_stime


def run_logs(tree: Path, bench: str) -> list[Path]:
    runs = tree / "build" / "signoff"
    return sorted([*runs.glob(f"*.sim.{bench}/spec/{bench}/*/run.log"),
                   *runs.glob(f"*.sim.{bench}/spec/{bench}/*/command.log")])


CONDITION = re.compile(r"_(cap_scale|res_scale|cwire|temp|vdd)_([-+0-9.eE]+)")


def run_conditions(folder: str) -> tuple[str, dict[str, float]]:
    """Corner and conditions of a signoff run folder, such as ss_cap_scale_0.9_res_scale_0.8."""
    corner = folder.split("_", 1)[0]
    rest = folder[len(corner):]
    found = {name: float(value) for name, value in CONDITION.findall(rest)}
    if CONDITION.sub("", rest):
        raise FigureError(f"run folder {folder} has conditions that can't be read")
    return corner, found


def job_logs(logs: list[Path], job: Job) -> list[Path]:
    """The logs of the job's own run.

    signoff sim also runs every project row's own conditions on top of the job's, so a sweep
    must not read those folders as the job.
    """
    wanted = {name: float(value) for name, value in (item.split("=", 1) for item in job.at)}
    return [log for log in logs if run_conditions(log.parent.name) == (job.corner, wanted)]


def run_failure(output: str, bench: str, returncode: int) -> str:
    """Why a signoff sim run gave no figures, or "" if it ran.

    signoff sim exits with 1 both for a missed row and for a voided run, so its result line
    tells them apart: a run that worked lists its figures as name=value.
    """
    if returncode not in (0, 1):
        error = next((line for line in output.splitlines() if "ERROR" in line), "")
        return f"signoff sim exited with {returncode}" + (f": {error.strip()}" if error else "")
    results = [line.split(": ", 1)[1] for line in output.splitlines()
               if line.startswith(f"{bench} ") and ": " in line]
    if not results:
        return f"signoff sim printed no result for {bench} (exit {returncode})"
    for body in results:
        if not re.match(r"[A-Za-z_]\w*=\S", body):
            return body.strip()
    return ""


def run_job(job: Job, source: Path, folder: Path, command_bench: bool) -> Result:
    result = Result(job)
    tree = folder / "tree"
    folder.mkdir(parents=True, exist_ok=True)
    result.log = folder / "job.log"
    try:
        code, cpu = _run(["rsync", "-a", "--exclude", "build", "--exclude", "spec", f"{source}/", f"{tree}/"],
                         folder, result.log)
        result.setup_cpu_s += cpu
        if code != 0:
            result.failure = f"copy of the tree failed (rsync exit {code})"
            return result

        # The model harness is copied with its timestamps, so make rebuilds only what is stale.
        if command_bench:
            if (source / "build").is_dir():
                (tree / "build").mkdir(exist_ok=True)
                for part in ("model", "verilator"):
                    if (source / "build" / part).is_dir():
                        _run(["rsync", "-a", f"{source}/build/{part}", f"{tree}/build/"], folder, result.log)
            code, cpu = _run(["make", "build"], tree, result.log)
            result.setup_cpu_s += cpu
            if code != 0:
                result.failure = f"make build failed (exit {code})"
                return result

        sim_log = folder / "sim.log"
        result.returncode, result.cpu_s = _run(job.command(), tree, sim_log)
        logs = job_logs(run_logs(tree, job.bench), job)
        for log in logs:
            for name, values in parse_figures(log.read_text(errors="replace")).items():
                result.figures.setdefault(name, []).extend(values)
        result.failure = run_failure(sim_log.read_text(errors="replace"), job.bench, result.returncode)
        if not result.failure and not logs:
            result.failure = "signoff sim left no run log of the job's own conditions"
        elif not result.failure and not numeric_names(result.figures):
            result.failure = "the run printed no figure"
    except OSError as error:
        result.failure = f"could not run: {error}"
    except FigureError as error:
        result.failure = str(error)
    return result


def snapshot(root: Path, scratch: Path) -> tuple[Path, str]:
    """Copy the tree once, so every job of a sweep runs the same design, and name its commit."""
    source = scratch / "source"
    subprocess.run(["rsync", "-a", "--exclude", "spec", "--exclude", "build/signoff", f"{root}/", f"{source}/"],
                   check=True)
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, check=True,
                          capture_output=True, text=True).stdout.strip()
    changes = subprocess.run(["git", "status", "--porcelain"], cwd=root, check=True,
                             capture_output=True, text=True).stdout.strip()
    return source, head + ("-dirty" if changes else "")


def run_jobs(jobs: list[Job], config: Config, root: Path, scratch: Path, workers: int,
             keep: bool) -> tuple[list[Result], str]:
    source, commit = snapshot(root, scratch)

    def one(index_job):
        index, job = index_job
        folder = scratch / f"job{index}"
        started = time.monotonic()

        # a broken job is recorded, so the table of the others is still written
        try:
            result = run_job(job, source, folder, "command" in config.benches.get(job.bench, {}))
        except Exception as error:
            result = Result(job, failure=f"sweep error: {error!r}", log=folder / "job.log")
        state = result.failure or "ran"
        print(f"job{index} {job.command_text()}: {state}, {result.cpu_s:.0f} CPU s, "
              f"{time.monotonic() - started:.0f} s", flush=True)
        if not keep and not result.failure:
            shutil.rmtree(folder / "tree", ignore_errors=True)
        return result

    with ThreadPoolExecutor(workers) as pool:
        results = list(pool.map(one, enumerate(jobs)))
    if not keep:
        shutil.rmtree(source, ignore_errors=True)
    return results, commit


# tables

def _number(value: float) -> str:
    return f"{value:.4g}"


def _share(value: float) -> str:
    return f"{100 * value:+.1f}%"


def row_cell(result: Result, row: Row) -> tuple[str, float | None]:
    """Worst figure and margin of a row in one run, or the reason it has none."""
    if result.failure and not result.figures:
        return f"failed ({result.failure})", None
    try:
        value, share = worst(figure_values(result.figures, row.figure), row)
    except FigureError as error:
        return f"failed ({error})", None
    return _number(value), share


def figure_cell(result: Result, name: str) -> str:
    if result.failure and not result.figures:
        return "failed"
    try:
        values = figure_values(result.figures, name)
    except FigureError as error:
        return f"failed ({error})"
    if min(values) == max(values):
        return _number(values[0])
    return f"{_number(min(values))} to {_number(max(values))}"


RUNS_HEAD = ["| Run | Command | Commit | CPU | Status |", "|---|---|---|---|---|"]


def runs_table(results: list[Result], commit: str, first: int = 0) -> list[str]:
    lines = []
    for index, result in enumerate(results, first):
        status = f"failed: {result.failure}" if result.failure else "ran"
        if result.source:
            lines.append(f"| r{index} | {result.source} | | | {status} |")
        else:
            lines.append(f"| r{index} | `{result.job.command_text()}` | {commit} | {result.cpu_s:.0f} s | {status} |")
    return lines


def _rows_by_bench(config: Config) -> dict[str, list[Row]]:
    rows: dict[str, list[Row]] = {}
    for row in config.rows:
        if not row.at:
            rows.setdefault(row.bench, []).append(row)
    return rows


def crossings_report(results: list[Result], config: Config, commit: str, remake: str) -> tuple[str, bool]:
    rows = _rows_by_bench(config)
    failed = False
    lines = [f"<!-- Generated by horvek/sweeps.py; remake with `{remake}` -->", "", "# Crossings", "",
             "Each block's shortest bench at four crossings of process, temperature, supply and the "
             "passive spread, on the schematic. A margin is a share of the row's limit and is negative "
             "where the row fails. Each column names its run in the table at the end.", ""]
    benches = list(dict.fromkeys(result.job.bench for result in results))
    for bench in benches:
        mine = [(index, result) for index, result in enumerate(results) if result.job.bench == bench]
        lines += [f"## {bench}", ""]
        heads = " | ".join(f"{CROSSING_TITLES.get(result.job.label, result.job.label)} (r{index})"
                           for index, result in mine)
        lines += [f"| Figure | Limit | {heads} |", "|---" * (2 + len(mine)) + "|"]
        for row in rows.get(bench, []):
            cells = []
            for _, result in mine:
                if not row.applies(result.job.corner):
                    cells.append("not judged here")
                    continue
                text, share = row_cell(result, row)
                failed |= share is None
                cells.append(text if share is None else f"{text} ({_share(share)})")
            name = f"{row.figure} (row {row.name}{', stretch' if row.stretch else ''})"
            lines.append(f"| {name} | {row.limit_text()} | " + " | ".join(cells) + " |")
        judged = {row.figure for row in rows.get(bench, [])}
        names = []
        for _, result in mine:
            names += [name for name in numeric_names(result.figures) if name not in judged and name not in names]
        for name in names:
            lines.append(f"| {name} | | " + " | ".join(figure_cell(result, name) for _, result in mine) + " |")
        lines.append("")
    lines += ["## Runs", ""] + RUNS_HEAD + runs_table(results, commit) + [""]
    failed |= any(result.failure for result in results)
    return "\n".join(lines), failed


CROSSING_TITLES = {crossing.name: crossing.title for crossing in CROSSINGS}


@dataclass
class WireTable:
    """What a generated doubled-wire table holds, for a later sweep to add to."""
    commands: list[str] = field(default_factory=list)
    rows: list[str] = field(default_factory=list)
    runs: list[str] = field(default_factory=list)


WIRE_HEAD = "| Row | Figure | Corner | Limit | Normal load | Margin | Doubled load | Margin | Change |"
RUN_LINE = re.compile(r"^\| r(\d+) \|")


def read_wire_table(text: str) -> WireTable:
    lines = text.splitlines()
    if not lines or not lines[0].startswith("<!-- Generated by horvek/sweeps.py"):
        raise FigureError("not a table generated by horvek/sweeps.py")
    table = WireTable(commands=re.findall(r"`([^`]+)`", lines[0]))
    if not table.commands:
        raise FigureError("the first line names no remake command")
    if WIRE_HEAD not in lines:
        raise FigureError("no doubled-wire table")
    for line in lines[lines.index(WIRE_HEAD) + 2:]:
        if not line.startswith("| "):
            break
        table.rows.append(line)
    table.runs = [line for line in lines if RUN_LINE.match(line)]
    numbers = [int(RUN_LINE.match(line).group(1)) for line in table.runs]
    if numbers != list(range(len(numbers))):
        raise FigureError("the runs are not numbered r0 upwards")
    return table


def _row_key(line: str) -> tuple[str, ...]:
    return tuple(cell.strip() for cell in line.strip("|").split("|")[:3])


def wire_report(results: list[Result], config: Config, commit: str, remake: str,
                kept: WireTable | None = None) -> tuple[str, bool]:
    rows = _rows_by_bench(config)
    kept = kept or WireTable()
    first = len(kept.runs)
    failed = False
    runs = {(result.job.bench, result.job.corner, result.job.label): index for index, result in enumerate(results)}
    made = []
    for bench in dict.fromkeys(result.job.bench for result in results):
        for row in rows.get(bench, []):
            for corner in WIRE_CORNERS:
                if not row.applies(corner) or (bench, corner, "normal") not in runs:
                    continue
                cells, shares = [], []
                for label in ("normal", "doubled"):
                    index = runs.get((bench, corner, label))
                    if index is None:
                        text, share = "failed (no run)", None
                    else:
                        text, share = row_cell(results[index], row)
                        text = f"{text} (r{first + index})"
                    failed |= share is None
                    shares.append(share)
                    cells += [text, "" if share is None else _share(share)]
                change = "" if None in shares else f"{100 * (shares[1] - shares[0]):+.1f} points"
                name = row.name + (" (stretch)" if row.stretch else "")
                made.append(f"| {name} | {row.bench}.{row.figure} | {corner} | {row.limit_text()} | "
                            + " | ".join(cells) + f" | {change} |")

    # a row made again takes the place of its old line
    fresh = {_row_key(line): line for line in made}
    table_rows = [fresh.pop(_row_key(line), line) for line in kept.rows] + list(fresh.values())

    commands = kept.commands + [remake]
    sourced = any(result.source for result in results) or kept.rows
    intro = ("Every bench with a row, rerun with cwire doubled to 0.3 fF on every local net, on the schematic. "
             + ("The normal-load figures (0.15 fF) come from the signoff run named in the table at the end, on "
                "the same design. " if sourced
                else "The normal-load figures (0.15 fF) come from the same copy of the tree. ")
             + "A margin is a share of the row's limit and is negative where the row fails. Each figure "
             "names its run in the table at the end.")
    if kept.rows:
        intro += (" The table was built by the sweeps named in the first line, in turn, and a later sweep keeps "
                  "the rows of the earlier ones, so the commits of the runs can differ from row to row.")
    lines = [f"<!-- Generated by horvek/sweeps.py; remake with "
             + ", then ".join(f"`{command}`" for command in commands) + " -->", "", "# Doubled wire load", "",
             intro, "", WIRE_HEAD, "|---|---|---|---|---|---|---|---|---|"] + table_rows
    own_at = [row for row in config.rows if row.at]
    if own_at:
        lines += ["", "Rows that carry their own conditions are judged there by signoff and are not repeated: "
                  + ", ".join(f"{row.name} ({', '.join(f'{key} = {value}' for key, value in row.at.items())})"
                              for row in own_at) + "."]
    lines += ["", "## Runs", ""] + RUNS_HEAD + kept.runs + runs_table(results, commit, first) + [""]
    failed |= any(result.failure for result in results)
    return "\n".join(lines), failed


# job lists

def crossing_jobs(benches, crossings, loops: bool = False) -> list[Job]:
    jobs = [Job(bench, crossing.corner, crossing.at, crossing.name) for bench in benches for crossing in crossings]
    if loops:
        jobs += [Job("loop", crossing.corner, crossing.at, crossing.name)
                 for crossing in crossings if crossing.name in LOOP_CROSSINGS]
    return jobs


def wire_benches(config: Config) -> list[str]:
    """Benches with a row that run at the corners, in configuration order."""
    rowed = {row.bench for row in config.rows}
    return [name for name, bench in config.benches.items() if name in rowed and "no_corners" not in bench]


def wire_jobs(config: Config, benches, corners, normal: bool = True) -> list[Job]:
    jobs = []
    for bench in benches:
        for corner in corners:
            if any(row.bench == bench and not row.at and row.applies(corner) for row in config.rows):
                if normal:
                    jobs.append(Job(bench, corner, (), "normal"))
                jobs.append(Job(bench, corner, (DOUBLED_WIRE,), "doubled"))
    return jobs


def normal_results(config: Config, benches, corners, values: Path, source: str) -> list[Result]:
    """Normal-load figures of every row from a signoff run's spec/values.csv, one result a bench and corner.

    A row with no value at a corner where it applies is left out of its result, so the table
    shows it as failed.
    """
    try:
        with open(values, newline="") as handle:
            table = list(csv.DictReader(handle))
    except OSError as error:
        raise FigureError(f"{values}: {error}") from error
    if not table or not {"row", "where", "value"} <= set(table[0]):
        raise FigureError(f"{values}: no row, where and value columns")
    found = {(line["row"], line["where"]): line["value"] for line in table}
    results = []
    for bench in benches:
        for corner in corners:
            rows = [row for row in config.rows if row.bench == bench and not row.at and row.applies(corner)]
            if not rows:
                continue
            result = Result(Job(bench, corner, (), "normal"), source=f"{source}, {bench} at {corner}")
            for row in rows:
                value = found.get((row.name, corner))
                if value is not None:
                    result.figures.setdefault(row.figure, []).append(value)
            if not result.figures:
                result.failure = f"no value at {corner} in {values.name}"
            results.append(result)
    return results


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("sweep", choices=("crossings", "wire2"))
    parser.add_argument("--jobs", type=int, default=4, help="runs at once (default 4)")
    parser.add_argument("--bench", action="append", help="only this bench (repeat for more)")
    parser.add_argument("--crossing", action="append", choices=[crossing.name for crossing in CROSSINGS],
                        help="only this crossing (repeat for more)")
    parser.add_argument("--corner", action="append", choices=WIRE_CORNERS, help="wire2: only this corner")
    parser.add_argument("--out", type=Path, help="table to write (default doc/crossings.md or doc/wire_load.md)")
    parser.add_argument("--scratch", type=Path, help="folder for the copies of the tree (default a new one in /tmp)")
    parser.add_argument("--keep", action="store_true", help="keep every copy of the tree, not only failed ones")
    parser.add_argument("--normal-values", type=Path,
                        help="wire2: take the normal-load figures from this signoff run's spec/values.csv")
    parser.add_argument("--normal-run", default="",
                        help="wire2: how to name the run that wrote --normal-values")
    parser.add_argument("--add", action="store_true",
                        help="wire2: keep the rows and runs already in the table and add these")
    parser.add_argument("--root", type=Path, default=ROOT, help=argparse.SUPPRESS)
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("--jobs must be at least 1")
    if args.add and args.sweep != "wire2":
        parser.error("--add is for wire2 only")

    config = load_config(args.root)
    if args.sweep == "crossings":
        benches = args.bench or list(SHORT_BENCHES)
        crossings = [crossing for crossing in CROSSINGS if not args.crossing or crossing.name in args.crossing]
        jobs = crossing_jobs(benches, crossings, loops=not args.bench)
        out = args.out or args.root / "doc" / "crossings.md"
    else:
        benches = args.bench or wire_benches(config)
        jobs = wire_jobs(config, benches, args.corner or WIRE_CORNERS, normal=args.normal_values is None)
        out = args.out or args.root / "doc" / "wire_load.md"
    unknown = [bench for bench in benches if bench not in config.benches]
    if unknown:
        parser.error(f"no bench {', '.join(unknown)} in {CONFIG}")
    if not jobs:
        parser.error("nothing to run")
    if args.add:
        try:
            read_wire_table(out.read_text())
        except (OSError, FigureError) as error:
            parser.error(f"--add: {out}: {error}")

    scratch = args.scratch or Path(tempfile.mkdtemp(prefix=f"horvek-{args.sweep}-", dir="/tmp"))
    scratch.mkdir(parents=True, exist_ok=True)
    print(f"{len(jobs)} runs, {args.jobs} at once, in {scratch}", flush=True)
    results, commit = run_jobs(jobs, config, args.root, scratch, args.jobs, args.keep)
    if args.sweep == "wire2" and args.normal_values is not None:
        if not args.normal_run:
            parser.error("--normal-values needs --normal-run to name the run")
        results = normal_results(config, benches, args.corner or WIRE_CORNERS, args.normal_values,
                                 args.normal_run) + results

    chosen = [word for name in ("bench", "crossing", "corner") for value in getattr(args, name) or []
              for word in (f"--{name}", value)]
    if args.sweep == "wire2" and args.normal_values is not None:
        chosen += ["--normal-values", str(args.normal_values), "--normal-run", args.normal_run]
    if args.add:
        chosen.append("--add")
    remake = "python3 -m horvek.sweeps " + shlex.join([args.sweep] + chosen) if chosen else f"make {args.sweep}"
    out.parent.mkdir(parents=True, exist_ok=True)
    if args.add:
        # Two sweeps may add to one table, so each reads and writes it under a lock.
        with open(out, "r+") as handle:
            fcntl.flock(handle, fcntl.LOCK_EX)
            text, failed = wire_report(results, config, commit, remake, read_wire_table(handle.read()))
            handle.seek(0)
            handle.truncate()
            handle.write(text)
    else:
        report = crossings_report if args.sweep == "crossings" else wire_report
        text, failed = report(results, config, commit, remake)
        out.write_text(text)
    print(f"wrote {out}")
    for index, result in enumerate(results):
        if result.failure:
            print(f"r{index} failed: {result.failure} (log {result.log})", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
