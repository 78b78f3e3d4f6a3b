import numpy as np
import pytest

from glowread.snm import SnmError, read_transfer, static_noise_margin


def step_inverter(vdd, threshold, points=2001):
    vin = np.linspace(0, vdd, points)
    return vin, np.where(vin < threshold, vdd, 0.0)


def test_ideal_inverters_give_half_supply():
    vin, vout = step_inverter(1.0, 0.5)
    assert static_noise_margin(vin, vout) == pytest.approx(0.5, abs=0.002)


def test_smaller_lobe_is_taken_in_both_orders():
    vin, low = step_inverter(1.0, 0.3)
    _, high = step_inverter(1.0, 0.7)
    # thresholds of 0.3 and 0.7 leave lobes of 0.3 and 0.7
    assert static_noise_margin(vin, low, high) == pytest.approx(0.3, abs=0.002)
    assert static_noise_margin(vin, high, low) == pytest.approx(0.3, abs=0.002)


def test_linear_inverter_known_margin():
    # a clipped linear inverter of gain -g gives (1 - 1/g) / 2 of the supply
    vin = np.linspace(0, 1.0, 4001)
    for gain, side in ((2.0, 0.25), (4.0, 0.375)):
        vout = np.clip(0.5 - gain * (vin - 0.5), 0, 1.0)
        assert static_noise_margin(vin, vout) == pytest.approx(side, abs=0.002)


def test_monostable_cell_fails():
    vin = np.linspace(0, 1, 101)
    with pytest.raises(SnmError):
        static_noise_margin(vin, 0.5 - 0.2 * (vin - 0.5))


def test_garbled_and_missing_files_fail(tmp_path):
    with pytest.raises(SnmError):
        read_transfer(tmp_path / "absent.txt")
    bad = tmp_path / "bad.txt"
    bad.write_text(" v-sweep v(out)\n 0 1.2\n 0.1 x\n 0.2 0.9\n")
    with pytest.raises(SnmError):
        read_transfer(bad)
    wrong = tmp_path / "wrong.txt"
    wrong.write_text(" time v(out)\n 0 1.2\n 0.1 1.1\n 0.2 0.9\n")
    with pytest.raises(SnmError):
        read_transfer(wrong)
