#!/usr/bin/env python3
"""Access time, offset, read butterfly and timing figures of the datasheet, from a signoff build folder."""

import argparse
import csv
import math
import re
import statistics
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))

from glowread.sequence import t_input, t_rise  # noqa: E402
from glowread.snm import SnmError, read_transfer, static_noise_margin  # noqa: E402
from model_inputs import InputError, log_figures, sample_figure, sample_folders, values_row  # noqa: E402

GENERATOR = "scripts/datasheet_plots.py"
LIMITS = ROOT / "signoff" / "glowread.limits.toml"
SNM_RUN = re.compile(r"^(?P<corner>\w+?)_temp_(?P<temp>-?\d+(?:\.\d+)?)_vdd_(?P<vdd>\d+(?:\.\d+)?)$")
DESIGN_PATHS = ("spice", "benches", "signoff", "glowread")

# post.log prints the margin to 0.01 mV
SNM_AGREEMENT_MV = 0.01

FIGURE_SIZE = (5.6, 3.9)
DPI = 90


class PlotError(ValueError):
    pass


def specification(path=LIMITS):
    """Corner names in their order and the access-time limit in ns, from the locked limits file."""
    try:
        limits = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise PlotError(f"{path}: {error}") from None
    corners = [corner.get("name") for corner in limits.get("corner", [])]
    if not corners or not all(isinstance(name, str) for name in corners):
        raise PlotError(f"{path}: no named corners")
    rows = [row for row in limits.get("spec", []) if row.get("name") == "access_time"]
    if len(rows) != 1 or rows[0].get("unit") != "ns" or not isinstance(rows[0].get("max"), (int, float)):
        raise PlotError(f"{path}: no single access_time row with a max in ns")
    return corners, float(rows[0]["max"])


def corner_values(spec, row, unit, corners):
    """One value of a row at each corner from spec/values.csv, in the corners' order."""
    path = spec / "values.csv"
    try:
        with path.open(newline="") as handle:
            lines = [line for line in csv.DictReader(handle) if line.get("row") == row]
    except OSError as error:
        raise PlotError(f"{path}: {error.strerror or error}") from None

    found = {}
    for line in lines:
        where = line.get("where")
        if where not in corners:
            raise PlotError(f"{path}: row {row} at {where!r}, which is not a corner of {', '.join(corners)}")
        if where in found:
            raise PlotError(f"{path}: row {row} appears twice at {where}")
        try:
            value = float(line["value"])
        except (TypeError, ValueError):
            raise PlotError(f"{path}: row {row} at {where} has no numeric value ({line.get('value')!r})") from None
        if not math.isfinite(value) or value <= 0 or line.get("unit") != unit:
            raise PlotError(f"{path}: row {row} at {where} is {value} {line.get('unit')!r}, "
                            f"not a positive value in {unit}")
        found[where] = value

    missing = [corner for corner in corners if corner not in found]
    if missing:
        raise PlotError(f"{path}: row {row} has no value at {', '.join(missing)}")
    return {corner: found[corner] for corner in corners}


def worst_corner(values, corners):
    """The corner with the largest value; a tie goes to the earlier corner of the limits file."""
    return max(corners, key=lambda corner: (values[corner], -corners.index(corner)))


def offset_samples(spec):
    """offset_mv of every tt sample, checked against signoff's own sigma where values.csv has it."""
    folders = sample_folders(spec / "offset")
    if not folders:
        raise PlotError(f"{spec / 'offset'} holds no tt samples")
    offsets = sample_figure(folders, "command.log", "offset_mv")
    judged = values_row(spec, "offset_sigma", "mV")
    if judged is not None and not math.isclose(judged, statistics.stdev(offsets), rel_tol=1e-6):
        raise PlotError(f"offset sigma of the samples is {statistics.stdev(offsets):.6f} mV, "
                        f"values.csv has {judged:.6f} mV")
    return offsets


