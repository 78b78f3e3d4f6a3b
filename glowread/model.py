"""Read-failure model: bitline split at sense enable and the chance that a read resolves wrongly."""

import argparse
import json
import math
import os
import re
import sys
from functools import lru_cache
from pathlib import Path

import numpy as np
from scipy.optimize import brentq
from scipy.special import log_ndtr

BITS_PER_FRAME = 256

# access device of the bitcell (spice/bitcell.spice)
ACCESS_WIDTH_UM = 0.15
ACCESS_LENGTH_UM = 0.9
MISMATCH_LIBRARY = "ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_mismatch.lib"
VT_MISMATCH_PARAMETER = "sg13g2_lv_nmos_delvto_mm"

POSITIVE = ("vdd", "access_gm_over_i", "c_bl_ff", "i_up_ua", "i_dn_ua", "c_up_ff", "c_dn_ff", "v_x",
            "input_gm_over_i", "input_gm_over_i_tt", "chain_delay_ps")
NOT_NEGATIVE = ("t_0_ps", "t_f_ps")
PROCESSES = ("tt", "ss", "ff", "sf", "fs")

NOISE_NOTE = ("sigma_n is an estimate from .noise of the sense amplifier at its decision point, "
              "because ngspice has no periodic noise analysis")


class ModelError(ValueError):
    pass


# input checks

