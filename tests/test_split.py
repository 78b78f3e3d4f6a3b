import tomllib
from pathlib import Path

import numpy as np
import pytest

from glowread import split
from glowread.sequence import end_time, reads, sequence, t_fall, t_rise
from glowread.waves import write_waves

ROOT = Path(__file__).resolve().parents[1]
VDD = 1.2
CLOCK_DELAY = 80e-12
WORDLINE_DELAY = 400e-12
DONE_LEAD = 120e-12
CLOSE_DELAYS = (250e-12, 410e-12, 705e-12, 330e-12)


def ramp(points, time, start, stop, width=100e-12):
    points += [(time - width / 2, start), (time + width / 2, stop)]


def write_bench(path, splits_mv, sense_delays=(300e-12, 450e-12, 350e-12, 500e-12), name="split",
                skip_sense=(), skip_wordline=(), vdd=VDD, drop=(), close_delays=CLOSE_DELAYS,
                skip_done=(), late_close=(), columns=None):
    """Clock, wordlines, sae, done and every column's bitlines.

    splits_mv is the signed split of each read on every column, unless columns
    gives a column its own list.
    """
    cycles = sequence(name)
    columns = columns or {}
    signals = {name: [(0.0, 0.0)] for name in ["v(clk)", "v(xtop.sae)", "v(xtop.done)", "v(xtop.wl0)", "v(xtop.wl15)"]}
    for column in range(16):
        signals[f"v(xtop.bl{column})"] = [(0.0, vdd)]
        signals[f"v(xtop.blb{column})"] = [(0.0, vdd)]

    for cycle in cycles:
        if cycle.clocked:
            clock = t_rise(cycle.index) + CLOCK_DELAY
            ramp(signals["v(clk)"], clock, 0, vdd)
            ramp(signals["v(clk)"], t_fall(cycle.index) + CLOCK_DELAY, vdd, 0)

    for number, cycle in enumerate(reads(cycles)):
        clock = t_rise(cycle.index) + CLOCK_DELAY
        wordline = clock + WORDLINE_DELAY
        sense = wordline + sense_delays[number]
        close = t_fall(cycle.index)

        # DONE fires SAE and closes the wordline; both reset at the falling clock edge
        done = sense - DONE_LEAD
        shut = done + close_delays[number]
        if number in late_close:
            shut = clock + 10.37e-9
        if number not in skip_wordline:
            ramp(signals[f"v(xtop.wl{cycle.row})"], wordline, 0, vdd)
            ramp(signals[f"v(xtop.wl{cycle.row})"], shut, vdd, 0)
        if number not in skip_done:
            ramp(signals["v(xtop.done)"], done, 0, vdd)
            ramp(signals["v(xtop.done)"], close, vdd, 0)
        if number not in skip_sense:
            ramp(signals["v(xtop.sae)"], sense, 0, vdd)
            ramp(signals["v(xtop.sae)"], close, vdd, 0)

        # The falling bitline keeps its slope 200 ps past sae, so sae lands between samples.
        for column in range(16):
            split_mv = columns.get(column, splits_mv)[number]
            difference = split_mv * 1e-3 * (1 if cycle.data >> column & 1 else -1)
            falling = f"v(xtop.blb{column})" if difference > 0 else f"v(xtop.bl{column})"
            slope = abs(difference) / (sense - wordline)
            signals[falling] += [(wordline, vdd), (sense + 200e-12, vdd - slope * (sense + 200e-12 - wordline)),
                                 (close - 1e-9, vdd)]

    # Round to 1 fs so that breakpoints of different signals that meet stay one row of the file.
    time = np.unique(np.round(np.concatenate([[t for t, _ in points] for points in signals.values()]
                                             + [[end_time(cycles)]]), 15))
    vectors = {name: np.interp(time, *zip(*sorted(points))) for name, points in signals.items()
               if name not in drop}
    write_waves(path, time, vectors)
    return path


def run(path, capsys, *extra, vdd=VDD):
    code = split.main([str(path), "--vdd", str(vdd), *extra])
    captured = capsys.readouterr()
    lines = captured.out.splitlines()
    figures = dict(line.split(" = ") for line in lines if " = " in line)
    return code, figures, lines, captured.err


