"""Sense-amplifier offset search, its ngspice decisions and parsing of `name = number` figures."""

import math
import os
import re
import subprocess
from pathlib import Path

FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)")

# lines of a simulator's output that void its run
FATAL = re.compile(r"^\s*(error|fatal)\b|timestep too small|aborted", re.I)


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


class PipedNgspice:
    """One ngspice process in pipe mode that runs the same circuit again and again.

    Reading and expanding the netlist takes about half of a short decision's run time, so
    a search loads its circuit once and alters the sources between runs.
    """

    DONE = "@@done"

    def __init__(self, folder, name, deck_text):
        deck = Path(folder) / f"{name}.sp"
        deck.write_text(deck_text)
        self.log_path = Path(folder) / f"{name}.log"
        self.log = open(self.log_path, "w")
        self.process = subprocess.Popen(["ngspice", "-p", deck.name], cwd=folder, text=True, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        try:
            self.send([], "loading the deck")
        except DecisionError:
            self.close()
            raise

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()

    def send(self, commands, where):
        """Output of the commands, or DecisionError when ngspice stops or reports an error."""
        try:
            self.process.stdin.write("".join(f"{command}\n" for command in commands) + f"echo {self.DONE}\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            raise DecisionError(f"ngspice stopped before {where}; see {self.log_path}") from None
        lines = []
        for line in self.process.stdout:
            self.log.write(line)
            if line.strip() == self.DONE:
                break
            lines.append(line)
        else:
            raise DecisionError(f"ngspice stopped {where}; see {self.log_path}")
        for line in lines:
            if FATAL.search(line):
                raise DecisionError(f"{where}: {line.strip()}; see {self.log_path}")
        return "".join(lines)

    def figures(self, commands, expected, where):
        try:
            return parse_figures(self.send(commands, where), expected)
        except ValueError as error:
            raise DecisionError(f"{where}: {error}; see {self.log_path}") from None

    def close(self):
        """Quit ngspice and return its exit code."""
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.close()
        except BrokenPipeError:
            pass
        self.log.write(self.process.stdout.read())
        code = self.process.wait()
        self.log.close()
        return code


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
