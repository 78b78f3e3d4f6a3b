"""Cycle sequences of the glowread benches and the data they expect."""

import argparse

from dataclasses import dataclass

PERIOD = 10e-9
EDGE = 100e-12
WORDS = 16
BITS = 16
MASK = (1 << BITS) - 1
ADDRESS_BITS = 4


class SequenceError(ValueError):
    pass


def t_input(k):
    return 0.0 if k == 0 else k * PERIOD + PERIOD / 4


def t_rise(k):
    return k * PERIOD + PERIOD / 2


def t_fall(k):
    return (k + 1) * PERIOD


def checkerboard(row):
    return 0x5555 if row % 2 == 0 else 0xAAAA


@dataclass(frozen=True)
class Cycle:
    index: int
    op: str
    row: int | None
    data: int | None
    address: int
    we: int
    stby: int
    din: int
    dout_before: int | None = None

    @property
    def clocked(self):
        return self.op != "standby"

    @property
    def timed(self):
        return self.op == "read" and self.data == self.dout_before ^ MASK

    def describe(self):
        if self.op == "standby":
            return f"cycle {self.index} standby"
        return f"cycle {self.index} {self.op} row {self.row} data 0x{self.data:04x}"


def standby():
    return ("standby", None, None)


def write(row, data):
    return ("write", row, data)


def read(row):
    return ("read", row, None)


def build(operations):
    memory = [0] * WORDS
    address = we = din = 0
    dout = None
    cycles = []

    for index, (op, row, data) in enumerate(operations):
        if op != "standby" and not 0 <= row < WORDS:
            raise SequenceError(f"cycle {index}: row {row} outside 0..{WORDS - 1}")

        if op == "standby":
            # WE is parked low and the address held while the macro sleeps
            we, stby = 0, 1
            cycles.append(Cycle(index, op, None, None, address, we, stby, din))

        elif op == "write":
            if not 0 <= data <= MASK:
                raise SequenceError(f"cycle {index}: data 0x{data:x} wider than {BITS} bits")
            memory[row] = data
            address, we, stby, din = row, 1, 0, data
            cycles.append(Cycle(index, op, row, data, address, we, stby, din))

        elif op == "read":
            data = memory[row]
            if dout is None:
                dout = data ^ MASK
            if data not in (dout, dout ^ MASK):
                raise SequenceError(
                    f"cycle {index}: read of row {row} (0x{data:04x}) after DOUT 0x{dout:04x} "
                    "flips only some bits, so it is neither timed nor untimed"
                )
            address, we, stby = row, 0, 0
            cycles.append(Cycle(index, op, row, data, address, we, stby, din, dout))
            dout = data

        else:
            raise SequenceError(f"cycle {index}: unknown operation {op!r}")

    return cycles


def _rw():
    operations = [standby()]
    operations += [write(row, checkerboard(row)) for row in range(WORDS)]
    operations += [read(row) for row in range(WORDS)]
    operations += [standby(), standby()]
    operations += [read(0)] * 3
    operations += [write(row, checkerboard(row) ^ MASK) for row in range(WORDS)]
    operations += [read(row) for row in range(WORDS)]
    return operations


# The rw bench runs its sequence as two decks side by side, cut at the first inverse
# write. The first half keeps that write, so the turn from a read to a write stays in
# it. The second half starts in standby from the state that the first half leaves:
# cells in checkerboard and DOUT holding row 0's data.
RW_CUT = 38


def _rw_checkerboard():
    return _rw()[:RW_CUT + 1]


def _rw_inverse():
    return [standby()] + _rw()[RW_CUT:]


def _split():
    return [
        standby(),
        write(0, 0x5555), write(15, 0xAAAA),
        read(0), read(15),
        write(0, 0xAAAA), write(15, 0x5555),
        read(0), read(15),
    ]


def _energy():
    return [standby(), write(0, 0x5555), write(1, 0xAAAA)] + [read(0), read(1)] * 3


def _standby():
    return [standby(), write(0, 0x5555), read(0)] + [standby()] * 4


# Each test read comes right after one write of the opposite word, and the read
# before that write leaves the sense amplifiers as every read does. Row 5 is never
# written, so it holds 0.
def _write_read():
    return [standby(), read(5), write(1, MASK), read(5), write(2, 0), read(1)]


SEQUENCES = {
    "rw": _rw, "rw_checkerboard": _rw_checkerboard, "rw_inverse": _rw_inverse,
    "split": _split, "energy": _energy, "standby": _standby, "write_read": _write_read,
}


def sequence(name):
    if name not in SEQUENCES:
        raise SequenceError(f"unknown sequence {name!r} (known: {', '.join(SEQUENCES)})")
    return build(SEQUENCES[name]())


def reads(cycles):
    return [cycle for cycle in cycles if cycle.op == "read"]


def initial_dout(cycles):
    """DOUT word that the sense latches start with: the opposite of the first read."""
    read_cycles = reads(cycles)
    return read_cycles[0].dout_before if read_cycles else None


def end_time(cycles):
    # One full period after the last rising edge, because the last read is sampled at t_r + 9.5 ns.
    return t_rise(len(cycles) - 1) + PERIOD


def parse_wave_arguments(prog, default_sequence, argv, flags=()):
    """Wave file, supply, sequence name and the given (flag, help) switches of a post script."""
    parser = argparse.ArgumentParser(prog=prog)
    parser.add_argument("wavefile")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--sequence", default=default_sequence)
    for flag, text in flags:
        parser.add_argument(flag, action="store_true", help=text)
    args = parser.parse_args(argv)
    if args.vdd <= 0:
        parser.error("--vdd must be positive")
    return args