@pytest.mark.parametrize("splits_mv, low, high", [
    ([35.0, 80.0, 95.5, 120.25], "35.00", "120.25"),
    ([120.25, 95.5, 80.0, 35.0], "35.00", "120.25"),
    ([-12.5, 60.0, 61.0, 70.0], "-12.50", "70.00"),
    ([70.0, 61.0, 60.0, -12.5], "-12.50", "70.00"),
])
def test_split_extremes(tmp_path, capsys, splits_mv, low, high):
    code, figures, lines, _ = run(write_bench(tmp_path / "split.txt", splits_mv), capsys)
    assert code == 0
    assert {key: figures[key] for key in ("split_min_mv", "split_max_mv", "done_to_wl_close_ps")} == {
        "split_min_mv": low, "split_max_mv": high, "done_to_wl_close_ps": "705.0"}
    assert ("split_spread" in figures) == (float(low) > 0)
    info = [line for line in lines if " = " not in line and not line.startswith("  ")]
    assert len(info) == 6


def test_info_lines(tmp_path, capsys):
    code, _, lines, _ = run(write_bench(tmp_path / "split.txt", [40.0, 50.0, 60.0, 70.0]), capsys)
    assert code == 0
    assert lines[0:8:2] == [
        "cycle 3 read row 0 data 0x5555: split 40.00 mV (column 0) to 40.00 mV (column 0), column 15 40.00 mV, "
        "wl_to_sae 300.0 ps, done_to_wl_close 250.0 ps",
        "cycle 4 read row 15 data 0xaaaa: split 50.00 mV (column 0) to 50.00 mV (column 0), column 15 50.00 mV, "
        "wl_to_sae 450.0 ps, done_to_wl_close 410.0 ps",
        "cycle 7 read row 0 data 0xaaaa: split 60.00 mV (column 0) to 60.00 mV (column 0), column 15 60.00 mV, "
        "wl_to_sae 350.0 ps, done_to_wl_close 705.0 ps",
        "cycle 8 read row 15 data 0x5555: split 70.00 mV (column 0) to 70.00 mV (column 0), column 15 70.00 mV, "
        "wl_to_sae 500.0 ps, done_to_wl_close 330.0 ps",
    ]
    assert lines[1] == "  by column (mV): " + " ".join(["40.0"] * 16)


def test_other_supply(tmp_path, capsys):
    path = write_bench(tmp_path / "split.txt", [40.0, 50.0, 60.0, 70.0], vdd=1.32)
    code, figures, _, _ = run(path, capsys, vdd=1.32)
    assert code == 0
    assert figures == {"split_min_mv": "40.00", "split_max_mv": "70.00", "split_spread": "1.750",
                       "done_to_wl_close_ps": "705.0"}


@pytest.mark.parametrize("option, message", [
    ({"skip_sense": {2}}, "sae"),
    ({"skip_wordline": {1}}, "wl15"),
    ({"sense_delays": (300e-12, 450e-12, 350e-12, 4.7e-9)}, "sae"),
])
def test_missing_edges_are_rejected(tmp_path, capsys, option, message):
    code, figures, _, err = run(write_bench(tmp_path / "split.txt", [40.0, 50.0, 60.0, 70.0], **option), capsys)
    assert code != 0
    assert figures == {}
    assert message in err


@pytest.mark.parametrize("close_delays, worst", [
    ((250e-12, 410e-12, 705e-12, 330e-12), "705.0"),
    ((813.7e-12, 100e-12, 100e-12, 100e-12), "813.7"),
    ((60e-12, 90e-12, 75e-12, 1450e-12), "1450.0"),
])
def test_done_to_wordline_close(tmp_path, capsys, close_delays, worst):
    path = write_bench(tmp_path / "split.txt", [40.0, 50.0, 60.0, 70.0], close_delays=close_delays)
    code, figures, lines, _ = run(path, capsys)
    assert code == 0
    assert figures["done_to_wl_close_ps"] == worst
    per_read = [line.split("done_to_wl_close ")[1] for line in lines if "done_to_wl_close " in line]
    assert per_read == [f"{delay * 1e12:.1f} ps" for delay in close_delays]


