"""The planted faults and the rows they rerun."""

import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "horvek.toml"
LIMITS = ROOT / "signoff" / "horvek.limits.toml"

# fault, the typical-corner row it reruns and the locked row that row copies
AIMED = [("band_switch_miswired", "band_overlap_tt", "band_overlap"),
         ("pump_mirror_slip", "loop_bandwidth_tt", "loop_bandwidth")]


def rows(path):
    return {row["name"]: row for row in tomllib.loads(path.read_text()).get("spec", [])}


def faults():
    return {fault["name"]: fault for fault in tomllib.loads(CONFIG.read_text()).get("fault", [])}


def test_every_fault_names_a_row():
    known = rows(CONFIG) | rows(LIMITS)
    for name, fault in faults().items():
        kind, _, row = fault["fails"].partition(":")
        if kind == "spec":
            assert row in known, f"{name} fails {row}, which is no row"


@pytest.mark.parametrize("fault, row, locked", AIMED)
def test_fault_reruns_a_typical_copy_of_its_row(fault, row, locked):
    assert faults()[fault]["fails"] == f"spec:{row}"
    copy, original = rows(CONFIG)[row], rows(LIMITS)[locked]
    assert copy["corners"] == ["tt"]
    assert "at" not in copy
    for key in ("figure", "min", "max", "unit"):
        assert copy.get(key) == original.get(key), f"{row} and {locked} differ in {key}"
