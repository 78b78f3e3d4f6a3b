import numpy as np
import pytest

from glowread import bias
from glowread.edges import MeasureError
from glowread.waves import read_waves, write_waves

VDD = 1.2


def edge(time, at, low, high, width=50e-12):
    return low + (high - low) * np.clip((time - at) / width + 0.5, 0, 1)


def write_bench(path, ng_settle=0.2e-9, rbl_settle=0.1e-9, drop=(), stuck_up=False):
    """One read: clock at 1 ns, RWL at 1.3 ns, ramps crossing at 1.8 ns, DONE at 1.95 ns."""
    time = np.arange(0, 4e-9, 1e-12)
    clock, rwl, cross = 1e-9, 1.3e-9, 1.8e-9
    up = np.where(time > rwl, 0.9 * (time - rwl) / (cross - rwl), 0.0)
    down = np.where(time > rwl, VDD - 0.3 * (time - rwl) / (cross - rwl), VDD)
    vectors = {
        "v(clk)": edge(time, clock, 0, VDD),
        "v(rwl)": edge(time, rwl, 0, VDD),
        "v(done)": edge(time, cross + 150e-12, 0, VDD),
        "v(xcore.xtimer_rbl)": np.where(time > clock + rbl_settle, 0.52, VDD),
        "v(xcore.xtimer_ng)": np.where(time > clock + ng_settle, 0.72, 0.0),
        "v(xcore.xtimer_up)": np.minimum(up, VDD),
        "v(xcore.xtimer_dn)": np.maximum(down, 0.0),
    }
    if stuck_up:
        vectors["v(xcore.xtimer_up)"] = np.zeros_like(time)
    for name in drop:
        del vectors[name]
    write_waves(path, time, vectors)
    return path


def figures(capsys, path):
    assert bias.main([str(path), "--vdd", str(VDD)]) == 0
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in capsys.readouterr().out.splitlines() if " = " in line}


def test_lead_sign(tmp_path, capsys):
    early = figures(capsys, write_bench(tmp_path / "bias.txt", ng_settle=0.1e-9, rbl_settle=0.05e-9))
    late = figures(capsys, write_bench(tmp_path / "bias.txt", ng_settle=0.5e-9))
    assert early["lead_ps"] == pytest.approx(200, abs=5)
    assert late["lead_ps"] == pytest.approx(-200, abs=5)


def test_lead_takes_the_later_gate_in_either_order(tmp_path, capsys):
    ng_late = figures(capsys, write_bench(tmp_path / "bias.txt", ng_settle=0.25e-9, rbl_settle=0.1e-9))
    rbl_late = figures(capsys, write_bench(tmp_path / "bias.txt", ng_settle=0.1e-9, rbl_settle=0.25e-9))
    assert ng_late["lead_ps"] == pytest.approx(50, abs=5)
    assert rbl_late["lead_ps"] == pytest.approx(50, abs=5)


def test_missing_ramp_vector_fails(tmp_path):
    path = write_bench(tmp_path / "bias.txt", drop=("v(xcore.xtimer_dn)",))
    assert bias.main([str(path), "--vdd", str(VDD)]) == 1


def test_ramps_that_never_cross_fail(tmp_path):
    waves = read_waves(write_bench(tmp_path / "bias.txt", stuck_up=True))
    with pytest.raises(MeasureError, match="did not cross"):
        bias.measure(waves, VDD)
