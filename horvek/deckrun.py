"""Runs a bench deck of many short runs from its own nominal operating point."""

from __future__ import annotations

import argparse
import re
import subprocess
import sys
from pathlib import Path

from horvek import loopbench, measure

ROOT = Path(__file__).resolve().parent.parent
START = "start"

# the lines of a log that void a run, as signoff reads a deck's log
FATAL = re.compile(r"(?im)^\s*(error\b(?!\s*=).*|fatal\b.*|.*timestep too small.*|.*simulation\(s\) aborted.*"
                   r"|.*interrupted due to error.*)$")
FAILED_MEASURE = re.compile(r"(?im)^\s*(?:error: measure\s+(\S+)|\.?meas(?:ure)?\s+\w+\s+(\S+).*failed!)")


class DeckError(RuntimeError):
    pass


def split_deck(text: str) -> tuple[str, str, str]:
    """Title line, circuit and control section of a deck (.end and what follows it dropped)."""
    lines = text.splitlines()
    if not lines or not lines[0].startswith("*"):
        raise DeckError("a deck starts with its title line")
    body = "\n".join(lines[1:])
    body = re.split(r"(?im)^\.end\s*$", body)[0]
    controls = re.findall(r"(?ims)^\.control[ \t]*$.*?^\.endc[ \t]*$", body)
    if len(controls) != 1:
        raise DeckError(f"a deck needs one .control section, this one has {len(controls)}")
    circuit = body.replace(controls[0], "").strip("\n")
    return lines[0], circuit, controls[0]


def absolute_includes(circuit: str, folder: Path) -> str:
    """.include lines with paths relative to the deck's folder, made absolute."""
    def resolve(match):
        path = Path(match.group(2).strip("'\""))
        if not path.is_absolute():
            path = (folder / path).resolve()
        if not path.is_file():
            raise DeckError(f"no file {path} for {match.group(0).strip()}")
        return f'{match.group(1)}"{path}"'

    return re.sub(r"(?im)^(\.inc(?:lude)?\s+)(\S+)\s*$", resolve, circuit)


def compose(deck: Path, header: Path, netlist: Path, control: str | None = None, start: Path | None = None,
            params: list[str] = ()) -> str:
    """The deck with the corner's header and cells, as signoff runs it, and optionally parameters
    set after the deck's own, another control section or a file of .nodeset lines."""
    title, circuit, own = split_deck(deck.read_text())
    parts = [title, f'.include "{header}"', f'.include "{netlist}"', absolute_includes(circuit, deck.parent)]
    parts += [f".param {param}" for param in params]
    if start is not None:
        parts.append(f'.include "{start}"')
    parts += [own if control is None else f".control\n{control}\n.endc", ".end", ""]
    return "\n".join(parts)


def log_faults(text: str) -> list[str]:
    """Errors and failed measures in an ngspice log, which void the run."""
    return [match.group(0).strip() for match in FATAL.finditer(text)] + \
           [f"failed measure {match.group(1) or match.group(2)}" for match in FAILED_MEASURE.finditer(text)]


def run(deck_text: str, folder: Path, name: str) -> str:
    path = folder / f"{name}.sp"
    path.write_text(deck_text)
    done = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    text = done.stdout + done.stderr
    path.with_suffix(".log").write_text(text)
    faults = log_faults(text)
    if done.returncode != 0 or faults:
        raise DeckError(f"ngspice failed on {path}: {faults[0] if faults else f'exit code {done.returncode}'}")
    return text


def main() -> None:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck", type=Path, help="the bench deck, relative to the project's root")
    parser.add_argument("--param", action="append", default=[], metavar="NAME=VALUE",
                        help="a parameter of the deck, set after the deck's own")
    args = parser.parse_args()
    for param in args.param:
        if not re.fullmatch(r"[A-Za-z_]\w*=\S+", param):
            parser.error(f"--param takes NAME=VALUE, not {param!r}")
    header, netlist, folder, _ = loopbench.environment("deckrun")
    deck = args.deck if args.deck.is_absolute() else ROOT / args.deck
    try:
        # The deck's own default parameters set the point; every run of the deck starts there.
        run(compose(deck, header, netlist, control=f"op\nwrnodev {START}.ic", params=args.param), folder, START)
        start = folder / f"{START}_nodeset.inc"
        start.write_text("\n".join(measure.nodesets(folder / f"{START}.ic")) + "\n")
        text = run(compose(deck, header, netlist, start=start, params=args.param), folder, "run")
    except (DeckError, ValueError) as error:
        sys.exit(f"deckrun: {error}")
    print(text)


if __name__ == "__main__":
    main()
