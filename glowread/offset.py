"""Sense-amplifier offset search, its ngspice decisions and parsing of `name = number` figures."""

import math
import os
import re
import subprocess
from pathlib import Path

FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)")


class OffsetRangeError(ValueError):
    pass


class DecisionError(RuntimeError):
    pass


def stdcell_netlist():
    return Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


def sense_amp_prefix(netlist):
    """Prefix of the sense amplifier's nets in the core: xsa_ when extracted, xsa. in the schematic."""
    return "xsa_" if "xsa_outl" in Path(netlist).read_text() else "xsa."


def run_decision(folder, name, deck_text, expected, where):
    """Run one decision deck in folder and return its figures, or raise DecisionError."""
    deck = Path(folder) / f"{name}.sp"
    log = Path(folder) / f"{name}.log"
    deck.write_text(deck_text)
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True)
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise DecisionError(f"ngspice exited {done.returncode} {where}; see {log}")
    try:
        return parse_figures(done.stdout, expected), log
    except ValueError as error:
        raise DecisionError(f"{where}: {error}; see {log}") from None


def bisect_offset(decide, low_mv, high_mv, steps):
    """Input-referred offset (mV): the input where decide() switches from False to True."""
    if not low_mv < high_mv:
        raise ValueError(f"search range {low_mv}..{high_mv} mV is empty")
    if steps < 1:
        raise ValueError("at least one bisection step is needed")

    if decide(low_mv):
        raise OffsetRangeError(f"reads 1 already at {low_mv} mV, so the offset is below the search range")
    if not decide(high_mv):
        raise OffsetRangeError(f"reads 0 still at {high_mv} mV, so the offset is above the search range")

    for _ in range(steps):
        middle = (low_mv + high_mv) / 2
        if decide(middle):
            high_mv = middle
        else:
            low_mv = middle
    return (low_mv + high_mv) / 2


def parse_figures(text, expected=()):
    """Figures printed as `name = number`, the last one winning when a name repeats."""
    figures = {}
    unparsed = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            number = math.nan
        if math.isfinite(number):
            figures[name] = number
            unparsed.pop(name, None)
        else:
            unparsed[name] = value
            figures.pop(name, None)

    for name in expected:
        if name in unparsed:
            raise ValueError(f"figure {name} has no numeric value ({unparsed[name]!r})")
        if name not in figures:
            raise ValueError(f"figure {name} is missing")
    return figures
