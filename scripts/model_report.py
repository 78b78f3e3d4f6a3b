#!/usr/bin/env python3
"""Split and read-failure figures of the model bench over the five corners of a signoff build folder."""

import argparse
import json
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from glowread.model import ModelError, worst  # noqa: E402

CORNERS = {"tt": "tt", "ss_cold": "ss", "ff_hot": "ff", "sf_cold": "sf", "fs_hot": "fs"}
CORNER_TEMPS = {"tt": 27, "ss_cold": -40, "ff_hot": 125, "sf_cold": -40, "fs_hot": 125}
FIGURES = ("split_model_mv", "split_chain_mv", "split_slice_mv")
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S*)\s*$")
POINT_KEYS = ("vdd", "temp", "log10_p_frame", "split_mv", "split_chain_mv")


class ReportError(ValueError):
    pass


def read(path):
    try:
        return path.read_text()
    except OSError as error:
        raise ReportError(f"{path}: {error.strerror or error}") from None


def bench_figures(path):
    """The bench's `name = number` lines; the other lines it prints are words and are left alone."""
    found = {}
    for number, line in enumerate(read(path).splitlines(), 1):
        match = FIGURE.match(line)
        if not match:
            continue
        name, value = match.groups()
        try:
            found[name] = float(value)
        except ValueError:
            raise ReportError(f"{path}:{number}: {name} has no numeric value ({value!r})") from None
        if not math.isfinite(found[name]):
            raise ReportError(f"{path}:{number}: {name} is {value}")
    for name in FIGURES:
        if name not in found:
            raise ReportError(f"{path}: no {name}")
    return found


def grid_points(path, process):
    """Grid points of one corner from model_grid.json, which holds the model's result with its grid."""
    try:
        data = json.loads(read(path), parse_constant=lambda constant: math.nan)
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise ReportError(f"{path} is not valid JSON: {error}") from None

    # The model bench keeps the model's result under "result", beside its parameters.
    if isinstance(data, dict) and isinstance(data.get("result"), dict):
        data = data["result"]
    if not isinstance(data, dict) or not isinstance(data.get("grid"), list) or not data["grid"]:
        raise ReportError(f"{path}: no grid of points")

    points = []
    for index, point in enumerate(data["grid"]):
        if not isinstance(point, dict):
            raise ReportError(f"{path}: grid point {index} is not an object")
        for key in POINT_KEYS:
            value = point.get(key)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ReportError(f"{path}: grid point {index} has no finite {key} ({value!r})")
        if point.get("process", process) != process:
            raise ReportError(f"{path}: grid point {index} is {point['process']}, the corner's process is {process}")
        points.append({"process": process, "vdd": float(point["vdd"]), "temp": float(point["temp"]),
                       "log10_p_frame": float(point["log10_p_frame"]), "p_frame": 10 ** point["log10_p_frame"],
                       "split_mv": float(point["split_mv"]), "split_chain_mv": float(point["split_chain_mv"])})
    return points


def collect(build):
    folder = Path(build) / "spec" / "model"
    corners = {}
    for corner, process in CORNERS.items():
        place = folder / corner
        if not place.is_dir():
            raise ReportError(f"{place}: no model run at corner {corner}")
        corners[corner] = {"process": process, **bench_figures(place / "command.log"),
                           "grid": grid_points(place / "model_grid.json", process)}
    return corners


def summary(corners):
    model = [figures["split_model_mv"] for figures in corners.values()]
    chain = [figures["split_chain_mv"] for figures in corners.values()]
    if min(model + chain) <= 0:
        raise ReportError("a split is not positive, so its spread has no meaning")
    try:
        found = worst([point for figures in corners.values() for point in figures["grid"]])
        for figures in corners.values():
            figures["worst"] = worst(figures["grid"])
    except ModelError as error:
        raise ReportError(str(error)) from None
    found["corner"] = next(corner for corner, process in CORNERS.items() if process == found["process"])
    # the same spreads over every point of the supply and temperature grids
    grid = [point for figures in corners.values() for point in figures["grid"]]
    grid_model = [point["split_mv"] for point in grid]
    grid_chain = [point["split_chain_mv"] for point in grid]
    if min(grid_model + grid_chain) <= 0:
        raise ReportError("a grid split is not positive, so its spread has no meaning")
    return {"split_model_spread": max(model) / min(model), "split_chain_spread": max(chain) / min(chain),
            "grid_model_spread": max(grid_model) / min(grid_model),
            "grid_chain_spread": max(grid_chain) / min(grid_chain), "worst": found}


