import importlib.util
from pathlib import Path

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "run_crossings.py"
spec = importlib.util.spec_from_file_location("run_crossings", SCRIPT)
run_crossings = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run_crossings)

MISMATCH_ONLY = """\
offset ss_hot mismatch: offset_mv=-18.1..4.2(sigma 6.18)
row offset_sigma, met: 6.176944 mV (at most 10) at ss_hot, sigma of 30 samples
row offset_sigma_stretch, missed: 6.176944 mV (at most 6) at ss_hot, sigma of 30 samples
"""

TIMED_OUT = """\
bias ss_hot: ngspice had not finished after 30 minutes; see run.log
row bias_startup, not measured: 1 of 1 runs gave no value: at ss_hot, ngspice had not finished
"""


def test_mismatch_line_is_a_figure():
    figures, rows, failed = run_crossings.judge("offset", "ss_hot", 1, MISMATCH_ONLY)
    assert figures == "ss_hot mismatch: offset_mv=-18.1..4.2(sigma 6.18)"
    assert not failed
    assert len(rows) == 2


def test_missed_row_is_not_a_failure():
    output = "timer ss_hot: rwl_to_done_ps=1063.6\nrow timer_sigma, missed: 39.2 ps (at most 30)\n"
    _, rows, failed = run_crossings.judge("timer", "ss_hot", 1, output)
    assert not failed
    assert rows == ["timer_sigma, missed: 39.2 ps (at most 30)"]


def test_time_out_fails():
    _, rows, failed = run_crossings.judge("bias", "ss_hot", 1, TIMED_OUT)
    assert failed
    assert rows[-1].startswith("did not finish")


def test_crash_without_rows_fails():
    _, _, failed = run_crossings.judge("split", "ff_cold", 1, "Traceback (most recent call last):\n")
    assert failed


def test_non_zero_exit_with_met_rows_fails():
    output = "split ff_cold: split_min_mv=180\nrow split_min, met: 180 mV (at least 60)\n"
    _, _, failed = run_crossings.judge("split", "ff_cold", 2, output)
    assert failed


VALUES = """row,where,value,unit,netlist
split_min,tt,118.2,mV,layout
split_max,tt,131.0,mV,layout
split_min,ss_cold,104.5,mV,layout
split_max,ss_cold,120.1,mV,layout
read_energy,tt,3.2,pJ,layout
"""


def split_result(corner, low, high):
    return ("split", corner, f"{corner}: split_min_mv={low}, split_max_mv={high}, done_to_wl_close_ps=200", [], False)


def test_split_figures_of_a_run():
    assert run_crossings.split_figures("ss_hot: split_min_mv=98.5, split_max_mv=140.25, split_spread=1.42") == (98.5, 140.25)
    assert run_crossings.split_figures("ss_hot: split_min_mv=98.5") is None


def test_spread_over_corners_and_crossings(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text(VALUES)
    results = [split_result("ss_hot", 96.0, 125.0), split_result("ff_cold", 110.0, 150.0)]
    line, = run_crossings.spread_lines(results, values)
    assert "96.00 mV (ss_hot) to 150.00 mV (ff_cold), a spread of 1.562" in line

    # the extremes found in the sign-off corners, in the other order
    results = [split_result("ss_hot", 120.0, 125.0), split_result("ff_cold", 110.0, 126.0)]
    line, = run_crossings.spread_lines(results, values)
    assert "104.50 mV (ss_cold) to 131.00 mV (tt), a spread of 1.254" in line


def test_spread_without_sign_off_values_is_not_given(tmp_path):
    line, = run_crossings.spread_lines([split_result("ss_hot", 96.0, 125.0)], tmp_path / "missing.csv")
    assert line.startswith("The split's spread over the corners is not given")
    garbled = tmp_path / "values.csv"
    garbled.write_text("row,where,value\nread_energy,tt,3.2\n")
    line, = run_crossings.spread_lines([split_result("ss_hot", 96.0, 125.0)], garbled)
    assert "no split_min and split_max" in line


def test_spread_without_a_crossing_split_is_not_given(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text(VALUES)
    results = [("split", "ss_hot", "", ["did not finish: crash"], True)]
    line, = run_crossings.spread_lines(results, values)
    assert "no split was read at ss_hot" in line
