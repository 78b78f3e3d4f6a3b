import numpy as np
import pytest

from glowread import energy
from glowread.sequence import BITS, MASK, end_time, reads, sequence, t_fall, t_rise
from glowread.waves import write_waves

VDD = 1.2
CLOCK_DELAY = 80e-12
ACCESS = 1.3e-9
RAMP = 200e-12


def write_bench(path, vdd=VDD, stuck=(), inverted=(), bounce=()):
    """Clock and DOUT of the energy sequence; reads are numbered from 0 and bits from 0."""
    cycles = sequence("energy")
    clock = [(0.0, 0.0)]
    for cycle in cycles:
        if cycle.clocked:
            for edge, before, after in ((t_rise(cycle.index), 0, vdd), (t_fall(cycle.index), vdd, 0)):
                clock += [(edge + CLOCK_DELAY - 50e-12, before), (edge + CLOCK_DELAY + 50e-12, after)]

    read_cycles = reads(cycles)
    vectors = {}
    for bit in range(BITS):
        level = vdd * (read_cycles[0].dout_before >> bit & 1)
        points = [(0.0, level)]
        for number, cycle in enumerate(read_cycles):
            data = cycle.data ^ MASK if number in inverted else cycle.data
            target = vdd * (data >> bit & 1)
            if bit in stuck or target == level:
                continue
            edge = t_rise(cycle.index) + CLOCK_DELAY + ACCESS + 7e-12 * bit
            points += [(edge - RAMP / 2, level), (edge + RAMP / 2, target)]
            if (number, bit) in bounce:
                points += [(edge + 2e-9, target), (edge + 2.2e-9, level), (edge + 3e-9, level),
                           (edge + 3.2e-9, target)]
            level = target
        vectors[f"v(dout{bit})"] = points

    time = np.unique(np.round(np.concatenate([[t for t, _ in clock]] + [[t for t, _ in p] for p in vectors.values()]
                                             + [[end_time(cycles)]]), 15))
    columns = {"v(clk)": np.interp(time, *zip(*clock))}
    columns.update({name: np.interp(time, *zip(*points)) for name, points in vectors.items()})
    write_waves(path, time, columns)
    return path


def run(path, capsys, vdd=VDD):
    code = energy.main([str(path), "--vdd", str(vdd)])
    captured = capsys.readouterr()
    return code, captured.out.splitlines(), captured.err


def test_good_reads_pass(tmp_path, capsys):
    code, lines, err = run(write_bench(tmp_path / "energy.txt"), capsys)
    assert code == 0 and err == ""
    assert lines == [
        f"cycle {index} read row {row} data 0x{data:04x}: all 16 outputs flip and hold, "
        "last edge 1.4050 ns after the clock"
        for index, row, data in [(5, 0, 0x5555), (6, 1, 0xAAAA), (7, 0, 0x5555), (8, 1, 0xAAAA)]
    ]


def test_other_supply(tmp_path, capsys):
    code, lines, _ = run(write_bench(tmp_path / "energy.txt", vdd=1.08), capsys, vdd=1.08)
    assert code == 0 and len(lines) == 4


@pytest.mark.parametrize("bit", [0, 9, 15])
def test_output_that_never_flips_fails(tmp_path, capsys, bit):
    code, lines, err = run(write_bench(tmp_path / "energy.txt", stuck={bit}), capsys)
    assert code != 0
    assert len(lines) == 4 and all(": failed, " in line for line in lines)
    assert f"cycle 5 read row 0 data 0x5555: dout{bit} has no" in err
    assert "4 of 4 integrated reads" in err


def test_read_that_flips_the_wrong_way_fails(tmp_path, capsys):
    # Reads 4 and 5 swap their data, so read 4 leaves DOUT alone and read 5 flips it back.
    code, lines, err = run(write_bench(tmp_path / "energy.txt", inverted={4, 5}), capsys)
    assert code != 0
    assert "cycle 7 read row 0 data 0x5555: failed, 32 output faults" in lines
    assert "cycle 8 read row 1 data 0xaaaa: failed, 32 output faults" in lines
    assert "dout1 has no falling edge" in err and "dout1 is 1.200 V" in err
    assert "cycle 5 read" not in err and "cycle 6 read" not in err
    assert "2 of 4 integrated reads" in err


def test_output_that_flips_back_fails(tmp_path, capsys):
    code, lines, err = run(write_bench(tmp_path / "energy.txt", bounce={(3, 4)}), capsys)
    assert code != 0
    assert "cycle 6 read row 1 data 0xaaaa: failed, 1 output fault" in lines
    assert "dout4 crosses VDD/2 3 times" in err


def test_missing_wave_file_fails(tmp_path, capsys):
    code, lines, err = run(tmp_path / "absent.txt", capsys)
    assert code != 0 and lines == []
    assert "cannot read wave file" in err


@pytest.mark.parametrize("garble", ["truncated row", "text in a number", "missing vector", "short record"])
def test_garbled_wave_file_fails(tmp_path, capsys, garble):
    path = write_bench(tmp_path / "energy.txt")
    lines = path.read_text().splitlines()
    if garble == "truncated row":
        lines[40] = lines[40][:30]
    elif garble == "text in a number":
        lines[40] = lines[40].replace("e-", "x-", 1)
    elif garble == "missing vector":
        lines[0] = lines[0].replace("v(dout7)", "v(dout77)")
    else:
        lines = lines[:-30]
    path.write_text("\n".join(lines) + "\n")
    code, out, err = run(path, capsys)
    assert code != 0 and out == []
    assert err.startswith("energy: ")
