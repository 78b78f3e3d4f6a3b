import numpy as np
import pytest

from glowread import rw
from glowread.sequence import BITS, end_time, reads, sequence, t_fall, t_rise
from glowread.waves import write_waves

VDD = 1.2
CLOCK_DELAY = 80e-12
RAMP = 200e-12


def base_access(index, bit):
    return 1.0e-9 + 10e-12 * bit


class Bench:
    """Clock and DOUT of an ideal macro as piecewise-linear breakpoints."""

    def __init__(self, name="rw", vdd=VDD, access=base_access, skip_clock=(), missing_edges=(),
                 weak=(), glitches=()):
        self.cycles = sequence(name)
        self.vdd = vdd
        self.clock = [(0.0, 0.0)]
        for cycle in self.cycles:
            if cycle.clocked and cycle.index not in skip_clock:
                rise = t_rise(cycle.index) + CLOCK_DELAY
                fall = t_fall(cycle.index) + CLOCK_DELAY
                self.clock += [(rise - 50e-12, 0), (rise + 50e-12, vdd), (fall - 50e-12, vdd), (fall + 50e-12, 0)]

        first = reads(self.cycles)[0]
        self.dout = []
        for bit in range(BITS):
            level = vdd * (first.dout_before >> bit & 1)
            points = [(0.0, level)]
            for cycle in reads(self.cycles):
                target = vdd * (cycle.data >> bit & 1)
                if (cycle.index, bit) in weak:
                    target = 0.5 * vdd + (0.15 if target else -0.15) * vdd
                if target == level or (cycle.index, bit) in missing_edges:
                    continue
                edge = t_rise(cycle.index) + CLOCK_DELAY + access(cycle.index, bit)
                points += [(edge - RAMP / 2, level), (edge + RAMP / 2, target)]
                level = target
            settled = list(points)
            for index, glitch_bit, offset in glitches:
                if glitch_bit == bit:
                    start = t_rise(index) + offset
                    held = np.interp(start, *zip(*settled))
                    points += [(start, held), (start + 50e-12, vdd / 2),
                               (start + 550e-12, vdd / 2), (start + 600e-12, held)]
            self.dout.append(sorted(points))

    def write(self, path):
        stop = end_time(self.cycles)
        signals = [self.clock] + self.dout
        time = np.unique(np.concatenate([[t for t, _ in points] for points in signals] + [[stop]]))
        vectors = {"v(clk)": np.interp(time, *zip(*self.clock))}
        for bit, points in enumerate(self.dout):
            vectors[f"v(dout{bit})"] = np.interp(time, *zip(*points))
        write_waves(path, time, vectors)
        return path


def run(tmp_path, capsys, bench, *extra):
    path = bench.write(tmp_path / "rw.txt")
    code = rw.main([str(path), "--vdd", str(bench.vdd), *extra])
    captured = capsys.readouterr()
    lines = captured.out.splitlines()
    figures = dict(line.split(" = ") for line in lines if " = " in line)
    return code, figures, lines, captured.err


def test_clean_run(tmp_path, capsys):
    code, figures, lines, _ = run(tmp_path, capsys, Bench())
    assert code == 0
    assert figures == {"errors": "0", "access_ns": "1.1500"}
    assert [line.split(" = ")[0] for line in lines if " = " in line] == ["errors", "access_ns"]
    timed = [line.split(":")[0] for line in lines if line.endswith(" ns")]
    assert len(timed) == 33
    assert "cycle 35 read row 0 data 0x5555" in timed
    assert not any(line.startswith(("cycle 36 ", "cycle 37 ")) for line in timed)


@pytest.mark.parametrize("slow_cycle", [17, 69, 60])
def test_access_is_the_worst_timed_read(tmp_path, capsys, slow_cycle):
    def access(index, bit):
        if index == slow_cycle and bit == 7:
            return 2.345e-9
        if index == 62:
            return 1.9e-9
        return base_access(index, bit)

    code, figures, lines, _ = run(tmp_path, capsys, Bench(access=access))
    assert code == 0
    assert figures["access_ns"] == "2.3450"
    assert any(line.startswith(f"cycle {slow_cycle} read") and line.endswith("access 2.3450 ns") for line in lines)
    assert any(line.startswith("cycle 62 read") and line.endswith("access 1.9000 ns") for line in lines)


def test_other_supply_and_sequence(tmp_path, capsys):
    bench = Bench("energy", vdd=1.08, access=lambda index, bit: 0.5e-9 + 0.1e-9 * (index % 3))
    code, figures, _, _ = run(tmp_path, capsys, bench, "--sequence", "energy")
    assert code == 0
    assert figures == {"errors": "0", "access_ns": "0.7000"}


