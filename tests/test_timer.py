import numpy as np
import pytest

from glowread import timer
from glowread.edges import MeasureError
from glowread.waves import read_waves, write_waves

VDD = 1.2
CELL = 20e-6


def edge(time, at, low, high, width=50e-12):
    return low + (high - low) * np.clip((time - at) / width + 0.5, 0, 1)


def write_bench(path, up_ff=10.0, down_ff=27.0, up_current=18e-6, down_current=19e-6, drop=(), stuck_up=False):
    """RWL at 1 ns, constant ramp currents, DONE 200 ps after the crossing."""
    time = np.arange(0, 4e-9, 1e-12)
    rwl = 1e-9
    up = np.where(time > rwl, up_current * (time - rwl) / (up_ff * 1e-15), 0.0)
    down = np.where(time > rwl, VDD - down_current * (time - rwl) / (down_ff * 1e-15), VDD)
    cross = rwl + VDD / (up_current / (up_ff * 1e-15) + down_current / (down_ff * 1e-15))
    ramps_on = (time > rwl) & (time < cross + 200e-12)
    vectors = {
        "v(rwl)": edge(time, rwl, 0, VDD),
        "v(done)": edge(time, cross + 200e-12, 0, VDD),
        timer.CELL_CURRENT: np.where(time > rwl, -CELL, 0.0),
        timer.RAMP_CURRENT: np.where(ramps_on, -up_current, 0.0),
        timer.SINK_CURRENT: np.where(ramps_on, down_current, 0.0),
        "v(xtimer.up)": np.minimum(up, VDD),
        "v(xtimer.dn)": np.maximum(down, 0.0),
    }
    if stuck_up:
        vectors["v(xtimer.up)"] = np.zeros_like(time)
    for name in drop:
        del vectors[name]
    write_waves(path, time, vectors)
    return path, cross - rwl


def figures(capsys, path):
    assert timer.main([str(path), "--vdd", str(VDD)]) == 0
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in capsys.readouterr().out.splitlines() if " = " in line}


def test_known_ramp_capacitances_and_times(tmp_path, capsys):
    path, ramp = write_bench(tmp_path / "timer.txt", up_ff=10.0, down_ff=27.0)
    found = figures(capsys, path)
    assert found["ramp_up_ff"] == pytest.approx(10.0, rel=0.02)
    assert found["ramp_dn_ff"] == pytest.approx(27.0, rel=0.02)
    assert found["cross_to_done_ps"] == pytest.approx(200, abs=3)
    assert found["rwl_to_done_ps"] == pytest.approx(ramp * 1e12 + 200, abs=3)


def test_capacitances_follow_their_own_ramp(tmp_path, capsys):
    path, _ = write_bench(tmp_path / "timer.txt", up_ff=27.0, down_ff=10.0)
    found = figures(capsys, path)
    assert found["ramp_up_ff"] == pytest.approx(27.0, rel=0.02)
    assert found["ramp_dn_ff"] == pytest.approx(10.0, rel=0.02)


def test_ratio_of_each_ramp_to_the_cell(tmp_path, capsys):
    path, _ = write_bench(tmp_path / "timer.txt", up_current=18e-6, down_current=36e-6)
    found = figures(capsys, path)
    assert found["k_ratio"] == pytest.approx(0.9, rel=0.02)
    assert found["k_sink_ratio"] == pytest.approx(1.8, rel=0.02)


def test_missing_current_fails(tmp_path):
    path, _ = write_bench(tmp_path / "timer.txt", drop=(timer.SINK_CURRENT,))
    assert timer.main([str(path), "--vdd", str(VDD)]) == 1


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "timer.txt"
    path.write_text("time v(rwl)\n0 0\n1e-9 nonsense\n")
    assert timer.main([str(path), "--vdd", str(VDD)]) == 1


def test_ramps_that_never_cross_fail(tmp_path):
    path, _ = write_bench(tmp_path / "timer.txt", stuck_up=True)
    with pytest.raises(MeasureError, match="did not cross"):
        timer.measure(read_waves(path), VDD)