def number(params, key, sign=None, where="parameters"):
    if key not in params:
        raise ModelError(f"{where}: key {key} is missing")
    value = params[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ModelError(f"{where}: {key} is not a number ({value!r})")
    value = float(value)
    if not math.isfinite(value):
        raise ModelError(f"{where}: {key} is not finite ({value})")
    if sign == "positive" and not value > 0:
        raise ModelError(f"{where}: {key} must be positive, not {value}")
    if sign == "not negative" and value < 0:
        raise ModelError(f"{where}: {key} must not be negative, not {value}")
    return value


def cell_table(params, where):
    if "cell_iv" not in params:
        raise ModelError(f"{where}: key cell_iv is missing")
    table = params["cell_iv"]
    if not isinstance(table, dict):
        raise ModelError(f"{where}: cell_iv is not a table of v_bl and i_ua")

    columns = {}
    for key in ("v_bl", "i_ua"):
        column = table.get(key)
        if not isinstance(column, list):
            raise ModelError(f"{where}: key cell_iv.{key} is missing or not a list")
        columns[key] = [number({key: value}, key, where=f"{where}: cell_iv") for value in column]
    v_bl, i_ua = columns["v_bl"], columns["i_ua"]

    if len(v_bl) != len(i_ua):
        raise ModelError(f"{where}: cell_iv has {len(v_bl)} voltages and {len(i_ua)} currents")
    if len(v_bl) < 3:
        raise ModelError(f"{where}: cell_iv has {len(v_bl)} points, at least 3 are needed")
    steps = np.diff(v_bl)
    if not (np.all(steps > 0) or np.all(steps < 0)):
        raise ModelError(f"{where}: cell_iv.v_bl is not monotonic")
    if min(i_ua) <= 0:
        raise ModelError(f"{where}: cell_iv.i_ua must be positive, not {min(i_ua)}")

    order = np.argsort(v_bl)
    return {"v_bl": [v_bl[k] for k in order], "i_ua": [i_ua[k] for k in order]}


def validate(params):
    """A checked copy of one point's parameters, the cell table sorted by rising bitline voltage."""
    if not isinstance(params, dict):
        raise ModelError("parameters: not a JSON object")
    where = "parameters"
    process = params.get("process")
    if process not in PROCESSES:
        raise ModelError(f"{where}: key process is missing or not one of {', '.join(PROCESSES)} ({process!r})")

    checked = {"process": process}
    checked["vdd"] = number(params, "vdd", "positive")
    checked["temp"] = number(params, "temp")
    where = f"parameters at {process} {checked['vdd']:g} V {checked['temp']:g} C"
    checked["cell_iv"] = cell_table(params, where)
    for key in POSITIVE:
        checked[key] = number(params, key, "positive", where)
    for key in NOT_NEGATIVE:
        checked[key] = number(params, key, "not negative", where)

    # A missing noise figure is kept as None and stops evaluate(), never read as zero noise.
    if "noise_mv" not in params:
        raise ModelError(f"{where}: key noise_mv is missing")
    checked["noise_mv"] = None if params["noise_mv"] is None else number(params, "noise_mv", "not negative", where)
    return checked


def read_json(path, what):
    try:
        return json.loads(Path(path).read_text())
    except OSError as error:
        raise ModelError(f"{what} {path}: {error.strerror or error}") from None
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise ModelError(f"{what} {path} is not valid JSON: {error}") from None


def load_parameters(path):
    params = read_json(path, "parameter file")
    try:
        return validate(params)
    except ModelError as error:
        raise ModelError(f"{path}: {error}") from None


def validate_measured(measured, where="measured figures"):
    if not isinstance(measured, dict):
        raise ModelError(f"{where}: not a JSON object")
    checked = {
        "offset_sigma_mv": number(measured, "offset_sigma_mv", "not negative", where),
        "offset_mean_mv": number(measured, "offset_mean_mv", where=where),
        "timer_sigma_ps": number(measured, "timer_sigma_ps", "not negative", where),
        "history_shift_mv": number(measured, "history_shift_mv", "not negative", where),
    }
    source = measured.get("source")
    if not isinstance(source, str) or not source.strip():
        raise ModelError(f"{where}: key source is missing or empty")
    checked["source"] = source
    return checked


def load_measured(path):
    """Offset sigma and mean, timer sigma and the offset's history shift at tt (model/measured_tt.json)."""
    return validate_measured(read_json(path, "measured file"), str(path))


@lru_cache(maxsize=None)
def access_vt_sigma(library=None):
    """Threshold sigma (V) of the cell's access device, from the kit's mismatch coefficient."""
    if library is None:
        if not os.environ.get("PDK_ROOT"):
            raise ModelError("PDK_ROOT is not set, so the kit's mismatch library can't be read")
        library = Path(os.environ["PDK_ROOT"]) / MISMATCH_LIBRARY
    try:
        text = Path(library).read_text()
    except OSError as error:
        raise ModelError(f"mismatch library {library}: {error.strerror or error}") from None

    match = re.search(rf"^\s*\.param\s+{VT_MISMATCH_PARAMETER}\s*=\s*(\S+)\s*$", text, re.MULTILINE | re.IGNORECASE)
    if match is None:
        raise ModelError(f"mismatch library {library} has no parameter {VT_MISMATCH_PARAMETER}")
    try:
        a_vt = float(match.group(1))
    except ValueError:
        raise ModelError(f"{VT_MISMATCH_PARAMETER} in {library} is not a number ({match.group(1)!r})") from None
    if not (math.isfinite(a_vt) and a_vt > 0):
        raise ModelError(f"{VT_MISMATCH_PARAMETER} in {library} must be positive, not {a_vt}")

    # The kit gives one sigma of delvto times the root of W L in um2, so a_vt is in V um.
    return a_vt / math.sqrt(ACCESS_WIDTH_UM * ACCESS_LENGTH_UM)


# equations, in SI units

def wordline_to_sense(point):
    """t_w = t_0 + C_eq V_x / I_ramp + t_f (s) and C_eq (F), with I_ramp = I_up."""
    i_up, i_dn = point["i_up_ua"] * 1e-6, point["i_dn_ua"] * 1e-6
    c_up, c_dn = point["c_up_ff"] * 1e-15, point["c_dn_ff"] * 1e-15
    c_eq = 1 / (1 / c_up + (i_dn / i_up) / c_dn)
    t_w = point["t_0_ps"] * 1e-12 + c_eq * point["v_x"] / i_up + point["t_f_ps"] * 1e-12
    return t_w, c_eq


def read_current(point, v_bl):
    """I_cell (A) at bitline voltage v_bl, interpolated in the measured table."""
    table = point["cell_iv"]
    low, high = table["v_bl"][0], table["v_bl"][-1]

    # 1 nV of slack for the rounding of VDD - split/2 at the table's own end
    if not low - 1e-9 <= v_bl <= high + 1e-9:
        raise ModelError(f"cell_iv covers {low:.4f} to {high:.4f} V, not the bitline at {v_bl:.4f} V "
                         f"({point['process']} {point['vdd']:g} V {point['temp']:g} C)")
    return float(np.interp(v_bl, table["v_bl"], table["i_ua"])) * 1e-6


def bitline_split(point, time):
    """split = I_cell(VDD - split/2) time / C_BL (V), solved for its fixed point."""
    vdd, c_bl = point["vdd"], point["c_bl_ff"] * 1e-15
    low = point["cell_iv"]["v_bl"][0]
    read_current(point, vdd)

    def excess(split):
        return split - read_current(point, vdd - split / 2) * time / c_bl

    # The split is at most 2 (VDD - lowest tabled voltage) before the table runs out.
    largest = 2 * (vdd - low)
    if excess(largest) < 0:
        raise ModelError(f"cell_iv ends at {low:.4f} V, above VDD - split/2 "
                         f"({point['process']} {vdd:g} V {point['temp']:g} C, {time * 1e12:.1f} ps)")
    return brentq(excess, 0.0, largest, xtol=1e-12, rtol=1e-12)


def frame_failure_log(log_p_bit, bits=BITS_PER_FRAME):
    """ln p_frame, p_frame = 1 - (1 - p_bit)^bits, from ln p_bit."""
    p_bit = math.exp(log_p_bit)

    # Below 1e-300 p_bit would underflow, and there p_frame = bits p_bit to far better than double precision.
    if p_bit < 1e-300:
        return math.log(bits) + log_p_bit
    return math.log(-math.expm1(bits * math.log1p(-p_bit)))


def evaluate_point(point, measured, sigma_vt):
    where = f"{point['process']} {point['vdd']:g} V {point['temp']:g} C"
    vdd, c_bl = point["vdd"], point["c_bl_ff"] * 1e-15

    # split at sense enable, and with an inverter-chain timer
    t_w, c_eq = wordline_to_sense(point)
    split = bitline_split(point, t_w)
    i_cell = read_current(point, vdd - split / 2)
    t_chain = point["chain_delay_ps"] * 1e-12
    split_chain = bitline_split(point, t_chain)

    # Offset, carried from tt through the input pair's gm/I. The mean is measured
    # from rest, and the largest shift after a previous read or write of either
    # value is taken off the margin whole, so the figure holds for any read.
    sigma_os = measured["offset_sigma_mv"] * 1e-3 * point["input_gm_over_i_tt"] / point["input_gm_over_i"]
    mu_os = measured["offset_mean_mv"] * 1e-3
    shift = measured["history_shift_mv"] * 1e-3

    # split spread: timer mismatch and the cell's access device
    sigma_t = measured["timer_sigma_ps"] * 1e-12
    sigma_split = math.hypot(i_cell * sigma_t / c_bl, split * point["access_gm_over_i"] * sigma_vt)

    if point["noise_mv"] is None:
        raise ModelError(f"{where}: noise_mv is null, so the failure probability is unknown")
    sigma_n = point["noise_mv"] * 1e-3

    # failure probability per bit and per frame
    sigma = math.sqrt(sigma_os ** 2 + sigma_n ** 2 + sigma_split ** 2)
    if not sigma > 0:
        raise ModelError(f"{where}: the total sigma is zero")
    margin = split - abs(mu_os) - shift
    log_p_bit = float(log_ndtr(-margin / sigma))
    log_p_frame = frame_failure_log(log_p_bit)

    return {
        "process": point["process"], "vdd": vdd, "temp": point["temp"],
        "split_mv": split * 1e3, "split_chain_mv": split_chain * 1e3,
        "t_w_ps": t_w * 1e12, "chain_delay_ps": point["chain_delay_ps"],
        "c_eq_ff": c_eq * 1e15, "i_cell_ua": i_cell * 1e6,
        "sigma_os_mv": sigma_os * 1e3, "mu_os_mv": mu_os * 1e3, "history_shift_mv": shift * 1e3,
        "sigma_split_mv": sigma_split * 1e3, "sigma_n_mv": sigma_n * 1e3, "sigma_mv": sigma * 1e3,
        "margin_mv": margin * 1e3,
        "p_bit": math.exp(log_p_bit), "p_frame": math.exp(log_p_frame),
        "log10_p_bit": log_p_bit / math.log(10), "log10_p_frame": log_p_frame / math.log(10),
    }


def worst(points):
    """The point with the largest p_frame. Equal values go to the lowest supply, then the coldest point."""
    if not points:
        raise ModelError("no points to search for the worst failure probability")
    for point in points:
        value = point.get("log10_p_frame")
        if value is None or math.isnan(value):
            raise ModelError(f"log10_p_frame is {value} at {point.get('vdd')} V {point.get('temp')} C")

    # Compare the logarithms, since p_frame itself can underflow to zero.
    largest = max(point["log10_p_frame"] for point in points)
    tied = sorted((point for point in points if point["log10_p_frame"] == largest),
                  key=lambda point: (point["vdd"], point["temp"]))
    found = tied[0]
    return {"p_frame": found["p_frame"], "log10_p_frame": found["log10_p_frame"], "process": found.get("process"),
            "vdd": found["vdd"], "temp": found["temp"], "tied": len(tied)}


def split_extremes(points):
    """The points with the smallest and the largest split."""
    if not points:
        raise ModelError("no points to search for the split's extremes")
    return min(points, key=lambda point: point["split_mv"]), max(points, key=lambda point: point["split_mv"])


def evaluate(corner, grid, measured):
    """Split, spreads and failure probabilities at the corner and at each grid point.

    The worst point is searched over the grid, or is the corner itself when the grid is empty.
    """
    corner = validate(corner)
    grid = [validate(point) for point in grid]
    measured = validate_measured(measured)

    seen = set()
    for point in grid:
        if point["process"] != corner["process"]:
            raise ModelError(f"grid point at {point['vdd']:g} V {point['temp']:g} C has process {point['process']}, "
                             f"the corner {corner['process']}")
        place = (point["vdd"], point["temp"])
        if place in seen:
            raise ModelError(f"grid has two points at {place[0]:g} V {place[1]:g} C")
        seen.add(place)

    sigma_vt = access_vt_sigma()
    result = evaluate_point(corner, measured, sigma_vt)
    points = [evaluate_point(point, measured, sigma_vt) for point in grid]
    result["grid"] = points
    result["worst"] = worst(points or [result])
    result["sigma_vt_access_mv"] = sigma_vt * 1e3
    result["measured_source"] = measured["source"]
    result["notes"] = [NOISE_NOTE, "sigma_t is the timer's sigma at tt, used at every point"]
    return result


# command line

FIGURES = [
    ("split_mv", "{:.2f}"), ("split_chain_mv", "{:.2f}"), ("t_w_ps", "{:.1f}"), ("c_eq_ff", "{:.3f}"),
    ("i_cell_ua", "{:.3f}"), ("sigma_os_mv", "{:.3f}"), ("mu_os_mv", "{:.3f}"), ("sigma_split_mv", "{:.3f}"),
    ("sigma_n_mv", "{:.3f}"), ("log10_p_bit", "{:.3f}"), ("log10_p_frame", "{:.3f}"),
]


def report_lines(result):
    lines = []
    for name, style in FIGURES:
        # printed under its own name, so the figure reads as an estimate wherever it lands
        label = "sigma_n_estimate_mv" if name == "sigma_n_mv" else name
        lines.append(f"{label} = {style.format(result[name])}")
    found = result["worst"]
    lines.append(f"p_frame_worst_log10 = {found['log10_p_frame']:.3f}")
    lines.append(f"worst_vdd = {found['vdd']:g}")
    lines.append(f"worst_temp = {found['temp']:g}")
    lines.append(f"worst p_frame at {found['process']} {found['vdd']:g} V {found['temp']:g} C "
                 f"({found['tied']} point{'s' if found['tied'] > 1 else ''} with that value)")
    for point in result["grid"]:
        lines.append(f"grid {point['vdd']:g} V {point['temp']:g} C: split {point['split_mv']:.2f} mV, "
                     f"chain {point['split_chain_mv']:.2f} mV, log10 p_frame {point['log10_p_frame']:.3f}")
    lines.append(f"note: {NOISE_NOTE}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m glowread.model", description="glowread read-failure model")
    parser.add_argument("corner", help="parameter file of the corner")
    parser.add_argument("grid", nargs="*", help="parameter files of the supply and temperature grid")
    parser.add_argument("--measured", required=True, help="offset and timer figures of the tt mismatch runs")
    args = parser.parse_args(argv)

    try:
        corner = load_parameters(args.corner)
        grid = [load_parameters(path) for path in args.grid]
        result = evaluate(corner, grid, load_measured(args.measured))
    except ModelError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    print("\n".join(report_lines(result)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
