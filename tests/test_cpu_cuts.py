"""The benches cut for CPU time against their figures before the cuts."""

import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"


def pairs(path=CASES / "cpu_cut_figures.txt"):
    found = {}
    for line in path.read_text().splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        bench, corner, figure, before, after, tolerance = line.split()
        key = (bench, corner, figure)
        if key in found:
            raise ValueError(f"{key} is given twice")
        found[key] = (float(before), float(after), float(tolerance))
    return found


def row_figures():
    """bench -> the figures that some row of the configuration reads from it."""
    figures = {}
    for name in ("horvek.limits.toml", "horvek.toml"):
        for row in tomllib.loads((ROOT / "signoff" / name).read_text()).get("spec", []):
            bench, _, figure = row["figure"].partition(".")
            figures.setdefault(bench, set()).add(figure)
    return figures


@pytest.mark.parametrize("key, values", sorted(pairs().items()))
def test_cut_bench_reads_within_its_tolerance(key, values):
    before, after, tolerance = values
    assert tolerance >= 0
    assert abs(after - before) <= tolerance + 1e-12, f"{key}: {before} before, {after} after"


def test_every_row_figure_of_a_cut_bench_is_compared():
    found = pairs()
    wanted = row_figures()
    for bench, corner in {(bench, corner) for bench, corner, _ in found}:
        have = {figure for other, where, figure in found if (other, where) == (bench, corner)}
        assert wanted[bench] <= have, f"{bench} at {corner} lacks {sorted(wanted[bench] - have)}"


def test_pairs_refuse_garbled_files(tmp_path):
    path = tmp_path / "pairs.txt"
    path.write_text("mismatch tt spacing_error_ps 3.3 3.3 0.05\nmismatch tt spacing_error_ps 3.3 3.3 0.05\n")
    with pytest.raises(ValueError, match="twice"):
        pairs(path)
    path.write_text("mismatch tt spacing_error_ps 3.3 0.05\n")
    with pytest.raises(ValueError):
        pairs(path)
    path.write_text("mismatch tt spacing_error_ps 3.3 three 0.05\n")
    with pytest.raises(ValueError):
        pairs(path)
