import numpy as np
import pytest

from glowread import bias
from glowread.edges import MeasureError
from glowread.waves import read_waves, write_waves

VDD = 1.2
CELL = 20e-6


def edge(time, at, low, high, width=50e-12):
    return low + (high - low) * np.clip((time - at) / width + 0.5, 0, 1)


def write_bench(path, up_ff=13.0, down_ff=40.0, up_units=(18e-6, 18e-6), ng_settle=0.2e-9, drop=(), stuck_up=False):
    """One read: clock at 1 ns, RWL at 1.3 ns, constant ramp currents, DONE 150 ps after the crossing."""
    time = np.arange(0, 4e-9, 1e-12)
    clock, rwl = 1e-9, 1.3e-9
    current = sum(up_units)
    up = np.where(time > rwl, current * (time - rwl) / (up_ff * 1e-15), 0.0)
    down = np.where(time > rwl, VDD - current * (time - rwl) / (down_ff * 1e-15), VDD)
    cross = rwl + VDD / (current / (up_ff * 1e-15) + current / (down_ff * 1e-15))
    ramps_on = (time > rwl) & (time < cross + 150e-12)
    vectors = {
        "v(clk)": edge(time, clock, 0, VDD),
        "v(rwl)": edge(time, rwl, 0, VDD),
        "v(done)": edge(time, cross + 150e-12, 0, VDD),
        "v(xcore.xtimer.rbl)": np.where(time > clock + 0.1e-9, 0.52, VDD),
        "v(xcore.xtimer.ng)": np.where(time > clock + ng_settle, 0.72, 0.0),
        bias.CELL_CURRENT: np.where(time > rwl, -CELL, 0.0),
        bias.RAMP_CURRENTS[0]: np.where(ramps_on, -up_units[0], 0.0),
        bias.RAMP_CURRENTS[1]: np.where(ramps_on, -up_units[1], 0.0),
        bias.SINK_CURRENTS[0]: np.where(ramps_on, current / 2, 0.0),
        bias.SINK_CURRENTS[1]: np.where(ramps_on, current / 2, 0.0),
        "v(xcore.xtimer.up)": np.minimum(up, VDD),
        "v(xcore.xtimer.dn)": np.maximum(down, 0.0),
    }
    if stuck_up:
        vectors["v(xcore.xtimer.up)"] = np.zeros_like(time)
    for name in drop:
        del vectors[name]
    write_waves(path, time, vectors)
    return path


def figures(capsys, path):
    assert bias.main([str(path), "--vdd", str(VDD)]) == 0
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in capsys.readouterr().out.splitlines() if " = " in line}


def test_known_ramp_capacitances(tmp_path, capsys):
    found = figures(capsys, write_bench(tmp_path / "bias.txt", up_ff=13.0, down_ff=40.0))
    assert found["ramp_up_ff"] == pytest.approx(13.0, rel=0.02)
    assert found["ramp_dn_ff"] == pytest.approx(40.0, rel=0.02)


def test_capacitances_follow_their_own_ramp(tmp_path, capsys):
    found = figures(capsys, write_bench(tmp_path / "bias.txt", up_ff=26.0, down_ff=20.0))
    assert found["ramp_up_ff"] == pytest.approx(26.0, rel=0.02)
    assert found["ramp_dn_ff"] == pytest.approx(20.0, rel=0.02)


def test_ratio_counts_both_ramp_units(tmp_path, capsys):
    found = figures(capsys, write_bench(tmp_path / "bias.txt", up_units=(18e-6, 18e-6)))
    assert found["k_ratio"] == pytest.approx(1.8, rel=0.02)
    found = figures(capsys, write_bench(tmp_path / "bias.txt", up_units=(18e-6, 0.0)))
    assert found["k_ratio"] == pytest.approx(0.9, rel=0.02)


def test_lead_sign(tmp_path, capsys):
    early = figures(capsys, write_bench(tmp_path / "bias.txt", ng_settle=0.1e-9))
    late = figures(capsys, write_bench(tmp_path / "bias.txt", ng_settle=0.5e-9))
    assert early["lead_ps"] == pytest.approx(200, abs=5)
    assert late["lead_ps"] == pytest.approx(-200, abs=5)


def test_missing_ramp_vector_fails(tmp_path):
    path = write_bench(tmp_path / "bias.txt", drop=("v(xcore.xtimer.dn)",))
    assert bias.main([str(path), "--vdd", str(VDD)]) == 1


def test_ramps_that_never_cross_fail(tmp_path):
    waves = read_waves(write_bench(tmp_path / "bias.txt", stuck_up=True))
    with pytest.raises(MeasureError, match="did not cross"):
        bias.measure(waves, VDD)
