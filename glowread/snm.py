"""Read static noise margin from one half-cell transfer curve (butterfly method)."""

import argparse
import math
import sys
from pathlib import Path

import numpy as np


class SnmError(ValueError):
    pass


def read_transfer(path):
    path = Path(path)
    try:
        lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    except OSError as error:
        raise SnmError(f"cannot read {path}: {error.strerror}") from None
    if len(lines) < 3:
        raise SnmError(f"{path}: too few rows for a transfer curve")
    if len(lines[0]) != 2 or lines[0][0].lower() != "v-sweep":
        raise SnmError(f"{path}: expected a header 'v-sweep v(out)', found {' '.join(lines[0])!r}")
    try:
        table = np.array([[float(field) for field in row] for row in lines[1:]])
    except ValueError:
        raise SnmError(f"{path}: a row is not two numbers") from None
    if table.ndim != 2 or table.shape[1] != 2 or not np.all(np.isfinite(table)):
        raise SnmError(f"{path}: a row is not two finite numbers")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise SnmError(f"{path}: the sweep is not increasing")
    return table[:, 0], table[:, 1]


def static_noise_margin(vin, vout, vout_mirror=None):
    """Side of the largest square in the smaller lobe of the butterfly.

    Curve A is (vin, vout); curve B is the other half's curve mirrored about y = x,
    (vout_mirror, vin). Both are rotated by 45 degrees, where a square's diagonal
    becomes the vertical gap between the curves.
    """
    vin = np.asarray(vin, dtype=float)
    vout = np.asarray(vout, dtype=float)
    other = vout if vout_mirror is None else np.asarray(vout_mirror, dtype=float)
    if np.any(np.diff(vout) > 1e-6) or np.any(np.diff(other) > 1e-6):
        raise SnmError("a transfer curve rises: not an inverting half cell")

    root2 = math.sqrt(2.0)
    ua, va = (vin - vout) / root2, (vin + vout) / root2
    ub, vb = (other - vin) / root2, (other + vin) / root2

    # both u are increasing along the sweep for falling curves
    order_b = np.argsort(ub)
    low, high = max(ua.min(), ub.min()), min(ua.max(), ub.max())
    grid = np.linspace(low, high, 4001)
    gap = np.interp(grid, ua, va) - np.interp(grid, ub[order_b], vb[order_b])
    lobe = min(gap.max(), -gap.min())
    # a bistable butterfly closes at both stable points; a monostable one leaves
    # its ends open, with the widest gap at the edge of the sweep
    if lobe <= 0 or max(abs(gap[0]), abs(gap[-1])) > 0.25 * lobe:
        raise SnmError("the butterfly's lobes are not closed: the cell is not bistable")
    return lobe / root2


def main(argv=None):
    parser = argparse.ArgumentParser(description="read SNM from a half-cell transfer curve")
    parser.add_argument("wavefile")
    args = parser.parse_args(argv)
    try:
        vin, vout = read_transfer(args.wavefile)
        snm = static_noise_margin(vin, vout)
    except SnmError as error:
        print(f"snm: {error}", file=sys.stderr)
        return 1
    print(f"rsnm_mv = {snm * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