def snm_runs(spec, corners):
    """Every run of the snm bench: corner, temperature, supply, margin and its transfer curve."""
    bench = spec / "snm"
    runs = []
    if bench.is_dir():
        for folder in sorted(bench.iterdir()):
            match = SNM_RUN.match(folder.name)
            if not match or not folder.is_dir():
                continue
            if match["corner"] not in corners:
                raise PlotError(f"{folder}: {match['corner']} is not a corner of {', '.join(corners)}")
            figures = log_figures(folder / "post.log")
            if "rsnm_mv" not in figures:
                raise PlotError(f"{folder / 'post.log'}: no rsnm_mv")
            vin, vout = read_transfer(folder / "snm.txt")
            margin = static_noise_margin(vin, vout) * 1e3
            if abs(margin - figures["rsnm_mv"]) > SNM_AGREEMENT_MV:
                raise PlotError(f"{folder}: snm.txt gives {margin:.3f} mV, post.log has {figures['rsnm_mv']} mV")
            runs.append({"corner": match["corner"], "temp": float(match["temp"]), "vdd": float(match["vdd"]),
                         "rsnm_mv": figures["rsnm_mv"], "vin": vin, "vout": vout, "folder": folder})
    if not runs:
        raise PlotError(f"{bench} holds no snm runs")
    missing = [corner for corner in corners if corner not in {run["corner"] for run in runs}]
    if missing:
        raise PlotError(f"{bench}: no snm run at {', '.join(missing)}")
    return runs


def worst_snm(runs, corners):
    """The run with the smallest margin; a tie goes to the earlier corner, then the colder run."""
    return min(runs, key=lambda run: (run["rsnm_mv"], corners.index(run["corner"]), run["temp"]))


def largest_square(vin, vout):
    """Lower-left corner and side of the largest square in the butterfly's smaller lobe.

    This repeats the rotation of glowread.snm.static_noise_margin, where the
    square's diagonal is the vertical gap between the curve and its mirror.
    """
    root2 = math.sqrt(2.0)
    ua, va = (vin - vout) / root2, (vin + vout) / root2
    ub, vb = (vout - vin) / root2, (vout + vin) / root2
    order = np.argsort(ub)
    grid = np.linspace(max(ua.min(), ub.min()), min(ua.max(), ub.max()), 4001)
    upper = np.interp(grid, ua, va)
    lower = np.interp(grid, ub[order], vb[order])
    gap = upper - lower
    index = int(np.argmax(gap)) if gap.max() <= -gap.min() else int(np.argmin(gap))

    # the diagonal's ends, rotated back; the square is axis-aligned between them
    u = grid[index]
    ends = [((u + v) / root2, (v - u) / root2) for v in (upper[index], lower[index])]
    side = abs(gap[index]) / root2
    return min(x for x, _ in ends), min(y for _, y in ends), side


def timing():
    """Set-up and hold of the inputs as every bench applies them, in ns."""
    return (t_rise(1) - t_input(1)) * 1e9, (t_input(2) - t_rise(1)) * 1e9