@pytest.mark.parametrize("option, message", [
    ({"close_delays": (250e-12, -80e-12, 700e-12, 330e-12)}, "before done rises"),
    ({"skip_done": {3}}, "done does not rise"),
    ({"late_close": {0}}, "wl0 does not fall"),
    ({"drop": {"v(xtop.done)"}}, "xtop.done"),
])
def test_done_to_wordline_close_is_rejected(tmp_path, capsys, option, message):
    code, figures, _, err = run(write_bench(tmp_path / "split.txt", [40.0, 50.0, 60.0, 70.0], **option), capsys)
    assert code != 0
    assert figures == {}
    assert message in err


def test_missing_vector(tmp_path, capsys):
    path = write_bench(tmp_path / "split.txt", [40.0] * 4, drop={"v(xtop.blb15)"})
    code, _, _, err = run(path, capsys)
    assert code != 0 and "blb15" in err


def test_unprobed_row_is_an_error(tmp_path, capsys):
    path = write_bench(tmp_path / "split.txt", [40.0] * 4)
    code, _, _, err = run(path, capsys, "--sequence", "energy")
    assert code != 0 and "row 1" in err


def locked_limit(row, key):
    limits = tomllib.loads((ROOT / "signoff/glowread.limits.toml").read_text())
    return next(spec[key] for spec in limits["spec"] if spec["name"] == row)


def test_other_column_over_the_limit_fails_split_max(tmp_path, capsys):
    # Column 15 stays inside the window while column 3 reads 250 mV on one read.
    path = write_bench(tmp_path / "split.txt", [200.0, 180.0, 190.0, 185.0],
                       columns={3: [200.0, 180.0, 250.0, 185.0]})
    code, figures, lines, _ = run(path, capsys)
    assert code == 0
    assert float(figures["split_max_mv"]) == 250.0
    assert float(figures["split_max_mv"]) > locked_limit("split_max", "max")
    assert "largest split at column 3 in cycle 7 read row 0 data 0xaaaa" in lines


@pytest.mark.parametrize("column, low, high", [(0, 61.5, 120.0), (9, 61.5, 120.0), (15, 61.5, 120.0)])
def test_extremes_found_on_any_column(tmp_path, capsys, column, low, high):
    # One column carries the smallest split and another the largest, in both orders.
    other = 14 if column != 14 else 13
    path = write_bench(tmp_path / "split.txt", [100.0] * 4,
                       columns={column: [100.0, low, 100.0, 100.0], other: [100.0, 100.0, 100.0, high]})
    code, figures, lines, _ = run(path, capsys)
    assert code == 0
    assert float(figures["split_min_mv"]) == low
    assert float(figures["split_max_mv"]) == high
    assert f"smallest split at column {column} in cycle 4 read row 15 data 0xaaaa" in lines
    assert f"largest split at column {other} in cycle 8 read row 15 data 0x5555" in lines

    swapped = write_bench(tmp_path / "swapped.txt", [100.0] * 4,
                          columns={other: [100.0, low, 100.0, 100.0], column: [100.0, 100.0, 100.0, high]})
    code, figures, lines, _ = run(swapped, capsys)
    assert code == 0
    assert f"smallest split at column {other} in cycle 4 read row 15 data 0xaaaa" in lines
    assert f"largest split at column {column} in cycle 8 read row 15 data 0x5555" in lines


def test_wrong_sign_on_one_column(tmp_path, capsys):
    # A column whose bitline falls the wrong way reads a negative split, the smallest.
    path = write_bench(tmp_path / "split.txt", [100.0] * 4, columns={6: [100.0, 100.0, -30.0, 100.0]})
    code, figures, _, _ = run(path, capsys)
    assert code == 0
    assert figures["split_min_mv"] == "-30.00"
    assert "split_spread" not in figures


def test_missing_column_vector(tmp_path, capsys):
    path = write_bench(tmp_path / "split.txt", [40.0] * 4, drop={"v(xtop.bl4)"})
    code, figures, _, err = run(path, capsys)
    assert code != 0 and figures == {} and "bl4" in err
