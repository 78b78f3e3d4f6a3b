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
