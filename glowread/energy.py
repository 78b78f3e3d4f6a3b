"""Energy bench post script: every output must flip and hold its data on the integrated reads."""

import sys

from .edges import MeasureError, crossings
from .rw import clock_edge, direction, dout, output_edge, wrong_bits
from .sequence import BITS, PERIOD, SequenceError, parse_wave_arguments, reads, sequence
from .waves import WaveError, read_waves

# energy.sp integrates the supply over the last four read cycles
INTEGRATED_READS = 4


def integrated_reads(cycles):
    read_cycles = reads(cycles)
    if len(read_cycles) < INTEGRATED_READS:
        raise SequenceError(f"the sequence has {len(read_cycles)} reads, fewer than {INTEGRATED_READS}")
    chosen = read_cycles[-INTEGRATED_READS:]
    for cycle in chosen:
        if not cycle.timed:
            raise SequenceError(f"{cycle.describe()}: the read does not flip every output")
    return chosen


def check_read(waves, cycle, vdd):
    """Clock to last DOUT edge (s) of one read, and what is wrong with its outputs."""
    clock = clock_edge(waves, cycle, vdd)
    problems = []
    latest = clock

    for bit in range(BITS):
        edge = output_edge(waves, cycle, bit, clock, vdd)
        if edge is None:
            problems.append(f"dout{bit} has no {direction(cycle, bit)} edge within 10 ns of the clock")
            continue
        latest = max(latest, edge)

        # A second crossing before the next clock means the output flipped back.
        count = sum(len(crossings(waves.time, waves[dout(bit)], vdd / 2, rising, clock, clock + PERIOD))
                    for rising in (True, False))
        if count > 1:
            problems.append(f"dout{bit} crosses VDD/2 {count} times within one period of the clock")

    problems += [message for _, message in wrong_bits(waves, cycle, vdd)]
    return latest - clock, problems


def main(argv=None):
    args = parse_wave_arguments("python3 -m glowread.energy", "energy", argv)

    try:
        cycles = integrated_reads(sequence(args.sequence))
        waves = read_waves(args.wavefile, ["v(clk)"] + [dout(bit) for bit in range(BITS)])
        results = [(cycle, *check_read(waves, cycle, args.vdd)) for cycle in cycles]
    except (WaveError, SequenceError, MeasureError) as error:
        print(f"energy: {error}", file=sys.stderr)
        return 1

    failed = 0
    for cycle, access, problems in results:
        if problems:
            failed += 1
            print(f"{cycle.describe()}: failed, {len(problems)} output {'fault' if len(problems) == 1 else 'faults'}")
            for problem in problems:
                print(f"energy: {cycle.describe()}: {problem}", file=sys.stderr)
        else:
            print(f"{cycle.describe()}: all {BITS} outputs flip and hold, last edge {access * 1e9:.4f} ns after the clock")

    if failed:
        print(f"energy: {failed} of {len(results)} integrated reads have faulty outputs, "
              "so the energy does not count a whole read", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
