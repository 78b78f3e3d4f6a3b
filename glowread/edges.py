"""Threshold crossings and sampling on piecewise-linear waveforms."""

import numpy as np


class MeasureError(RuntimeError):
    pass


def crossings(time, values, level, rising, start, stop):
    """Interpolated times in [start, stop] where values cross level in one direction."""
    low = max(int(np.searchsorted(time, start)) - 1, 0)
    high = min(int(np.searchsorted(time, stop)) + 1, len(time))
    t = time[low:high]
    v = values[low:high]

    before, after = v[:-1], v[1:]
    if rising:
        hits = np.nonzero((before < level) & (after >= level))[0]
    else:
        hits = np.nonzero((before > level) & (after <= level))[0]

    fraction = (level - before[hits]) / (after[hits] - before[hits])
    found = t[hits] + fraction * (t[hits + 1] - t[hits])
    return found[(found >= start) & (found <= stop)]


def first_crossing(time, values, level, rising, start, stop):
    found = crossings(time, values, level, rising, start, stop)
    return float(found[0]) if len(found) else None


def sample(time, values, at):
    """Linear interpolation at the given times, which must lie inside the record."""
    at = np.asarray(at, dtype=float)
    if at.size and (at.min() < time[0] or at.max() > time[-1]):
        raise MeasureError(
            f"sample at {at.min():.4e}..{at.max():.4e} s is outside the record "
            f"{time[0]:.4e}..{time[-1]:.4e} s"
        )
    return np.interp(at, time, values)
