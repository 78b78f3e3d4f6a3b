"""scripts/check_rules.py on the small layouts of tests/cases/rule_layouts.txt."""

import random
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "check_rules.py"
LAYOUTS = Path(__file__).parent / "cases" / "rule_layouts.txt"


def read_layouts():
    layouts = {}
    for line in LAYOUTS.read_text().splitlines():
        line = line.split("#")[0].strip()
        if line.startswith("["):
            rectangles = layouts[line.strip("[]")] = []
        elif line:
            layer, datatype, *box = line.split()
            rectangles.append((int(layer), int(datatype), [float(value) for value in box]))
    return layouts


RECTANGLES = read_layouts()


def draw(path, name, base=True, reverse=False):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("core")

    def insert(cell, rectangles):
        for layer, datatype, box in rectangles:
            cell.shapes(layout.layer(layer, datatype)).insert(db.DBox(*box))

    insert(top, RECTANGLES[name][::-1] if reverse else RECTANGLES[name])
    if base:
        cell = layout.create_cell("base")
        insert(cell, RECTANGLES["base"])
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans()))
    layout.write(str(path))
    return path


def check(path, *options):
    result = subprocess.run(
        [sys.executable, str(SCRIPT), str(path), *options], capture_output=True, text=True, timeout=300
    )
    figures = {}
    for line in result.stdout.splitlines():
        if not line.startswith(" "):
            name, value = line.split(" = ")
            figures[name] = float(value)
    return result, figures


def assert_figures(figures, expected):
    """Expected figures match, and every violation count not named is zero."""
    for name, value in expected.items():
        if value is None:
            assert name not in figures
        elif name.endswith("_violations"):
            assert figures[name] == value, name
        else:
            assert figures[name] == pytest.approx(value, abs=0.011), name
    for name, value in figures.items():
        if name.endswith("_violations") and name not in expected:
            assert value == 0, name


LAYERS = ["m1", "m2", "m3", "m4", "m5", "tm2"]

# case, exit code, figures
CASES = [
    ("lu_far", 1, {"lu_b_violations": 1, "lu_b_max_distance_um": 26.0}),
    ("lu_inside", 0, {"lu_b_max_distance_um": 19.99}),
    ("lu_outside", 1, {"lu_b_violations": 1, "lu_b_max_distance_um": 20.05}),
    ("lu_nwell_tap", 1, {"lu_b_violations": 1, "lu_b_max_distance_um": 31.0}),
    ("lu_n_in_nwell", 0, {"lu_b_max_distance_um": 6.0}),
    ("m1_close", 1, {"m1_wide_space_violations": 1, "m1_wide_space_min_um": 0.2}),
    ("m1_close_narrow", 1, {"m1_wide_space_violations": 1, "m1_wide_space_min_um": 0.2}),
    ("m1_exact", 0, {"m1_wide_space_min_um": 0.22}),
    ("m1_short_run", 0, {"m1_wide_space_min_um": 0.3}),
    ("m1_run_exact", 0, {"m1_wide_space_min_um": 0.3}),
    ("m1_not_wide", 0, {"m1_wide_space_min_um": 0.3}),
    ("m1_narrow_between", 1, {"m1_wide_space_violations": 4, "m1_wide_space_min_um": 0.18}),
    ("m3_close", 1, {"m3_wide_space_violations": 1, "m3_wide_space_min_um": 0.22}),
    ("m3_exact", 0, {"m3_wide_space_min_um": 0.24}),
    ("m2_wide_close", 1, {"m2_wide_space_violations": 1, "m2_wide_space_min_um": 0.5}),
    ("m2_wide_exact", 0, {"m2_wide_space_min_um": 0.6}),
    ("m2_wide_run_exact", 0, {"m2_wide_space_min_um": 0.5}),
    ("tm2_close", 1, {"tm2_wide_space_violations": 1, "tm2_wide_space_min_um": 4.0}),
    ("tm2_exact", 0, {"tm2_wide_space_min_um": 5.0}),
    ("tm2_run_exact", 0, {"tm2_wide_space_min_um": None}),
    ("tm2_inductor", 0, {"tm2_wide_space_min_um": None}),
]


def test_clean(tmp_path):
    result, figures = check(draw(tmp_path / "base.gds", "base", base=False))
    assert result.returncode == 0, result.stderr
    assert_figures(figures, {"lu_b_max_distance_um": 6.0, "m1_wide_space_min_um": 0.3})
    assert "m2_wide_space_min_um" not in figures
    assert [name for name in figures if name.endswith("_violations")] == (
        ["lu_b_violations"] + [f"{layer}_wide_space_violations" for layer in LAYERS]
    )


@pytest.mark.parametrize("name, code, expected", CASES, ids=[case[0] for case in CASES])
def test_case(tmp_path, name, code, expected):
    result, figures = check(draw(tmp_path / f"{name}.gds", name))
    assert result.returncode == code, result.stdout + result.stderr
    assert_figures(figures, expected)


@pytest.mark.parametrize("reverse", [False, True], ids=["worst_first", "worst_last"])
def test_worst_in_either_order(tmp_path, reverse):
    result, figures = check(draw(tmp_path / "areas.gds", "lu_two_areas", reverse=reverse))
    assert result.returncode == 1
    assert_figures(figures, {"lu_b_violations": 1, "lu_b_max_distance_um": 26.0})
    assert "LU.b N+ area beyond 20 um of a substrate tie, box 100.000 0.000 101.000 1.000 um" in result.stdout

    result, figures = check(draw(tmp_path / "pairs.gds", "m1_two_pairs", reverse=reverse))
    assert result.returncode == 1
    assert_figures(figures, {"m1_wide_space_violations": 1, "m1_wide_space_min_um": 0.2})
    assert "M1.e space 0.200 um, box 100.500 0.000 100.700 2.000 um" in result.stdout


def test_violation_lists_rule(tmp_path):
    result, _ = check(draw(tmp_path / "m2.gds", "m2_wide_close"))
    assert "M2.f space 0.500 um, box 112.000 0.000 112.500 12.000 um" in result.stdout
    result, _ = check(draw(tmp_path / "tm2.gds", "tm2_close"))
    assert "TM2.bR space 4.000 um" in result.stdout


@pytest.mark.parametrize("name, message", [("no_n_area", "no N+ area"), ("no_metal1", "no Metal1")])
def test_nothing_to_measure(tmp_path, name, message):
    result, _ = check(draw(tmp_path / f"{name}.gds", name, base=False))
    assert result.returncode == 2
    assert message in result.stderr


def test_missing_file(tmp_path):
    result, figures = check(tmp_path / "core.gds")
    assert result.returncode == 2
    assert "cannot read" in result.stderr
    assert figures == {}


def test_missing_top_cell(tmp_path):
    result, figures = check(draw(tmp_path / "core.gds", "base", base=False), "--top", "nocell")
    assert result.returncode == 2
    assert "no cell nocell" in result.stderr
    assert figures == {}


def garbage(path):
    return bytes(random.Random(7).randrange(256) for _ in range(4096))


def truncated(path):
    return draw(path, "base", base=False).read_bytes()[:300]


@pytest.mark.parametrize("content", [lambda path: b"", garbage, truncated], ids=["empty", "garbage", "truncated"])
def test_garbled_file(tmp_path, content):
    path = tmp_path / "core.gds"
    path.write_bytes(content(path))
    result, figures = check(path)
    assert result.returncode == 2
    assert "cannot read" in result.stderr
    assert figures == {}
