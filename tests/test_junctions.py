"""Junction areas and perimeters on every device line, by the rule in the junction note, and the kit's one gate length."""

import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"

# ASAP7 fin pitch and gate pitch, and the drawn gate length
FIN_PITCH = 27e-9
GATE_PITCH = 54e-9
GATE_LENGTH = 20e-9

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def number(text: str) -> float:
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?", text.lower())
    if not found:
        raise ValueError(f"not a number: {text}")
    return float(found.group(1)) * SUFFIXES.get(found.group(2), 1.0)


def expected(nfin: int) -> dict:
    width = nfin * FIN_PITCH
    length = GATE_PITCH - GATE_LENGTH
    return {"asej": width * length, "adej": width * length,
            "psej": 2 * (width + length), "pdej": 2 * (width + length)}


def device_lines(path: Path):
    """Device lines (instances of the kit's transistors), continuation lines joined."""
    joined = []
    for number_, line in enumerate(path.read_text().splitlines(), start=1):
        if line.startswith("+") and joined:
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + line[1:])
        else:
            joined.append((number_, line))
    for number_, line in joined:
        if re.match(r"(?i)^n\w*\s", line):
            yield number_, line


def junction_errors(path: Path) -> list:
    errors = []
    for line_number, line in device_lines(path):
        where = f"{path.name}:{line_number}"
        values = dict(re.findall(r"(?i)\b(\w+)=(\S+)", line))
        values = {key.lower(): value for key, value in values.items()}
        if "nfin" not in values:
            errors.append(f"{where}: no nfin")
            continue
        try:
            nfin = int(values["nfin"])
        except ValueError:
            errors.append(f"{where}: nfin is not a whole number ({values['nfin']})")
            continue
        for name, value in expected(nfin).items():
            if name not in values:
                errors.append(f"{where}: no {name}")
                continue
            try:
                given = number(values[name])
            except ValueError as error:
                errors.append(f"{where}: {name}: {error}")
                continue
            if abs(given - value) > 0.005 * value:
                errors.append(f"{where}: {name}={values[name]}, the rule gives {value:.4g} for {nfin} fins")
    return errors


def gate_length_errors(path: Path) -> list:
    errors = []
    for line_number, line in device_lines(path):
        where = f"{path.name}:{line_number}"
        values = {key.lower(): value for key, value in re.findall(r"(?i)\b(\w+)=(\S+)", line)}
        if "l" not in values:
            errors.append(f"{where}: no l")
            continue
        try:
            length = number(values["l"])
        except ValueError as error:
            errors.append(f"{where}: l: {error}")
            continue
        if abs(length - GATE_LENGTH) > 1e-3 * GATE_LENGTH:
            errors.append(f"{where}: l={values['l']}, the kit draws only 20n")
    return errors


def decks():
    files = sorted((ROOT / "circuits").rglob("*.sp"))
    files += sorted((ROOT / "benches").rglob("*.sp")) + sorted((ROOT / "benches").rglob("*.inc"))
    return files


def test_rule_at_four_fins():
    rule = expected(4)
    assert rule["adej"] == pytest.approx(4 * 27e-9 * 34e-9)
    assert rule["pdej"] == pytest.approx(284e-9)


@pytest.mark.parametrize("path", decks(), ids=lambda path: f"{path.parent.name}/{path.name}")
def test_every_device_line_follows_the_rule(path):
    assert junction_errors(path) == []


@pytest.mark.parametrize("path", decks(), ids=lambda path: f"{path.parent.name}/{path.name}")
def test_every_gate_is_20n(path):
    # the kit's design rules draw one gate length; a longer gate is a stack of 20 nm gates
    assert gate_length_errors(path) == []


def test_long_gates_are_caught():
    errors = gate_length_errors(CASES / "junctions_gate_lengths.sp")
    assert len(errors) == 5
    assert any(":4: l=40n, the kit draws only 20n" in error for error in errors)
    assert any(":6: l=0.8u, the kit draws only 20n" in error for error in errors)
    assert any(":9: l=21n, the kit draws only 20n" in error for error in errors)
    assert any(":11: no l" in error for error in errors)
    assert any(":13: l: not a number" in error for error in errors)


def test_circuits_hold_devices():
    assert sum(1 for path in (ROOT / "circuits").glob("*.sp") for _ in device_lines(path)) > 200


def test_slips_are_caught():
    errors = junction_errors(CASES / "junctions_slips.sp")
    assert len(errors) == 5
    assert any("no pdej" in error for error in errors)
    assert any("asej=3.672e-15, the rule gives 1.836e-15" in error for error in errors)
    assert any("psej=176n, the rule gives 2.84e-07" in error for error in errors)
    assert any("nfin is not a whole number" in error for error in errors)
    assert any("no nfin" in error for error in errors)


@pytest.mark.parametrize("text", ["3.672e-15", "284n", "0.284u", "2.84e-7"])
def test_number_reads_spice_values(text):
    assert number(text) in (pytest.approx(3.672e-15), pytest.approx(284e-9))


@pytest.mark.parametrize("text", ["", "28x4n", "n", "1e"])
def test_number_rejects_garbled_values(text):
    with pytest.raises(ValueError):
        number(text)


def drain_capacitance(tmp_path: Path, junctions: str) -> float:
    """Drain capacitance of a 4-fin nmos_lvt, gate and source grounded, drain at 0.35 V, from an AC run at 1 GHz."""
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7"
    (tmp_path / ".spiceinit").write_text(f"set num_threads=1\nosdi {pdk}/models/osdi/bsimcmg.osdi\n")
    deck = tmp_path / "probe.sp"
    deck.write_text(f"""* drain capacitance probe
.include {pdk}/models/ngspice/7nm_TT.pm
vd d 0 dc 0.35 ac 1
Nprobe d 0 0 0 nmos_lvt l=20n nfin=4 {junctions}
.control
ac lin 1 1e9 1e9
let cdrain = -imag(i(vd))/(2*pi*1e9)
print cdrain
.endc
.end
""")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    found = re.search(r"(?m)^cdrain\s*=\s*(\S+)", done.stdout)
    assert done.returncode == 0 and found, done.stdout + done.stderr
    return float(found.group(1))


def test_areas_take_effect_in_the_model(tmp_path):
    # the junction values of a 4-fin nmos_lvt in the stage, as netlisted
    lines = [line for _, line in device_lines(ROOT / "circuits" / "horvek_stage.sp")
             if "nmos_lvt" in line and re.search(r"\bnfin=4\b", line)]
    assert lines
    junctions = " ".join(re.findall(r"(?i)\b[ap][sd]ej=\S+", lines[0]))
    assert len(junctions.split()) == 4
    bare = drain_capacitance(tmp_path, "")
    with_areas = drain_capacitance(tmp_path, junctions)
    # overlap alone is about 0.045 fF; the rule's areas bring it to about 0.175 fF
    assert 0.03e-15 < bare < 0.06e-15
    assert 0.14e-15 < with_areas < 0.21e-15
