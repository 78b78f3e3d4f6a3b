"""Split bench post script: every column's bitline split at sense enable, and DONE to wordline close."""

import sys

from .edges import MeasureError, first_crossing, sample
from .rw import clock_edge
from .sequence import BITS, PERIOD, SequenceError, parse_wave_arguments, reads, sequence
from .waves import WaveError, read_waves

SENSE_WINDOW = 5e-9
COLUMNS = range(BITS)
PROBED_ROWS = (0, 15)
BITLINES = [f"v(xtop.{name}{column})" for column in COLUMNS for name in ("bl", "blb")]
VECTORS = ["v(clk)", "v(xtop.sae)", "v(xtop.done)", "v(xtop.wl0)", "v(xtop.wl15)"] + BITLINES


def wordline_close(waves, cycle, vdd, clock, opened):
    """Time (s) from DONE rising to the open wordline falling."""
    half = vdd / 2
    done = first_crossing(waves.time, waves["v(xtop.done)"], half, True, clock, clock + SENSE_WINDOW)
    if done is None:
        raise MeasureError(f"{cycle.describe()}: done does not rise within 5 ns of the clock")

    # The wordline must close before the next rising clock edge, so the search ends there.
    close = first_crossing(waves.time, waves[f"v(xtop.wl{cycle.row})"], half, False, opened, clock + PERIOD)
    if close is None:
        raise MeasureError(f"{cycle.describe()}: wl{cycle.row} does not fall within one period of the clock")
    if close < done:
        raise MeasureError(
            f"{cycle.describe()}: wl{cycle.row} falls at {close * 1e9:.4f} ns, before done rises at {done * 1e9:.4f} ns"
        )
    return close - done


def measure_read(waves, cycle, vdd):
    """Signed split (V) of each column, wordline-to-sense delay (s) and DONE-to-close delay (s) of one read.

    SAE is one net for all 16 sense amplifiers, so every column is sampled at its crossing.
    """
    clock = clock_edge(waves, cycle, vdd)
    stop = clock + SENSE_WINDOW

    sense = first_crossing(waves.time, waves["v(xtop.sae)"], vdd / 2, True, clock, stop)
    if sense is None:
        raise MeasureError(f"{cycle.describe()}: sae does not rise within 5 ns of the clock")
    wordline = first_crossing(waves.time, waves[f"v(xtop.wl{cycle.row})"], vdd / 2, True, clock, stop)
    if wordline is None:
        raise MeasureError(f"{cycle.describe()}: wl{cycle.row} does not rise within 5 ns of the clock")

    splits = []
    for column in COLUMNS:
        difference = float(sample(waves.time, waves[f"v(xtop.bl{column})"], sense)
                           - sample(waves.time, waves[f"v(xtop.blb{column})"], sense))
        splits.append(difference if cycle.data >> column & 1 else -difference)
    return splits, sense - wordline, wordline_close(waves, cycle, vdd, clock, wordline)


def measure(waves, cycles, vdd):
    read_cycles = reads(cycles)
    if not read_cycles:
        raise SequenceError("the sequence has no read")
    for cycle in read_cycles:
        if cycle.row not in PROBED_ROWS:
            raise SequenceError(f"{cycle.describe()}: only rows 0 and 15 have probed wordlines")
    return [(cycle, *measure_read(waves, cycle, vdd)) for cycle in read_cycles]


def extreme(results, pick):
    """(split, column, cycle) of the smallest or largest split over every column and read."""
    return pick(((splits[column], column, cycle) for cycle, splits, _, _ in results for column in COLUMNS),
                key=lambda item: item[0])


def main(argv=None):
    args = parse_wave_arguments("python3 -m glowread.split", "split", argv)

    try:
        cycles = sequence(args.sequence)
        waves = read_waves(args.wavefile, VECTORS)
        results = measure(waves, cycles, args.vdd)
    except (WaveError, SequenceError, MeasureError) as error:
        print(f"split: {error}", file=sys.stderr)
        return 1

    for cycle, splits, delay, close in results:
        low = min(COLUMNS, key=lambda column: splits[column])
        high = max(COLUMNS, key=lambda column: splits[column])
        print(f"{cycle.describe()}: split {splits[low] * 1e3:.2f} mV (column {low}) to {splits[high] * 1e3:.2f} mV "
              f"(column {high}), column 15 {splits[15] * 1e3:.2f} mV, wl_to_sae {delay * 1e12:.1f} ps, "
              f"done_to_wl_close {close * 1e12:.1f} ps")
        print("  by column (mV): " + " ".join(f"{split * 1e3:.1f}" for split in splits))

    low, high = extreme(results, min), extreme(results, max)
    for word, (split, column, cycle) in (("smallest", low), ("largest", high)):
        print(f"{word} split at column {column} in {cycle.describe()}")
    print(f"split_min_mv = {low[0] * 1e3:.2f}")
    print(f"split_max_mv = {high[0] * 1e3:.2f}")
    if low[0] > 0:
        print(f"split_spread = {high[0] / low[0]:.3f}")
    print(f"done_to_wl_close_ps = {max(close for *_, close in results) * 1e12:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
