#!/usr/bin/env python3
"""Read-write sequence of the whole top level, as two decks run side by side."""

import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from glowread import rw  # noqa: E402
from glowread.bench import environment  # noqa: E402
from glowread.edges import MeasureError  # noqa: E402
from glowread.sequence import BITS, SequenceError, end_time, initial_dout, sequence  # noqa: E402
from glowread.waves import WaveError, read_waves  # noqa: E402

HALVES = ("rw_checkerboard", "rw_inverse")

VECTORS = " ".join(["v(clk)"] + [f"v(dout{bit})" for bit in range(BITS)])

DECK = """\
glowread read-write sequence, {half}
.include {header}
.include {netlist}
.include {stdcells}
.include {root}/benches/{half}_stimulus.inc
.include {root}/benches/pins.inc
.include {root}/spice/array.spice
.include {root}/spice/column.spice
.include {root}/spice/glowread.spice

* KLU, the trapezoidal rule with steps of up to 200 ps and noopiter, as in split.sp
.option klu method=trap noopiter
.tran 20p {stop_ns:g}n 0 200p
.control
set num_threads=1
save {vectors}
run
set wr_singlescale
set wr_vecnames
wrdata {half}.txt {vectors}
.endc
.end
"""

# lines of an ngspice log that void its run
FATAL = re.compile(r"^\s*(error|fatal)\b|timestep too small|aborted|no such vector", re.I)


class RunError(RuntimeError):
    pass


def start(folder, half, header, netlist, root):
    stdcells = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    deck = folder / f"{half}.sp"
    deck.write_text(DECK.format(
        half=half, header=header, netlist=netlist, stdcells=stdcells, root=root,
        stop_ns=round(end_time(sequence(half)) * 1e9, 3), vectors=VECTORS,
    ))
    log = open(folder / f"{half}.log", "w")
    process = subprocess.Popen(["ngspice", "-b", str(deck)], cwd=folder, stdout=log, stderr=subprocess.STDOUT, text=True)
    return process, log


def finish(folder, half, process, log):
    code = process.wait()
    log.close()
    path = folder / f"{half}.log"
    if code != 0:
        raise RunError(f"ngspice exited {code} on {half}; see {path}")
    for line in path.read_text().splitlines():
        if FATAL.search(line):
            raise RunError(f"{half}: {line.strip()}; see {path}")


def evaluate(folder, half, vdd, report):
    """Error count and access times (s, by cycle) of one half."""
    cycles = sequence(half)
    waves = read_waves(folder / f"{half}.txt", ["v(clk)"] + [rw.dout(bit) for bit in range(BITS)])

    # The second half starts with DOUT holding the first half's last read, which the whole
    # sequence checks through the inverse writes, so its hold check starts at once.
    held = initial_dout(cycles) if half == HALVES[1] else None
    errors = rw.count_errors(waves, cycles, vdd, lambda line: report(f"{half} {line}"), held)
    return errors, cycles, waves


def main():
    given = environment("rw")
    if given is None:
        return 2
    folder, header, netlist, vdd = given
    root = Path(__file__).resolve().parent.parent

    runs = [(half, *start(folder, half, header, netlist, root)) for half in HALVES]
    failures = []
    for half, process, log in runs:
        try:
            finish(folder, half, process, log)
        except RunError as error:
            failures.append(str(error))
    if failures:
        for failure in failures:
            print(f"rw: {failure}", file=sys.stderr)
        return 1

    errors = 0
    timed = []
    try:
        for half in HALVES:
            count, cycles, waves = evaluate(folder, half, vdd, print)
            errors += count
            timed.append((half, cycles, waves))
    except (WaveError, SequenceError, MeasureError) as error:
        print(f"rw: {error}", file=sys.stderr)
        return 1
    print(f"errors = {errors}")

    access = []
    for half, cycles, waves in timed:
        try:
            times = rw.access_times(waves, cycles, vdd)
        except MeasureError as error:
            print(f"rw: rejected, {half} {error}", file=sys.stderr)
            return 1
        if not times:
            print(f"rw: {half} has no timed read", file=sys.stderr)
            return 1
        for cycle in cycles:
            if cycle.index in times:
                print(f"{half} {cycle.describe()}: access {times[cycle.index] * 1e9:.4f} ns")
        access += times.values()
    print(f"access_ns = {max(access) * 1e9:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