def run_label(build, source):
    """The run named in every figure: the given source, or the commit of the folder's checkout."""
    if source:
        return source
    try:
        commit = subprocess.run(["git", "-C", str(build), "rev-parse", "--short", "HEAD"], capture_output=True,
                                text=True, check=True).stdout.strip()
        changed = subprocess.run(["git", "-C", str(build), "status", "--porcelain", "--untracked-files=no",
                                  "--", *(f":/{path}" for path in DESIGN_PATHS)],
                                 capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        raise PlotError(f"cannot tell the commit of {build}; give --source") from None
    return f"commit {commit}" + " with uncommitted changes" * bool(changed)


def collect(build):
    build = Path(build)
    spec = build / "spec"
    if not spec.is_dir():
        raise PlotError(f"{build}: no spec folder, so not a signoff build folder")
    corners, access_limit = specification()
    access = corner_values(spec, "access_time", "ns", corners)
    offsets = offset_samples(spec)
    runs = snm_runs(spec, corners)
    setup, hold = timing()
    return {"corners": corners, "access": access, "access_limit": access_limit,
            "access_worst": worst_corner(access, corners), "offsets": offsets,
            "snm_worst": worst_snm(runs, corners), "snm_runs": len(runs), "setup_ns": setup, "hold_ns": hold}


def report_lines(data):
    worst = data["access_worst"]
    typical = data["corners"][0]
    snm = data["snm_worst"]
    lines = [f"access_ns {corner} = {value:.3f}" for corner, value in data["access"].items()]
    lines += [
        f"access_worst_ns = {data['access'][worst]:.3f} at {worst} (limit {data['access_limit']:g})",
        f"offset_samples = {len(data['offsets'])}",
        f"offset_mean_mv = {statistics.fmean(data['offsets']):.3f}",
        f"offset_sigma_mv = {statistics.stdev(data['offsets']):.3f}",
        f"rsnm_worst_mv = {snm['rsnm_mv']:.2f} at {snm['corner']} {snm['temp']:g} C {snm['vdd']:g} V "
        f"(of {data['snm_runs']} runs)",
        "",
        "| parameter | min | typ | max | source |",
        "| --- | --- | --- | --- | --- |",
        f"| set-up of A, WE, STBY, DIN to the rising clock edge | {data['setup_ns']:g} ns | | | "
        "as every bench applies it |",
        f"| hold of A, WE, STBY, DIN after the rising clock edge | {data['hold_ns']:g} ns | | | "
        "as every bench applies it |",
        f"| access time, rising clock edge to DOUT | | {data['access'][typical]:.2f} ns ({typical}) | "
        f"{data['access'][worst]:.2f} ns ({worst}), limit {data['access_limit']:g} ns | "
        "transistors, extracted core |",
    ]
    return lines


# plots

def figure_of(plt, title):
    figure, axis = plt.subplots(figsize=FIGURE_SIZE, layout="constrained")
    axis.set_title(title, fontsize=10)
    axis.tick_params(labelsize=8)
    return figure, axis


def save(plt, figure, path, label, note=""):
    text = f"generated by {GENERATOR} from {label}{note}"
    figure.text(0.01, 0.005, text, fontsize=6, color="0.4", ha="left", va="bottom")
    figure.get_layout_engine().set(rect=(0, 0.04, 1, 0.96))
    figure.savefig(path, dpi=DPI, metadata={"Software": GENERATOR, "Description": text})
    plt.close(figure)


def plot_access(plt, data, path, label):
    corners, access = data["corners"], data["access"]
    worst = data["access_worst"]
    figure, axis = figure_of(plt, "access time, rising clock edge to DOUT")
    colors = ["C3" if corner == worst else "C0" for corner in corners]
    bars = axis.bar(corners, [access[corner] for corner in corners], color=colors, width=0.6)
    axis.bar_label(bars, [f"{access[corner]:.2f}" for corner in corners], fontsize=8, padding=2)
    axis.axhline(data["access_limit"], color="k", linestyle="--", linewidth=1)
    axis.text(len(corners) - 0.5, data["access_limit"], f"limit {data['access_limit']:g} ns", fontsize=8,
              ha="right", va="bottom")
    axis.set_ylim(0, data["access_limit"] * 1.15)
    axis.set_ylabel("access time (ns)", fontsize=9)
    save(plt, figure, path, label)


def plot_offset(plt, data, path, label):
    from matplotlib.ticker import MaxNLocator

    offsets = np.array(data["offsets"])
    mean, sigma = statistics.fmean(offsets), statistics.stdev(offsets)
    figure, axis = figure_of(plt, f"sense-amplifier offset, tt, {len(offsets)} mismatch samples")
    axis.hist(offsets, bins=10, color="C0", edgecolor="white")

    # normal density of the same mean and sigma, scaled to the counts
    span = max(abs(offsets - mean).max(), 3 * sigma)
    grid = np.linspace(mean - span, mean + span, 200)
    width = (offsets.max() - offsets.min()) / 10 or 1.0
    density = len(offsets) * width / (sigma * math.sqrt(2 * math.pi)) * np.exp(-0.5 * ((grid - mean) / sigma) ** 2)
    axis.plot(grid, density, color="C1", linewidth=1.2, label=f"mean {mean:.2f} mV\nsigma {sigma:.2f} mV")
    axis.axvline(mean, color="C1", linestyle=":", linewidth=1)
    axis.set_xlabel("input offset (mV)", fontsize=9)
    axis.set_ylabel("samples", fontsize=9)
    axis.yaxis.set_major_locator(MaxNLocator(integer=True))
    axis.legend(fontsize=8, loc="upper right")
    save(plt, figure, path, label)


def plot_butterfly(plt, data, path, label):
    import matplotlib.patches as patches

    run = data["snm_worst"]
    vin, vout = run["vin"], run["vout"]
    title = (f"read butterfly, {run['corner']} {run['temp']:g} C {run['vdd']:g} V, "
             f"RSNM {run['rsnm_mv']:.1f} mV")
    figure, axis = figure_of(plt, title)
    axis.plot(vin, vout, color="C0", linewidth=1.2, label="half cell")
    axis.plot(vout, vin, color="C1", linewidth=1.2, label="mirror")
    x, y, side = largest_square(vin, vout)
    axis.add_patch(patches.Rectangle((x, y), side, side, fill=False, edgecolor="C3", linewidth=1.2,
                                     label=f"largest square, {side * 1e3:.1f} mV"))
    top = max(vin.max(), vout.max())
    axis.set_xlim(0, top)
    axis.set_ylim(0, top)
    axis.set_aspect("equal")
    axis.set_xlabel("input (V)", fontsize=9)
    axis.set_ylabel("output (V)", fontsize=9)
    axis.legend(fontsize=7, loc="upper right")
    save(plt, figure, path, label)


def plot_timing(plt, data, path, label):
    setup, hold = data["setup_ns"], data["hold_ns"]
    worst = data["access_worst"]
    access = data["access"][worst]
    high = 5.0
    start, end = -setup - 1.5, hold + 2.5

    # wordline and SAE are placed only to show their order before DOUT
    wordline_on, sae_on = 0.25 * access, 0.7 * access
    wordline_off = sae_on + 0.15

    figure, axis = figure_of(plt, "read cycle (drawn, not simulated)")
    rows = ["CLK", "A, WE, DIN", "WLEN, WL", "SAE", "DOUT"]
    level = {name: len(rows) - 1 - index for index, name in enumerate(rows)}
    swing = 0.55

    def digital(name, edges, first):
        times, values, state = [start], [first], first
        for time in edges:
            times += [time, time]
            values += [state, 1 - state]
            state = 1 - state
        times.append(end)
        values.append(state)
        axis.plot(times, [level[name] + swing * value for value in values], color="k", linewidth=1.1)

    def bus(name, changes, words):
        base, top, slant = level[name], level[name] + swing, 0.15
        edges = [start - slant] + list(changes) + [end + slant]
        for index, word in enumerate(words):
            left, right = edges[index] + slant, edges[index + 1] - slant
            axis.plot([left, right], [base, base], color="k", linewidth=1.1)
            axis.plot([left, right], [top, top], color="k", linewidth=1.1)
            axis.text((left + right) / 2, base + swing / 2, word, fontsize=7, ha="center", va="center")
        for change in changes:
            axis.plot([change - slant, change + slant], [base, top], color="k", linewidth=1.1)
            axis.plot([change - slant, change + slant], [top, base], color="k", linewidth=1.1)

    digital("CLK", [0.0, high, 2 * high], 0)
    bus("A, WE, DIN", [-setup, hold], ["", "valid", ""])
    digital("WLEN, WL", [wordline_on, wordline_off], 0)
    digital("SAE", [sae_on, high], 0)
    bus("DOUT", [access], ["previous", "new word"])

    def span(row, left, right, text):
        height = level[row] + swing + 0.18
        axis.annotate("", (left, height), (right, height), arrowprops={"arrowstyle": "<->", "linewidth": 0.8})
        axis.text((left + right) / 2, height + 0.05, text, fontsize=7, ha="center", va="bottom")

    span("A, WE, DIN", -setup, 0, f"set-up {setup:g} ns")
    span("A, WE, DIN", 0, hold, f"hold {hold:g} ns")
    span("DOUT", 0, access, f"access {access:.2f} ns ({worst})")
    axis.axvline(0, color="0.6", linestyle=":", linewidth=0.8)

    axis.set_yticks([level[name] + swing / 2 for name in rows], rows, fontsize=8)
    axis.set_xlim(start, end)
    axis.set_ylim(-0.2, len(rows) - 0.2)
    axis.set_xlabel("time from the rising clock edge (ns)", fontsize=9)
    for side in ("top", "right", "left"):
        axis.spines[side].set_visible(False)
    axis.tick_params(axis="y", length=0)
    save(plt, figure, path, label, note="; access from that run")


def plot(data, folder, label):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    plot_access(plt, data, folder / "access_time.png", label)
    plot_offset(plt, data, folder / "offset_histogram.png", label)
    plot_butterfly(plt, data, folder / "read_butterfly.png", label)
    plot_timing(plt, data, folder / "timing.png", label)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("build", nargs="?", default="build/signoff/glowread", help="signoff build folder")
    parser.add_argument("--plot", metavar="DIR",
                        help="write access_time.png, offset_histogram.png, read_butterfly.png and timing.png there")
    parser.add_argument("--source", help='the run that made the folder, e.g. "CI run of commit abc1234"; '
                                         "default: the commit of the folder's checkout")
    args = parser.parse_args(argv)

    try:
        data = collect(args.build)
        run = run_label(args.build, args.source)
    except (PlotError, InputError, SnmError) as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1
    label = f"{args.build}, {run}"
    print(f"read {label}")
    print("\n".join(report_lines(data)))

    if args.plot:
        try:
            plot(data, args.plot, label)
        except ImportError as error:
            print(f"datasheet_plots: --plot needs matplotlib ({error})", file=sys.stderr)
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