def report_lines(corners, overall):
    lines = ["| corner | model split (mV) | chain split (mV) | slice split (mV) | worst log10 p_frame | at |",
             "| --- | --- | --- | --- | --- | --- |"]
    for corner, figures in corners.items():
        found = figures["worst"]
        lines.append(f"| {corner} | {figures['split_model_mv']:.2f} | {figures['split_chain_mv']:.2f} | "
                     f"{figures['split_slice_mv']:.2f} | {found['log10_p_frame']:.2f} | "
                     f"{found['vdd']:g} V {found['temp']:g} C |")
    found = overall["worst"]
    lines += [
        "",
        f"split_model_spread = {overall['split_model_spread']:.4f}",
        f"split_chain_spread = {overall['split_chain_spread']:.4f}",
        f"grid_model_spread = {overall['grid_model_spread']:.4f}",
        f"grid_chain_spread = {overall['grid_chain_spread']:.4f}",
        f"p_frame_worst_log10 = {found['log10_p_frame']:.3f}",
        f"worst p_frame at {found['corner']} ({found['process']}) {found['vdd']:g} V {found['temp']:g} C",
    ]
    return lines


def plot(corners, folder):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    import numpy as np

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    # log10 p_frame over supply and temperature, one panel a process
    points = [point for figures in corners.values() for point in figures["grid"]]
    supplies = sorted({point["vdd"] for point in points})
    temps = sorted({point["temp"] for point in points})
    low = min(point["log10_p_frame"] for point in points)
    high = max(point["log10_p_frame"] for point in points)
    figure, axes = plt.subplots(1, len(corners), figsize=(2 * len(corners) + 1.2, 2.6), sharey=True,
                                layout="constrained")
    for axis, (corner, figures) in zip(axes, corners.items()):
        values = np.full((len(supplies), len(temps)), np.nan)
        for point in figures["grid"]:
            values[supplies.index(point["vdd"]), temps.index(point["temp"])] = point["log10_p_frame"]
        image = axis.imshow(values, origin="lower", cmap="viridis", vmin=low, vmax=high, aspect="auto")
        for row, column in zip(*np.nonzero(np.isfinite(values))):
            shade = "k" if values[row, column] > (low + high) / 2 else "w"
            axis.text(column, row, f"{values[row, column]:.1f}", ha="center", va="center", fontsize=7, color=shade)
        axis.set_title(f"{corner} ({figures['process']})", fontsize=9)
        axis.set_xticks(range(len(temps)), [f"{temp:g}" for temp in temps], fontsize=7)
        axis.set_xlabel("temp (C)", fontsize=8)
    axes[0].set_yticks(range(len(supplies)), [f"{vdd:g}" for vdd in supplies], fontsize=7)
    axes[0].set_ylabel("VDD (V)", fontsize=8)
    figure.colorbar(image, ax=axes, label="log10 p_frame", shrink=0.9)
    figure.savefig(folder / "model_p_frame.png", dpi=100)
    plt.close(figure)

    # split over temperature at each process and supply, replica timer
    # against inverter chain; the corners' transistor slices as crosses
    figure, axes = plt.subplots(1, 2, figsize=(8, 3), sharey=True)
    for axis, key, title in ((axes[0], "split_mv", "replica timer (model)"),
                             (axes[1], "split_chain_mv", "inverter chain (model)")):
        for index, (name, figures) in enumerate(corners.items()):
            for supply, style in zip(supplies, (":", "-", "--")):
                line = sorted((point["temp"], point[key]) for point in figures["grid"] if point["vdd"] == supply)
                axis.plot([temp for temp, _ in line], [split for _, split in line], style, color=f"C{index}",
                          label=f"{figures['process']} {supply:g} V")
        axis.set_title(title, fontsize=9)
        axis.set_xlabel("temp (C)")
        axis.set_xticks(temps)
        axis.grid(alpha=0.3)
    for index, (name, figures) in enumerate(corners.items()):
        axes[0].plot([CORNER_TEMPS[name]], [figures["split_slice_mv"]], "x", color=f"C{index}")
    axes[0].set_ylabel("split at SAE (mV)")
    axes[1].legend(fontsize=6, ncol=3, loc="upper right")
    figure.tight_layout()
    figure.savefig(folder / "model_split.png", dpi=100)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("build", nargs="?", default="build/signoff/glowread", help="signoff build folder")
    parser.add_argument("--plot", metavar="DIR", help="write model_p_frame.png and model_split.png there")
    args = parser.parse_args(argv)

    try:
        corners = collect(args.build)
        overall = summary(corners)
    except ReportError as error:
        print(f"model_report: {error}", file=sys.stderr)
        return 1
    print("\n".join(report_lines(corners, overall)))

    if args.plot:
        try:
            plot(corners, args.plot)
        except ImportError as error:
            print(f"model_report: --plot needs matplotlib ({error})", file=sys.stderr)
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