def test_error_count(tmp_path, capsys):
    bench = Bench(
        weak={(20, 3), (21, 2)},
        glitches=[
            (5, 0, 2e-9),                     # before the first read, not checked
            (33, 4, 2.2e-9), (33, 9, 6.2e-9),  # standby, two bits
            (40, 1, 3.2e-9), (40, 1, 7.2e-9),  # write, one bit twice
            (36, 2, 5.2e-9),                  # untimed read, between the read samples
        ],
    )
    code, figures, lines, _ = run(tmp_path, capsys, bench)
    assert code == 0
    assert figures["errors"] == "5"
    assert figures["access_ns"] == "1.1500"
    assert all(" = " not in line for line in lines if not line.startswith(("errors", "access_ns")))


@pytest.mark.parametrize("late, errors", [(7.0e-9, 0), (9.7e-9, 1)])
def test_read_sample_time(tmp_path, capsys, late, errors):
    def access(index, bit):
        return late if (index, bit) == (25, 0) else base_access(index, bit)

    code, figures, _, _ = run(tmp_path, capsys, Bench(access=access))
    assert code == 0
    assert figures == {"errors": str(errors), "access_ns": f"{late * 1e9:.4f}"}


@pytest.mark.parametrize("bit", range(BITS))
def test_every_bit_of_a_timed_read_needs_an_edge(tmp_path, capsys, bit):
    code, figures, _, err = run(tmp_path, capsys, Bench(missing_edges={(58, bit)}))
    assert code != 0
    assert int(figures["errors"]) >= 1
    assert "access_ns" not in figures
    assert "cycle 58" in err and f"dout{bit} " in err


def test_skip_wrong_bits_counts_a_missing_edge_and_times_the_rest(tmp_path, capsys):
    def access(index, bit):
        return 1.8e-9 if (index, bit) == (58, 4) else base_access(index, bit)

    bench = Bench(access=access, missing_edges={(58, 3)})
    code, figures, lines, _ = run(tmp_path, capsys, bench, "--skip-wrong-bits")
    assert code == 0
    assert figures == {"errors": "1", "access_ns": "1.8000"}
    assert any("cycle 58" in line and "dout3 " in line for line in lines)


def test_skip_wrong_bits_after_a_wrong_untimed_read(tmp_path, capsys):
    # dout15 turns to 1 in the untimed read of 0 at cycle 3, so the read of 1 at cycle 5 has no edge on it
    bench = Bench("write_read")
    turn = t_rise(3) + CLOCK_DELAY + 1e-9
    bench.dout[15] = [point for point in bench.dout[15] if point[0] < t_rise(3)] + [
        (turn - RAMP / 2, 0.0), (turn + RAMP / 2, VDD)]
    code, figures, _, _ = run(tmp_path, capsys, bench, "--sequence", "write_read")
    assert code != 0
    code, figures, lines, _ = run(tmp_path, capsys, bench, "--sequence", "write_read", "--skip-wrong-bits")
    assert code == 0
    # wrong at the read of cycle 3 and through the hold of the write after it
    assert figures == {"errors": "2", "access_ns": "1.1500"}
    assert any(line.startswith("cycle 3 read") and "dout15 " in line for line in lines)
    assert any(line.startswith("cycle 4 write") and "dout15 loses" in line for line in lines)


def test_skip_wrong_bits_on_the_write_read_sequence(tmp_path, capsys):
    code, figures, _, _ = run(tmp_path, capsys, Bench("write_read"), "--sequence", "write_read", "--skip-wrong-bits")
    assert code == 0
    assert figures == {"errors": "0", "access_ns": "1.1500"}


def test_edge_after_window_is_rejected(tmp_path, capsys):
    def access(index, bit):
        return 10.5e-9 if (index, bit) == (60, 15) else base_access(index, bit)

    code, figures, _, err = run(tmp_path, capsys, Bench(access=access))
    assert code != 0 and "errors" in figures and "access_ns" not in figures
    assert "cycle 60" in err and "dout15" in err


def test_missing_clock_edge(tmp_path, capsys):
    code, _, _, err = run(tmp_path, capsys, Bench(skip_clock={45, 64}))
    assert code != 0
    assert "cycle 64" in err and "clock" in err


def test_bad_inputs(tmp_path, capsys):
    assert rw.main([str(tmp_path / "absent.txt"), "--vdd", "1.2"]) != 0
    path = Bench().write(tmp_path / "rw.txt")
    lines = path.read_text().splitlines()
    lines[300] = lines[300][:40]
    path.write_text("\n".join(lines) + "\n")
    assert rw.main([str(path), "--vdd", "1.2"]) != 0
    assert "rw.txt:301" in capsys.readouterr().err


def test_short_record(tmp_path, capsys):
    bench = Bench()
    path = bench.write(tmp_path / "rw.txt")
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-20]) + "\n")
    assert rw.main([str(path), "--vdd", "1.2"]) != 0
    assert "outside the record" in capsys.readouterr().err
