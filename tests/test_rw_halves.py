import importlib.util
from pathlib import Path

import pytest

from glowread import stimulus
from glowread.sequence import MASK, RW_CUT, WORDS, initial_dout, reads, sequence
from test_rw import VDD, Bench
from test_stimulus import parse_ic

BENCH = Path(__file__).parent.parent / "benches" / "rw.py"


def load_bench():
    spec = importlib.util.spec_from_file_location("rw_bench", BENCH)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def operations(cycles):
    return [(cycle.op, cycle.row, cycle.data) for cycle in cycles]


def test_halves_cover_the_whole_sequence():
    whole = sequence("rw")
    first = sequence("rw_checkerboard")
    second = sequence("rw_inverse")
    assert operations(first) == operations(whole[:RW_CUT + 1])
    assert operations(second) == operations(whole[:1]) + operations(whole[RW_CUT:])

    # each read keeps its data, the DOUT before it and so whether it is timed
    halves = reads(first) + reads(second)
    assert [(c.row, c.data, c.dout_before, c.timed) for c in halves] == \
        [(c.row, c.data, c.dout_before, c.timed) for c in reads(whole)]
    assert first[-1].op == "write" and first[-2].op == "read"


def test_second_half_starts_where_the_first_ends():
    whole = sequence("rw")
    memory = [None] * WORDS
    for cycle in whole[:RW_CUT]:
        if cycle.op == "write":
            memory[cycle.row] = cycle.data
    dout = reads(whole[:RW_CUT])[-1].data

    ic = parse_ic(stimulus.stimulus("rw_inverse"))
    for row in range(WORDS):
        for column in range(16):
            assert ic[f"xtop.xarray.xcell_r{row}_c{column}.q"] == VDD * (memory[row] >> column & 1)
    for column in range(16):
        latch = "xtop.xcore.xsa_" if column == 15 else f"xtop.xcol{column}.xsa."
        assert ic[f"{latch}q"] == VDD * (dout >> column & 1)
    assert initial_dout(sequence("rw_inverse")) == dout == 0x5555
    assert reads(sequence("rw_inverse"))[0].data == dout ^ MASK


def test_clean_halves(tmp_path):
    bench = load_bench()
    lines = []
    for half in bench.HALVES:
        Bench(half).write(tmp_path / f"{half}.txt")
        errors, cycles, waves = bench.evaluate(tmp_path, half, VDD, lines.append)
        assert errors == 0
    assert lines == []


@pytest.mark.parametrize("cycle", [0, 1, 9])
def test_second_half_checks_the_hold_from_its_start(tmp_path, cycle):
    # Standby and the inverse writes come before the half's first read, and the whole
    # sequence checks that DOUT holds through them.
    bench = load_bench()
    Bench("rw_inverse", glitches=[(cycle, 6, 2.2e-9)]).write(tmp_path / "rw_inverse.txt")
    lines = []
    errors, _, _ = bench.evaluate(tmp_path, "rw_inverse", VDD, lines.append)
    assert errors == 1
    assert lines[0].startswith(f"rw_inverse cycle {cycle} ") and "dout6 loses its held" in lines[0]


def test_missing_half_wave_file(tmp_path):
    bench = load_bench()
    with pytest.raises(bench.WaveError):
        bench.evaluate(tmp_path, "rw_checkerboard", VDD, print)


class Finished:
    def __init__(self, code):
        self.code = code

    def wait(self):
        return self.code


@pytest.mark.parametrize("code, text, message", [
    (1, "Circuit: glowread\n", "exited 1"),
    (0, "doAnalyses: TRAN:  Timestep too small; time = 1.2e-08\n", "Timestep too small"),
    (0, "Error: no such vector v(dout3)\n", "no such vector"),
])
def test_failed_simulation(tmp_path, code, text, message):
    bench = load_bench()
    log = open(tmp_path / "rw_inverse.log", "w")
    log.write(text)
    with pytest.raises(bench.RunError, match=message):
        bench.finish(tmp_path, "rw_inverse", Finished(code), log)


def test_finished_simulation(tmp_path):
    bench = load_bench()
    log = open(tmp_path / "rw_inverse.log", "w")
    log.write("Circuit: glowread read-write sequence\nNote: Simulation executed from .control section\n")
    bench.finish(tmp_path, "rw_inverse", Finished(0), log)
