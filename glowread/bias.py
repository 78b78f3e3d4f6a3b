"""Replica bias start-up: lead of the settled mirror gates over RWL, the ratio k and the ramp capacitances."""

import argparse
import sys

import numpy as np

from glowread.edges import MeasureError, first_crossing, sample
from glowread.waves import WaveError, read_waves

SETTLED_V = 0.010
MIRROR_GATES = ("xcore.xtimer.rbl", "xcore.xtimer.ng")
RAMP_CURRENTS = ("@n.xcore.xtimer.xsrcup1.nsg13_lv_pmos[ids]", "@n.xcore.xtimer.xsrcup2.nsg13_lv_pmos[ids]")
SINK_CURRENTS = ("@n.xcore.xtimer.xsinkdn1.nsg13_lv_nmos[ids]", "@n.xcore.xtimer.xsinkdn2.nsg13_lv_nmos[ids]")
RAMPS = ("xcore.xtimer.up", "xcore.xtimer.dn")
CELL_CURRENT = "i(vcellbl)"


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


def ramp_capacitance(time, charge_currents, ramp, start, stop):
    """Charge delivered by the ramp's sources between start and stop over the ramp's swing."""
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 2:
        raise MeasureError("too few samples on the ramp")
    charge = sum(np.trapezoid(np.abs(current[inside]), time[inside]) for current in charge_currents)
    swing = abs(float(sample(time, ramp, [stop])[0] - sample(time, ramp, [start])[0]))
    if swing <= 0:
        raise MeasureError("the ramp did not move")
    return charge / swing


def measure(waves, vdd):
    """One entry per clock edge: lead of each mirror gate over RWL, and k over the ramp."""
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
        inside = (time >= rwl) & (time <= done)
        if inside.sum() < 2:
            raise MeasureError(f"read {number}: too few samples between RWL and DONE")
        ramp = sum(np.trapezoid(np.abs(waves[unit][inside]), time[inside]) for unit in RAMP_CURRENTS)
        cell = np.trapezoid(np.abs(waves[CELL_CURRENT][inside]), time[inside])
        if cell <= 0:
            raise MeasureError(f"read {number}: no cell current")
        cross = first_crossing(time, waves[RAMPS[0]] - waves[RAMPS[1]], 0.0, True, rwl, done)
        if cross is None:
            raise MeasureError(f"read {number}: the ramps did not cross before DONE")
        up = ramp_capacitance(time, [waves[unit] for unit in RAMP_CURRENTS], waves[RAMPS[0]], rwl, cross)
        down = ramp_capacitance(time, [waves[unit] for unit in SINK_CURRENTS], waves[RAMPS[1]], rwl, cross)
        results.append({"clock": clock, "rwl": rwl, "done": done, "leads": leads, "k": ramp / cell,
                        "up": up, "down": down, "cross_v": float(sample(time, waves[RAMPS[0]], [cross])[0])})
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description="bias start-up lead and ramp ratio k")
    parser.add_argument("wavefile")
    parser.add_argument("--vdd", type=float, required=True)
    args = parser.parse_args(argv)
    try:
        waves = read_waves(args.wavefile, ["clk", "rwl", "done", *MIRROR_GATES, *RAMP_CURRENTS, *SINK_CURRENTS, *RAMPS, CELL_CURRENT])
        results = measure(waves, args.vdd)
    except (WaveError, MeasureError) as error:
        print(f"bias: {error}", file=sys.stderr)
        return 1
    for number, result in enumerate(results, 1):
        leads = ", ".join(f"{gate.rsplit('.', 1)[1]} {lead * 1e12:.1f} ps" for gate, lead in result["leads"].items())
        print(f"read {number}: lead {leads}; RWL to DONE {(result['done'] - result['rwl']) * 1e12:.1f} ps; k {result['k']:.3f}; "
              f"ramps {result['up'] * 1e15:.1f} and {result['down'] * 1e15:.1f} fF, crossing at {result['cross_v']:.3f} V")
    lead = min(min(result["leads"].values()) for result in results)
    k = [result["k"] for result in results]
    print(f"lead_ps = {lead * 1e12:.1f}")
    print(f"k_ratio = {min(k):.3f}")
    print(f"ramp_up_ff = {min(result['up'] for result in results) * 1e15:.2f}")
    print(f"ramp_dn_ff = {min(result['down'] for result in results) * 1e15:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
