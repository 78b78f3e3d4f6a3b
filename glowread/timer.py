"""Sense timer alone: RWL to DONE, the ramps' crossing, the ratio k and the ramp capacitances."""

import argparse
import sys

import numpy as np

from glowread.edges import MeasureError, first_crossing, sample
from glowread.waves import WaveError, read_waves

RAMP_CURRENT = "@n.xtimer.xsrcup.nsg13_lv_pmos[ids]"
SINK_CURRENT = "@n.xtimer.xsinkdn.nsg13_lv_nmos[ids]"
RAMPS = ("xtimer.up", "xtimer.dn")
CELL_CURRENT = "i(vcellbl)"
VECTORS = ["rwl", "done", *RAMPS, RAMP_CURRENT, SINK_CURRENT, CELL_CURRENT]


def charge(time, current, start, stop):
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 2:
        raise MeasureError("too few samples on the ramp")
    return float(np.trapezoid(np.abs(current[inside]), time[inside]))


def ramp_capacitance(time, current, ramp, start, stop):
    """Charge delivered by the ramp's source between start and stop over the ramp's swing."""
    swing = abs(float(sample(time, ramp, [stop])[0] - sample(time, ramp, [start])[0]))
    if swing <= 0:
        raise MeasureError("the ramp did not move")
    return charge(time, current, start, stop) / swing


def measure(waves, vdd):
    time = waves.time
    half = vdd / 2
    rwl = first_crossing(time, waves["rwl"], half, True, time[0], time[-1])
    if rwl is None:
        raise MeasureError("RWL does not rise")
    done = first_crossing(time, waves["done"], half, True, rwl, time[-1])
    if done is None:
        raise MeasureError("DONE does not rise after RWL")
    up, down = waves[RAMPS[0]], waves[RAMPS[1]]
    cross = first_crossing(time, up - down, 0.0, True, rwl, done)
    if cross is None:
        raise MeasureError("the ramps did not cross before DONE")
    cell = charge(time, waves[CELL_CURRENT], rwl, cross)
    if cell <= 0:
        raise MeasureError("no cell current")
    return {
        "rwl_to_done": done - rwl,
        "cross_to_done": done - cross,
        "cross_v": float(sample(time, up, [cross])[0]),
        "k_up": charge(time, waves[RAMP_CURRENT], rwl, cross) / cell,
        "k_dn": charge(time, waves[SINK_CURRENT], rwl, cross) / cell,
        "up": ramp_capacitance(time, waves[RAMP_CURRENT], up, rwl, cross),
        "down": ramp_capacitance(time, waves[SINK_CURRENT], down, rwl, cross),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="sense timer alone")
    parser.add_argument("wavefile")
    parser.add_argument("--vdd", type=float, required=True)
    args = parser.parse_args(argv)
    try:
        result = measure(read_waves(args.wavefile, VECTORS), args.vdd)
    except (WaveError, MeasureError) as error:
        print(f"timer: {error}", file=sys.stderr)
        return 1
    print(f"rwl_to_done_ps = {result['rwl_to_done'] * 1e12:.2f}")
    print(f"cross_to_done_ps = {result['cross_to_done'] * 1e12:.2f}")
    print(f"cross_v = {result['cross_v']:.4f}")
    print(f"k_ratio = {result['k_up']:.4f}")
    print(f"k_sink_ratio = {result['k_dn']:.4f}")
    print(f"ramp_up_ff = {result['up'] * 1e15:.2f}")
    print(f"ramp_dn_ff = {result['down'] * 1e15:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
