"""flow bench: the logic through the stock OpenROAD flow, with routing and slack of the routed block."""

from __future__ import annotations

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "flow" / "run.sh"
CORNERS = ("slow", "fast")

SECTION_LINE = re.compile(r"^== (\w+)(?: (\w+))?$")
UNIT_LINE = re.compile(r"^time 1(ps|ns)$")
WORST_LINE = re.compile(r"^worst slack (max|min) (\S+)$")
PATH_SLACK_LINE = re.compile(r"^(\S+)\s+slack \((MET|VIOLATED)\)$")
COUNT_LINE = re.compile(r"^(drc_violations|unrouted_nets) (\S+)$")
CELLS_LINE = re.compile(r"^Cell type report:\s+Count\s+Area$")
USAGE_LINE = re.compile(r"^(\w[\w -]*?)\s+(\d+)\s+\d+(?:\.\d+)?$")
AREA_LINE = re.compile(r"^Design area (\S+) um\^2 (\S+)% utilization\.$")

# unit of the report against ns
UNIT_NS = {"ps": 1e-3, "ns": 1.0}


class BenchError(Exception):
    pass


def sections(text: str, names: tuple[str, ...]) -> dict[str, list[str]]:
    """Lines under each '== name' marker, in the order given and each exactly once, up to '== end'."""
    found: dict[str, list[str]] = {}
    current = None
    for raw in text.splitlines():
        line = raw.strip()
        marker = SECTION_LINE.match(line)
        if marker:
            name = marker.group(1)
            if name in found:
                raise BenchError(f"section {name!r} appears twice")
            found[name] = [line]
            current = name
        elif current is not None and current != "end" and line:
            found[current].append(line)
    order = [name for name in found if name in names or name == "end"]
    if order != [*names, "end"]:
        raise BenchError(f"sections {order} where {[*names, 'end']} were expected")
    return found


def number(text: str, what: str) -> float:
    try:
        return float(text)
    except ValueError:
        raise BenchError(f"{what} is not a number: {text!r}") from None


def worst_slack(lines: list[str], kind: str, unit: float) -> float:
    """Worst slack in ns of one check kind: the timer's worst, which must equal the worst path shown."""
    worst = [number(match.group(2), "worst slack") for match in map(WORST_LINE.match, lines)
             if match and match.group(1) == kind]
    if len(worst) != 1:
        raise BenchError(f"{len(worst)} 'worst slack {kind}' lines, expected one")
    paths = []
    for line in lines:
        if "slack" in line and not WORST_LINE.match(line):
            match = PATH_SLACK_LINE.match(line)
            if not match:
                raise BenchError(f"unparsed slack line: {line!r}")
            value = number(match.group(1), "path slack")
            if (value < 0) != (match.group(2) == "VIOLATED"):
                raise BenchError(f"slack {value} marked {match.group(2)}")
            paths.append(value)
    if not paths:
        raise BenchError(f"no {kind} path in the report")
    if abs(min(paths) - worst[0]) > 0.0015:
        raise BenchError(f"worst {kind} slack {worst[0]} but the worst path shows {min(paths)}")
    return min(paths) * unit


def parse_timing(text: str, corner: str) -> tuple[float, float]:
    """Setup and hold slack in ns from one corner's timing report."""
    parts = sections(text, ("corner", "setup", "hold"))
    named = SECTION_LINE.match(parts["corner"][0]).group(2)
    if named != corner:
        raise BenchError(f"timing report of corner {named!r} where {corner!r} was expected")
    units = [match.group(1) for match in map(UNIT_LINE.match, parts["corner"]) if match]
    if len(units) != 1:
        raise BenchError("the report gives no single time unit")
    unit = UNIT_NS[units[0]]
    return worst_slack(parts["setup"], "max", unit), worst_slack(parts["hold"], "min", unit)


def parse_routing(text: str) -> dict[str, float]:
    """Violations, unrouted nets, cell count and area from the routing report."""
    parts = sections(text, ("drc", "unrouted", "cells"))
    figures: dict[str, float] = {}
    for name in ("drc", "unrouted"):
        for line in parts[name][1:]:
            match = COUNT_LINE.match(line)
            if match:
                if match.group(1) in figures:
                    raise BenchError(f"second {match.group(1)} line")
                figures[match.group(1)] = int(number(match.group(2), match.group(1)))
            elif name == "drc" or not line.startswith("unrouted "):
                raise BenchError(f"unparsed line under {name}: {line!r}")
    for key in ("drc_violations", "unrouted_nets"):
        if key not in figures:
            raise BenchError(f"no {key} line")

    # cell usage without the physical-only fill and tap cells
    usage: dict[str, int] = {}
    total, area = None, None
    in_usage = False
    for line in parts["cells"][1:]:
        match = AREA_LINE.match(line)
        if match:
            if area is not None:
                raise BenchError("second design area line")
            area = number(match.group(1), "design area")
        elif CELLS_LINE.match(line):
            in_usage = True
        elif in_usage:
            row = USAGE_LINE.match(line)
            if not row:
                raise BenchError(f"unparsed line of the cell report: {line!r}")
            if row.group(1) == "Total":
                total = int(row.group(2))
                in_usage = False
            else:
                usage[row.group(1)] = int(row.group(2))
    if total is None or area is None:
        raise BenchError("no cell total or design area in the routing report")
    if sum(usage.values()) != total:
        raise BenchError(f"cell classes add up to {sum(usage.values())}, not the total {total}")
    cells = total - usage.get("Fill cell", 0) - usage.get("Tap cell", 0)
    figures["cells"] = cells
    figures["area_um2"] = area
    return figures


def folder() -> Path:
    base = os.environ.get("SIGNOFF_DIR")
    path = Path(base) / "flow" if base else ROOT / "build" / "flow"
    path.mkdir(parents=True, exist_ok=True)
    return path


def read(path: Path) -> str:
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    return path.read_text()


def main() -> int:
    work = folder()
    try:
        if not SCRIPT.is_file():
            raise BenchError(f"{SCRIPT} is missing")
        log = work / "run.log"
        with open(log, "w") as stream:
            done = subprocess.run(["bash", str(SCRIPT), str(work)], cwd=ROOT, stdout=stream,
                                  stderr=subprocess.STDOUT)
        if done.returncode != 0:
            tail = "\n".join(log.read_text(errors="replace").splitlines()[-20:])
            raise BenchError(f"the flow failed (exit {done.returncode}); see {log}\n{tail}")

        routing = parse_routing(read(work / "routing.txt"))
        slack = {corner: parse_timing(read(work / f"timing_{corner}.txt"), corner) for corner in CORNERS}
    except (BenchError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    print(f"drc_violations = {routing['drc_violations']}")
    print(f"unrouted_nets = {routing['unrouted_nets']}")
    for corner in CORNERS:
        setup, hold = slack[corner]
        print(f"setup_slack_{corner}_ns = {setup:.4f}")
        print(f"hold_slack_{corner}_ns = {hold:.4f}")
    print(f"cells = {routing['cells']}")
    print(f"area_um2 = {routing['area_um2']:.1f}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
