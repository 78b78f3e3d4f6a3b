"""Replica bias start-up: lead of the settled mirror gates over RWL."""

import argparse
import sys

import numpy as np

from glowread.edges import MeasureError, first_crossing, sample
from glowread.waves import WaveError, read_waves

SETTLED_V = 0.010
MIRROR_GATES = ("xcore.xtimer_rbl", "xcore.xtimer_ng")
RAMPS = ("xcore.xtimer_up", "xcore.xtimer_dn")


def settle_time(time, values, start, stop):
    """Last time in [start, stop] at which values sit more than SETTLED_V from their value at stop."""
    final = float(sample(time, values, [stop])[0])
    inside = (time >= start) & (time <= stop)
    away = np.nonzero(inside & (np.abs(values - final) > SETTLED_V))[0]
    if len(away) == 0:
        return start
    last = away[-1]
    if last + 1 >= len(time):
        return float(time[last])
    # interpolate the exit from the band between the last outside sample and the next
    t0, t1 = time[last], time[last + 1]
    v0, v1 = abs(values[last] - final), abs(values[last + 1] - final)
    if v0 == v1:
        return float(t1)
    return float(t0 + (v0 - SETTLED_V) / (v0 - v1) * (t1 - t0))


def measure(waves, vdd):
    """One entry per clock edge: lead of each mirror gate over RWL and the ramps' crossing."""
    time = waves.time
    half = vdd / 2
    edges = []
    start = time[0]
    while True:
        clock = first_crossing(time, waves["clk"], half, True, start, time[-1])
        if clock is None:
            break
        edges.append(clock)
        start = clock + 1e-9
    if not edges:
        raise MeasureError("no rising clock edge")

    results = []
    for number, clock in enumerate(edges, 1):
        window = clock + 5e-9
        rwl = first_crossing(time, waves["rwl"], half, True, clock, window)
        done = first_crossing(time, waves["done"], half, True, clock, window)
        if rwl is None or done is None:
            raise MeasureError(f"read {number}: no RWL or DONE edge within 5 ns of the clock")
        if done <= rwl:
            raise MeasureError(f"read {number}: DONE rose before RWL")
        leads = {}
        for gate in MIRROR_GATES:
            leads[gate] = rwl - settle_time(time, waves[gate], clock, done)
        cross = first_crossing(time, waves[RAMPS[0]] - waves[RAMPS[1]], 0.0, True, rwl, done)
        if cross is None:
            raise MeasureError(f"read {number}: the ramps did not cross before DONE")
        results.append({"clock": clock, "rwl": rwl, "done": done, "leads": leads,
                        "cross_v": float(sample(time, waves[RAMPS[0]], [cross])[0])})
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description="bias start-up lead")
    parser.add_argument("wavefile")
    parser.add_argument("--vdd", type=float, required=True)
    args = parser.parse_args(argv)
    try:
        waves = read_waves(args.wavefile, ["clk", "rwl", "done", *MIRROR_GATES, *RAMPS])
        results = measure(waves, args.vdd)
    except (WaveError, MeasureError) as error:
        print(f"bias: {error}", file=sys.stderr)
        return 1
    for number, result in enumerate(results, 1):
        leads = ", ".join(f"{gate.rsplit('.', 1)[1]} {lead * 1e12:.1f} ps" for gate, lead in result["leads"].items())
        print(f"read {number}: lead {leads}; RWL to DONE {(result['done'] - result['rwl']) * 1e12:.1f} ps; "
              f"crossing at {result['cross_v']:.3f} V")
    lead = min(min(result["leads"].values()) for result in results)
    print(f"lead_ps = {lead * 1e12:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
