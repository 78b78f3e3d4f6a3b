import pytest

from glowread.sequence import (
    MASK, SequenceError, build, read, reads, sequence, standby, t_fall, t_input, t_rise, write,
)


def test_cycle_times():
    assert t_input(0) == 0
    assert t_input(3) == pytest.approx(32.5e-9)
    assert t_rise(3) == pytest.approx(35e-9)
    assert t_fall(3) == pytest.approx(40e-9)


def test_rw_cycles_and_timing_classes():
    cycles = sequence("rw")
    assert len(cycles) == 70
    assert [cycle.op for cycle in cycles].count("write") == 32

    read_cycles = reads(cycles)
    assert len(read_cycles) == 35
    for cycle in read_cycles:
        if cycle.timed:
            assert cycle.data ^ cycle.dout_before == MASK
        else:
            assert cycle.data == cycle.dout_before

    row0 = [cycle for cycle in read_cycles if 33 < cycle.index < 38]
    assert [(cycle.index, cycle.row, cycle.timed) for cycle in row0] == [
        (35, 0, True), (36, 0, False), (37, 0, False),
    ]
    assert sum(not cycle.timed for cycle in read_cycles) == 2


def test_rw_data():
    cycles = sequence("rw")
    assert cycles[0].op == "standby"
    assert [cycles[k].data for k in (1, 2, 16)] == [0x5555, 0xAAAA, 0xAAAA]
    assert [cycles[k].data for k in (17, 18, 32)] == [0x5555, 0xAAAA, 0xAAAA]
    assert cycles[17].dout_before == 0xAAAA
    assert [cycles[k].data for k in (38, 39, 53)] == [0xAAAA, 0x5555, 0x5555]
    assert [(cycles[k].row, cycles[k].data) for k in (54, 55, 69)] == [(0, 0xAAAA), (1, 0x5555), (15, 0x5555)]


def test_pins_hold():
    cycles = sequence("rw")
    assert (cycles[17].we, cycles[17].stby, cycles[17].din) == (0, 0, 0xAAAA)
    assert (cycles[33].we, cycles[33].stby, cycles[33].address, cycles[33].din) == (0, 1, 15, 0xAAAA)
    assert (cycles[38].we, cycles[38].address, cycles[38].din) == (1, 0, 0xAAAA)
    assert [cycle.address for cycle in cycles[1:5]] == [0, 1, 2, 3]


def test_other_sequences():
    split = sequence("split")
    assert [(c.op, c.row, c.data, c.timed) for c in reads(split)] == [
        ("read", 0, 0x5555, True), ("read", 15, 0xAAAA, True),
        ("read", 0, 0xAAAA, False), ("read", 15, 0x5555, True),
    ]
    energy = reads(sequence("energy"))
    assert len(energy) == 6 and all(cycle.timed for cycle in energy)
    idle = sequence("standby")
    assert len(idle) == 7 and [c.op for c in idle[3:]] == ["standby"] * 4


def test_write_read_reads_follow_one_opposite_write():
    cycles = sequence("write_read")
    tests = [cycle for cycle in reads(cycles) if cycles[cycle.index - 1].op == "write"]
    assert len(tests) == 2
    assert sorted(cycle.data for cycle in tests) == [0, MASK]
    for cycle in tests:
        assert cycles[cycle.index - 1].data == cycle.data ^ MASK
        assert cycles[cycle.index - 2].op == "read"


def test_partial_flip_is_rejected():
    with pytest.raises(SequenceError, match="neither timed nor untimed"):
        build([standby(), write(0, 0x5555), write(1, 0x5554), read(0), read(1)])


def test_bad_operations():
    with pytest.raises(SequenceError):
        build([write(16, 0)])
    with pytest.raises(SequenceError):
        build([write(0, 0x10000)])
    with pytest.raises(SequenceError):
        sequence("march")
