import importlib.util
import math
import shutil
import struct
from pathlib import Path

import numpy as np
import pytest

from glowread.snm import read_transfer, static_noise_margin

ROOT = Path(__file__).resolve().parent.parent
CASE = Path(__file__).resolve().parent / "cases" / "datasheet_plots"
CORNERS = ["tt", "ss_cold", "ff_hot", "sf_cold", "fs_hot"]

spec = importlib.util.spec_from_file_location("datasheet_plots", ROOT / "scripts" / "datasheet_plots.py")
datasheet_plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(datasheet_plots)


@pytest.fixture
def build(tmp_path):
    folder = tmp_path / "build"
    shutil.copytree(CASE, folder)
    return folder


def run(folder, *extra):
    return datasheet_plots.main([str(folder), "--source", "test case", *extra])


def figures(text):
    return dict(line.split(" = ", 1) for line in text.splitlines() if " = " in line)


def replace(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


# known answers

def test_known_answer(capsys):
    assert run(CASE) == 0
    out = capsys.readouterr().out
    found = figures(out)
    assert out.splitlines()[0] == f"read {CASE}, test case"
    assert found["access_worst_ns"] == "3.800 at ss_cold (limit 4)"
    assert found["offset_samples"] == "30"
    assert found["offset_mean_mv"] == "1.000"
    assert found["offset_sigma_mv"] == "4.000"
    assert found["rsnm_worst_mv"] == "215.97 at ff_hot 125 C 1.08 V (of 6 runs)"
    assert "| set-up of A, WE, STBY, DIN to the rising clock edge | 2.5 ns | | | as every bench applies it |" in out
    assert "| hold of A, WE, STBY, DIN after the rising clock edge | 7.5 ns | | | as every bench applies it |" in out
    assert ("| access time, rising clock edge to DOUT | | 2.50 ns (tt) | 3.80 ns (ss_cold), limit 4 ns | "
            "transistors, extracted core |") in out


def test_specification_is_the_locked_one():
    corners, limit = datasheet_plots.specification()
    assert corners == CORNERS
    assert limit == 4


def test_setup_and_hold_follow_the_benches():
    assert datasheet_plots.timing() == pytest.approx((2.5, 7.5))


def test_largest_square_is_the_margin():
    vin, vout = read_transfer(CASE / "spec" / "snm" / "ff_hot_temp_125_vdd_1.08" / "snm.txt")
    x, y, side = datasheet_plots.largest_square(vin, vout)
    assert side == pytest.approx(static_noise_margin(vin, vout), rel=1e-9)

    # one end of the diagonal on the curve, the other on its mirror
    def on_curve(a, b):
        return abs(np.interp(a, vin, vout) - b) < 2e-3

    lower_right = on_curve(x, y) and on_curve(y + side, x + side)
    upper_left = on_curve(y, x) and on_curve(x + side, y + side)
    assert lower_right or upper_left


# worst picked by value, not by order

@pytest.mark.parametrize("slow, fast, worst", [(3.9, 3.1, "sf_cold"), (3.1, 3.9, "ss_cold")])
def test_access_worst_in_both_orders(slow, fast, worst):
    values = {"tt": 2.5, "ss_cold": fast, "ff_hot": 2.0, "sf_cold": slow, "fs_hot": 2.9}
    assert datasheet_plots.worst_corner(values, CORNERS) == worst


def test_access_tie_goes_to_the_earlier_corner():
    values = {"tt": 2.5, "ss_cold": 3.0, "ff_hot": 2.0, "sf_cold": 3.0, "fs_hot": 2.9}
    assert datasheet_plots.worst_corner(values, CORNERS) == "ss_cold"


def test_access_worst_read_from_the_file(build, capsys):
    replace(build / "spec" / "values.csv", "access_time,fs_hot,2.9,", "access_time,fs_hot,3.95,")
    assert run(build) == 0
    assert figures(capsys.readouterr().out)["access_worst_ns"] == "3.950 at fs_hot (limit 4)"


def swap(first, second):
    for name in ("snm.txt", "post.log"):
        one, other = (first / name).read_text(), (second / name).read_text()
        (first / name).write_text(other)
        (second / name).write_text(one)


@pytest.mark.parametrize("swapped, worst", [(False, "ff_hot 125 C"), (True, "ss_cold -40 C")])
def test_snm_worst_in_both_orders(build, capsys, swapped, worst):
    snm = build / "spec" / "snm"
    if swapped:
        swap(snm / "ff_hot_temp_125_vdd_1.08", snm / "ss_cold_temp_-40_vdd_1.08")
    assert run(build) == 0
    assert figures(capsys.readouterr().out)["rsnm_worst_mv"].startswith(f"215.97 at {worst} ")


def test_snm_tie_goes_to_the_colder_run(build, capsys):
    snm = build / "spec" / "snm"
    for name in ("snm.txt", "post.log"):
        shutil.copy(snm / "ff_hot_temp_125_vdd_1.08" / name, snm / "tt_temp_-40_vdd_1.08" / name)
        shutil.copy(snm / "ff_hot_temp_125_vdd_1.08" / name, snm / "tt_temp_125_vdd_1.08" / name)
    assert run(build) == 0
    assert figures(capsys.readouterr().out)["rsnm_worst_mv"].startswith("215.97 at tt -40 C ")


# missing or garbled inputs

@pytest.mark.parametrize("old, new, message", [
    ("access_time,ff_hot,2.0,ns,configured\n", "", "no value at ff_hot"),
    ("access_time,ff_hot,2.0,", "access_time,ff_hot,nan,", "not a positive value"),
    ("access_time,ff_hot,2.0,", "access_time,ff_hot,,", "no numeric value"),
    ("access_time,ff_hot,2.0,", "access_time,ff_hot,0,", "not a positive value"),
    ("access_time,ff_hot,2.0,ns", "access_time,ff_hot,2.0,ps", "not a positive value in ns"),
    ("access_time,tt,2.5,", "access_time,ff_hot,2.5,", "appears twice at ff_hot"),
    ("access_time,tt,2.5,", "access_time,tt temp=27,2.5,", "not a corner"),
    ("4.0,mV", "4.5,mV", "values.csv has 4.500000 mV"),
])
def test_garbled_values_fail(build, capsys, old, new, message):
    replace(build / "spec" / "values.csv", old, new)
    assert run(build) == 1
    assert message in capsys.readouterr().err


def test_missing_values_fail(build, capsys):
    (build / "spec" / "values.csv").unlink()
    assert run(build) == 1
    assert "values.csv" in capsys.readouterr().err


def test_not_a_build_folder_fails(tmp_path, capsys):
    assert run(tmp_path) == 1
    assert "no spec folder" in capsys.readouterr().err


def test_too_few_offset_samples_fail(build, capsys):
    for index in range(4, 31):
        shutil.rmtree(build / "spec" / "offset" / f"tt_sample_{index}")
    assert run(build) == 1
    assert "3 samples of offset_mv, at least 30 are needed" in capsys.readouterr().err


def test_missing_offset_fails(build, capsys):
    shutil.rmtree(build / "spec" / "offset")
    assert run(build) == 1
    assert "holds no tt samples" in capsys.readouterr().err


def test_garbled_offset_sample_fails(build, capsys):
    (build / "spec" / "offset" / "tt_sample_7" / "command.log").write_text("offset_mv = \n")
    assert run(build) == 1
    assert "tt_sample_7" in capsys.readouterr().err


def test_missing_snm_corner_fails(build, capsys):
    shutil.rmtree(build / "spec" / "snm" / "fs_hot_temp_125_vdd_1.08")
    assert run(build) == 1
    assert "no snm run at fs_hot" in capsys.readouterr().err


def test_missing_snm_fails(build, capsys):
    shutil.rmtree(build / "spec" / "snm")
    assert run(build) == 1
    assert "holds no snm runs" in capsys.readouterr().err


@pytest.mark.parametrize("name, text, message", [
    ("snm.txt", " v-sweep v(out)\n 0 1.08\n 0.5 x\n 1.08 0.1\n", "not two numbers"),
    ("snm.txt", None, "cannot read"),
    ("post.log", "rsnm_mv = 199.00\n", "post.log has 199.0 mV"),
    ("post.log", "", "no rsnm_mv"),
])
def test_garbled_snm_run_fails(build, capsys, name, text, message):
    path = build / "spec" / "snm" / "tt_temp_125_vdd_1.08" / name
    if text is None:
        path.unlink()
    else:
        path.write_text(text)
    assert run(build) == 1
    assert message in capsys.readouterr().err


def test_run_must_be_named(build, capsys):
    # the copy lies outside any checkout, so only --source can name its run
    assert datasheet_plots.main([str(build)]) == 1
    assert "give --source" in capsys.readouterr().err


def test_commit_named_in_a_checkout(capsys):
    assert datasheet_plots.main([str(CASE)]) == 0
    assert capsys.readouterr().out.splitlines()[0].startswith(f"read {CASE}, commit ")


# plots

def png_size(path):
    data = path.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", data[16:24]), len(data)


def test_plots(tmp_path):
    code = run(CASE, "--plot", str(tmp_path / "plots"))
    if importlib.util.find_spec("matplotlib") is None:
        assert code == 1
        return
    assert code == 0
    for name in ("access_time.png", "offset_histogram.png", "read_butterfly.png", "timing.png"):
        (width, height), size = png_size(tmp_path / "plots" / name)
        assert math.isclose(width, 500, abs_tol=20) and math.isclose(height, 350, abs_tol=20)
        assert size < 60_000
        assert b"scripts/datasheet_plots.py" in (tmp_path / "plots" / name).read_bytes()
