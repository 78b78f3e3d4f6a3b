"""Read/write bench post script: DOUT error count and access time."""

import sys

import numpy as np

from .edges import MeasureError, first_crossing, sample
from .sequence import BITS, PERIOD, SequenceError, parse_wave_arguments, sequence, t_rise
from .waves import WaveError, read_waves

READ_SAMPLE = 9.5e-9
HOLD_STEP = 0.5e-9
HIGH = 0.7
LOW = 0.3
CLOCK_WINDOW = 1e-9
ACCESS_WINDOW = 10e-9


def dout(bit):
    return f"v(dout{bit})"


def level_ok(voltage, bit, vdd):
    return voltage > HIGH * vdd if bit else voltage < LOW * vdd


def clock_edge(waves, cycle, vdd):
    nominal = t_rise(cycle.index)
    edge = first_crossing(waves.time, waves["v(clk)"], vdd / 2, True,
                          nominal - CLOCK_WINDOW, nominal + CLOCK_WINDOW)
    if edge is None:
        raise MeasureError(f"{cycle.describe()}: no rising clock edge within 1 ns of {nominal * 1e9:g} ns")
    return edge


def wrong_bits(waves, cycle, vdd):
    """(bit, message) of each DOUT bit of a read that is wrong at the read sample."""
    at = t_rise(cycle.index) + READ_SAMPLE
    wrong = []
    for bit in range(BITS):
        want = cycle.data >> bit & 1
        voltage = float(sample(waves.time, waves[dout(bit)], at))
        if not level_ok(voltage, want, vdd):
            wrong.append((bit, f"dout{bit} is {voltage:.3f} V at {at * 1e9:.2f} ns, expected {want}"))
    return wrong


def count_errors(waves, cycles, vdd, report, held=None):
    """Wrong DOUT bits at every read, and bits that lose the held word (from the start when held is given)."""
    errors = 0
    hold_times = np.arange(round(PERIOD / HOLD_STEP)) * HOLD_STEP

    for cycle in cycles:
        start = t_rise(cycle.index)

        if cycle.op == "read":
            for _, message in wrong_bits(waves, cycle, vdd):
                errors += 1
                report(f"{cycle.describe()}: {message}")
            held = cycle.data

        elif held is not None:
            # Output windows run from one rising edge to the next, like the read sample at t_r + 9.5 ns.
            at = start + hold_times
            for bit in range(BITS):
                want = held >> bit & 1
                voltages = sample(waves.time, waves[dout(bit)], at)
                bad = [t for t, v in zip(at, voltages) if not level_ok(v, want, vdd)]
                if bad:
                    errors += 1
                    report(f"{cycle.describe()}: dout{bit} loses its held {want} at {bad[0] * 1e9:.2f} ns")

    return errors


def access_times(waves, cycles, vdd, skip=frozenset()):
    """Access time (s) of every timed read, keyed by cycle index, leaving out the (cycle index, bit) in skip."""
    times = {}
    for cycle in cycles:
        if cycle.op != "read":
            continue
        clock = clock_edge(waves, cycle, vdd)
        if not cycle.timed:
            continue

        latest = clock
        for bit in range(BITS):
            if (cycle.index, bit) in skip:
                continue
            edge = output_edge(waves, cycle, bit, clock, vdd)
            if edge is None:
                raise MeasureError(
                    f"{cycle.describe()}: dout{bit} has no {direction(cycle, bit)} edge within 10 ns of the clock"
                )
            latest = max(latest, edge)
        times[cycle.index] = latest - clock
    return times


def wrong_or_unflipped(waves, cycles, vdd):
    """(cycle index, bit) of each read bit that is wrong, or that follows a wrong read of the same bit and so has
    no edge to make."""
    found, previous = set(), set()
    for cycle in cycles:
        if cycle.op != "read":
            continue
        wrong = {bit for bit, _ in wrong_bits(waves, cycle, vdd)}
        found |= {(cycle.index, bit) for bit in wrong | previous}
        previous = wrong
    return frozenset(found)


def direction(cycle, bit):
    return "rising" if cycle.data >> bit & 1 else "falling"


def output_edge(waves, cycle, bit, clock, vdd):
    """First edge of one DOUT bit toward the read data within 10 ns of the clock, or None."""
    rising = bool(cycle.data >> bit & 1)
    return first_crossing(waves.time, waves[dout(bit)], vdd / 2, rising, clock, clock + ACCESS_WINDOW)


def main(argv=None):
    args = parse_wave_arguments("python3 -m glowread.rw", "rw", argv, [
        ("--skip-wrong-bits", "time only the bits that read right, so that a wrong bit is counted, not a void run")])

    try:
        cycles = sequence(args.sequence)
        waves = read_waves(args.wavefile, ["v(clk)"] + [dout(bit) for bit in range(BITS)])
        errors = count_errors(waves, cycles, args.vdd, print)
    except (WaveError, SequenceError, MeasureError) as error:
        print(f"rw: {error}", file=sys.stderr)
        return 1
    print(f"errors = {errors}")

    skip = wrong_or_unflipped(waves, cycles, args.vdd) if args.skip_wrong_bits else frozenset()
    try:
        times = access_times(waves, cycles, args.vdd, skip)
    except MeasureError as error:
        print(f"rw: rejected, {error}", file=sys.stderr)
        return 1
    if not times:
        print(f"rw: sequence {args.sequence} has no timed read", file=sys.stderr)
        return 1

    for cycle in cycles:
        if cycle.index in times:
            print(f"{cycle.describe()}: access {times[cycle.index] * 1e9:.4f} ns")
    print(f"access_ns = {max(times.values()) * 1e9:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
