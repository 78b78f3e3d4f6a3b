#!/usr/bin/env python3
"""Write model/measured_tt.json from the tt mismatch and history runs of a signoff build folder."""

import argparse
import csv
import json
import math
import re
import shlex
import statistics
import sys
from pathlib import Path

MINIMUM_SAMPLES = 30
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
SAMPLE = re.compile(r"^tt_sample_(\d+)$")


class InputError(ValueError):
    pass


def log_figures(path):
    """Every line of a log as `name = number`; anything else is an error."""
    try:
        text = path.read_text()
    except OSError as error:
        raise InputError(f"{path}: {error.strerror or error}") from None

    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        match = FIGURE.match(line)
        try:
            value = float(match.group(2)) if match else math.nan
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise InputError(f"{path}:{number}: unparsed line {line.strip()!r}")
        if match.group(1) in found:
            raise InputError(f"{path}:{number}: {match.group(1)} is printed twice")
        found[match.group(1)] = value
    return found


def sample_folders(bench_folder):
    """tt_sample_1 .. tt_sample_N, which must be N folders numbered without a gap."""
    folders = {}
    if bench_folder.is_dir():
        for folder in bench_folder.iterdir():
            match = SAMPLE.match(folder.name)
            if match and folder.is_dir():
                folders[int(match.group(1))] = folder
    if folders and sorted(folders) != list(range(1, len(folders) + 1)):
        raise InputError(f"{bench_folder}: the tt samples are not numbered 1 to {len(folders)}")
    return [folders[index] for index in sorted(folders)]


def sample_figure(folders, log_name, name):
    values = []
    for folder in folders:
        found = log_figures(folder / log_name)
        if name not in found:
            raise InputError(f"{folder / log_name}: no {name}")
        values.append(found[name])
    if len(values) < MINIMUM_SAMPLES:
        raise InputError(f"{len(values)} samples of {name}, at least {MINIMUM_SAMPLES} are needed")
    return values


def values_row(spec, row, unit):
    """Value of one row in spec/values.csv, or None when the file or the row is absent."""
    path = spec / "values.csv"
    if not path.exists():
        return None
    with path.open(newline="") as handle:
        rows = [line for line in csv.DictReader(handle) if line.get("row") == row]
    if not rows:
        return None
    if len(rows) > 1:
        raise InputError(f"{path}: row {row} appears {len(rows)} times")
    try:
        value = float(rows[0]["value"])
    except (TypeError, ValueError):
        raise InputError(f"{path}: row {row} has no numeric value ({rows[0].get('value')!r})") from None
    if not math.isfinite(value) or rows[0].get("unit") != unit:
        raise InputError(f"{path}: row {row} is {value} {rows[0].get('unit')!r}, not a value in {unit}")
    return value


def timer_sigma(spec, given_ps, given_source):
    """Timer RWL-to-DONE sigma (ps) and where it came from: samples, values.csv, or the command line."""
    folders = sample_folders(spec / "timer")
    value = values_row(spec, "timer_sigma", "ps")
    if folders:
        values = sample_figure(folders, "post.log", "rwl_to_done_ps")
        sigma = statistics.stdev(values)
        if value is not None and not math.isclose(value, sigma, rel_tol=1e-6):
            raise InputError(f"timer sigma of the samples is {sigma:.6f} ps, values.csv has {value:.6f} ps")
        return sigma, f"{len(values)} timer samples in the same folder"

    if value is not None:
        return value, "row timer_sigma of the same folder's values.csv"

    if given_ps is None:
        raise InputError(f"{spec} holds no timer samples and no timer_sigma row; give --timer-sigma-ps")
    if not given_source:
        raise InputError("--timer-sigma-ps needs --timer-source, the run that measured it")
    if not (math.isfinite(given_ps) and given_ps >= 0):
        raise InputError(f"--timer-sigma-ps must be a finite figure, not {given_ps}")
    return given_ps, f"{given_ps:.2f} ps from the {given_source}, since this folder holds no timer samples"


def history_shift(spec):
    """Largest shift of the offset after a previous read or write (mV), from the history run at tt."""
    found = log_figures(spec / "history" / "tt" / "command.log")
    if "history_shift_mv" not in found:
        raise InputError(f"{spec / 'history' / 'tt' / 'command.log'}: no history_shift_mv")
    shift = found["history_shift_mv"]
    judged = values_row(spec, "offset_history", "mV")
    if judged is not None and not math.isclose(judged, shift, rel_tol=1e-6):
        raise InputError(f"history shift of the run is {shift} mV, values.csv has {judged} mV")
    return shift


def measure(build, source, given_ps=None, given_source=None):
    spec = Path(build) / "spec"
    folders = sample_folders(spec / "offset")
    if not folders:
        raise InputError(f"{spec / 'offset'} holds no tt samples")
    offsets = sample_figure(folders, "command.log", "offset_mv")

    # signoff's own sigma of the same samples, where the folder has it
    judged = values_row(spec, "offset_sigma", "mV")
    if judged is not None and not math.isclose(judged, statistics.stdev(offsets), rel_tol=1e-6):
        raise InputError(f"offset sigma of the samples is {statistics.stdev(offsets):.6f} mV, "
                         f"values.csv has {judged:.6f} mV")
    sigma_ps, timer_source = timer_sigma(spec, given_ps, given_source)
    return {
        "offset_sigma_mv": round(statistics.stdev(offsets), 4),
        "offset_mean_mv": round(statistics.fmean(offsets), 4),
        "offset_samples": len(offsets),
        "timer_sigma_ps": round(sigma_ps, 4),
        "history_shift_mv": history_shift(spec),
        "source": f"offset and history: {source}; timer sigma: {timer_source}",
    }


def json_text(generated_by, figures):
    """JSON with the generator named on its first line."""
    items = [("generated_by", generated_by)] + list(figures.items())
    return "{" + ",\n ".join(f"{json.dumps(key)}: {json.dumps(value)}" for key, value in items) + "}\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("build", nargs="?", default="build/signoff/glowread", help="signoff build folder")
    parser.add_argument("--source", required=True, help='the run that made the folder, e.g. "CI run of commit abc1234"')
    parser.add_argument("--timer-sigma-ps", type=float, help="timer sigma, when the folder has none")
    parser.add_argument("--timer-source", help="the run that measured --timer-sigma-ps")
    parser.add_argument("--out", default="model/measured_tt.json")
    args = parser.parse_args(argv)

    try:
        found = measure(args.build, args.source, args.timer_sigma_ps, args.timer_source)
    except InputError as error:
        print(f"model_inputs: {error}", file=sys.stderr)
        return 1

    command = shlex.join(["python3", "scripts/model_inputs.py", *(sys.argv[1:] if argv is None else argv)])
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json_text(f"scripts/model_inputs.py, do not edit ({command})", found))
    for key, value in found.items():
        print(f"{key} = {value}" if not isinstance(value, str) else f"{key}: {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
