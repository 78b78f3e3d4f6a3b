"""Block measurements of the model bench: cell current, bitline capacitance, timer ramps, chain and slice."""

import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .edges import MeasureError, first_crossing, sample
from .waves import numeric_rows

ERROR_LINE = re.compile(r"\berror\b|\baborted\b|\binterrupted\b|timestep too small|without convergence",
                        re.IGNORECASE)


STOPPED = "condition met: stop"
BREAKPOINT_END = ("doAnalyses: Too many iterations without convergence", "doAnalyses: pause requested",
                  "run simulation interrupted")


class NetlistError(ValueError):
    pass


class TableError(ValueError):
    pass


# ngspice output

def check_log(text, where):
    """Raise MeasureError on the first line of an ngspice log that reports an error."""
    stopped = False
    for line in text.splitlines():
        # ngspice ends a run at a `stop when` breakpoint with these messages,
        # right after the line that names the breakpoint.
        if STOPPED in line:
            stopped = True
            continue
        if stopped and (not line.strip() or line.strip() in BREAKPOINT_END):
            continue
        stopped = False
        if ERROR_LINE.search(line):
            raise MeasureError(f"{where}: ngspice reports: {line.strip()}")


def read_table(path, required=()):
    """Columns of an ngspice wrdata file (wr_singlescale, wr_vecnames) with any scale, by lower-case name."""
    path = Path(path)
    try:
        lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    except OSError as error:
        raise TableError(f"cannot read {path}: {error.strerror}") from None
    if len(lines) < 2:
        raise TableError(f"{path}: no data rows")

    header = [name.lower() for name in lines[0]]
    table, _ = numeric_rows(path, list(enumerate(lines[1:], 2)), len(header), TableError)
    columns = {}
    for index, name in enumerate(header):
        if name in columns:
            raise TableError(f"{path}: column {name!r} appears twice")
        columns[name] = table[:, index]
    missing = [name for name in required if name.lower() not in columns]
    if missing:
        raise TableError(f"{path}: missing columns {', '.join(missing)}")
    return columns


def check_point(figures, vdd, temp, where):
    """The supply and temperature that a run reports must be the point it was written for."""
    for name, want, tolerance in (("vdd_check", vdd, 1e-6), ("temp_check", temp, 1e-3)):
        if name not in figures:
            raise MeasureError(f"{where}: {name} is missing, so the point's override is unchecked")
        if abs(figures[name] - want) > tolerance:
            raise MeasureError(f"{where}: {name} is {figures[name]:g}, the point asks for {want:g}")


# tt header for the input pair's reference

TT_SECTIONS = {"MOSlv": "mos_tt", "MOShv": "mos_tt", "RES": "res_typ", "CAP": "cap_typ", "HBT": "hbt_typ",
               "DIO": "dio_tt"}
CORNER_LIB = re.compile(r"^(\.lib\s+\S*corner(\w+)\.lib\s+)(\S+)\s*$", re.IGNORECASE)


def typical_header(text, vdd, temp):
    """The corner's header with every corner library at its typical section and the given supply and temperature."""
    lines = []
    found = set()
    for line in text.splitlines():
        match = CORNER_LIB.match(line.strip())
        if match:
            kind = match.group(2)
            if kind not in TT_SECTIONS:
                raise NetlistError(f"header: unknown corner library {kind!r} in {line.strip()!r}")
            found.add(kind)
            line = match.group(1) + TT_SECTIONS[kind]
        elif re.match(r"^\s*\.(temp|param\s+vdd\s*=)", line, re.IGNORECASE):
            continue
        lines.append(line)
    if "MOSlv" not in found:
        raise NetlistError("header: no cornerMOSlv.lib line")
    lines += [f".temp {temp:g}", f".param vdd={vdd:g}"]
    return "\n".join(lines) + "\n"


# netlist surgery: a 0 V source in series with a ramp device

@dataclass(frozen=True)
class CoreNames:
    """Net and device names of the core, which differ between the extracted and the schematic netlist."""
    extracted: bool

    @property
    def timer(self):
        return "xtimer_" if self.extracted else "xtimer."

    @property
    def sense_amp(self):
        return "xsa_" if self.extracted else "xsa."

    @property
    def meter_subckt(self):
        return "core" if self.extracted else "sense_timer"

    def local(self, net):
        """A timer net as written inside meter_subckt."""
        return f"xtimer_{net}" if self.extracted else net

    def meter_current(self, name):
        scope = "xcore" if self.extracted else "xcore.xtimer"
        return f"i(v.{scope}.{name})"


def device_sizes(text, subckt, devices):
    """{device: "w=.. l=.. ng=.."} of the named instances of one subcircuit, as written there."""
    inside, found = False, {}
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0].lower() == ".subckt":
            inside = len(fields) > 1 and fields[1] == subckt
        elif fields[0].lower() == ".ends":
            inside = False
        elif inside and fields[0] in devices:
            sizes = {key: value for key, _, value in (field.partition("=") for field in fields) if value}
            missing = [key for key in ("w", "l", "ng") if key not in sizes]
            if missing:
                raise NetlistError(f"{subckt}.{fields[0]}: no {', '.join(missing)}")
            found[fields[0]] = " ".join(f"{key}={sizes[key]}" for key in ("w", "l", "ng"))
    missing = [device for device in devices if device not in found]
    if missing:
        raise NetlistError(f"subcircuit {subckt} has no {', '.join(missing)}")
    return found


def core_names(netlist_text):
    if re.search(r"\bxsa_outl\b", netlist_text):
        return CoreNames(extracted=True)
    if re.search(r"^\s*\.subckt\s+sense_timer\b", netlist_text, re.IGNORECASE | re.MULTILINE):
        return CoreNames(extracted=False)
    raise NetlistError("netlist has neither the extracted core (xsa_outl) nor the sense_timer schematic")


def meter_device(text, subckt, model, gate, ramp, meter):
    """Put a 0 V source, v<meter>, between ramp and the one device of model whose gate is gate.

    The source's positive node faces the device, so a PMOS charging ramp reads positive and an NMOS
    discharging it reads negative. Extraction may list the ramp as the device's source or its drain.
    """
    lines = text.splitlines()
    inside = False
    hits = []
    for index, line in enumerate(lines):
        fields = line.split()
        if not fields:
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            inside = len(fields) > 1 and fields[1].lower() == subckt.lower()
            continue
        if keyword == ".ends":
            inside = False
            continue
        if not inside or not keyword.startswith("x") or len(fields) < 6:
            continue
        drain, node_gate, source, _, device = fields[1:6]
        if device.lower() == model.lower() and node_gate == gate and ramp in (drain, source):
            hits.append(index)

    if len(hits) != 1:
        found = "not found" if not hits else f"found {len(hits)} times"
        raise NetlistError(f"the {model} with gate {gate} on {ramp} in subckt {subckt} is {found}")

    index = hits[0]
    fields = lines[index].split()
    position = 1 if fields[1] == ramp else 3
    fields[position] = f"{ramp}_{meter}"
    lines[index] = " ".join(fields)
    lines.insert(index + 1, f"v{meter} {ramp}_{meter} {ramp} 0")
    return "\n".join(lines) + "\n"


def meter_ramps(text):
    """Netlist with meters on the rising ramp's source (vrampup) and the falling ramp's sink (vrampdn)."""
    names = core_names(text)
    text = meter_device(text, names.meter_subckt, "sg13_lv_pmos", names.local("rbl"), names.local("up"), "rampup")
    return meter_device(text, names.meter_subckt, "sg13_lv_nmos", names.local("ng"), names.local("dn"), "rampdn")


# 1: cell read current

@dataclass
class CellCurrent:
    v_bl: list
    i_ua: list
    gm_over_i: float


def cell_current(table, vdd, wordline_step, gm_point):
    """Read current against bitline voltage with WL at VDD, and d ln I / d V_WL at gm_point.

    The table holds one sweep of BL for each WL level: v-sweep (BL), i(vbl), v(wl) and v(xcell.q).
    """
    for name in ("v-sweep", "i(vbl)", "v(wl)", "v(xcell.q)"):
        if name not in table:
            raise MeasureError(f"cell sweep: no column {name}")
    wordline = table["v(wl)"]
    high = np.abs(wordline - vdd) < 2e-3
    low = np.abs(wordline - (vdd - wordline_step)) < 2e-3
    if high.sum() < 3 or high.sum() != low.sum() or (high | low).sum() != len(wordline):
        raise MeasureError(f"cell sweep: WL is not at {vdd:g} V and {vdd - wordline_step:g} V in two equal sweeps")

    if np.any(table["v(xcell.q)"] > vdd / 2):
        raise MeasureError("cell sweep: the cell's 0 node rose above VDD/2, so it flipped or never held 0")

    bitline = table["v-sweep"]
    current = -table["i(vbl)"]
    if np.any(current <= 0):
        raise MeasureError("cell sweep: the cell does not sink current from BL at every point")

    order = np.argsort(bitline[high])
    v_bl = bitline[high][order]
    i_high = current[high][order]
    if np.any(np.diff(v_bl) <= 0):
        raise MeasureError("cell sweep: repeated bitline voltages")
    if not np.allclose(np.sort(bitline[low]), v_bl, atol=1e-9):
        raise MeasureError("cell sweep: the two WL levels do not share their bitline points")
    i_low = current[low][np.argsort(bitline[low])]

    if not v_bl[0] - 1e-9 <= gm_point <= v_bl[-1] + 1e-9:
        raise MeasureError(f"cell sweep: {gm_point:g} V is outside the swept bitline range")
    ratio = np.interp(gm_point, v_bl, np.log(i_high) - np.log(i_low))
    gm_over_i = float(ratio / wordline_step)
    if gm_over_i <= 0:
        raise MeasureError("cell sweep: the current does not grow with WL")
    return CellCurrent([float(v) for v in v_bl], [float(i * 1e6) for i in i_high], gm_over_i)


# 2: bitline capacitance from charge

def bitline_capacitance(waves, start, stop, current="i(vmeter)"):
    """Charge into BL over the change of BL - BLB, and over the change of BL alone, between start and stop (F).

    BLB floats as in a read, so the first counts the charge that couples onto BLB against the split.
    """
    time = waves.time
    if not waves.covers(start, stop):
        raise MeasureError("bitline charge: the record does not cover the charge window")
    charge = integrate(time, waves[current], start, stop)
    split = sample(time, waves["bl"] - waves["blb"], [start, stop])
    moved = float(split[0] - split[1])
    bitline = sample(time, waves["bl"], [start, stop])
    alone = float(bitline[0] - bitline[1])
    if moved < 0.05 or alone < 0.05:
        raise MeasureError(f"bitline charge: BL moved by {alone * 1e3:.1f} mV and BL - BLB by {moved * 1e3:.1f} mV")
    if charge >= 0:
        raise MeasureError("bitline charge: no charge was drawn from BL")
    return -charge / moved, -charge / alone


def integrate(time, values, start, stop):
    """Trapezoidal integral over [start, stop], the ends interpolated."""
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    return float(np.trapezoid(np.interp(points, time, values), points))


# 3: timer ramps

@dataclass
class TimerFigures:
    release: float
    crossing: float
    i_up: float
    i_dn: float
    c_up: float
    c_dn: float
    v_x: float
    t_0: float
    t_f: float
    t_int: float

    @property
    def ramp(self):
        return self.crossing - self.release

    @property
    def t_w(self):
        return self.t_0 + self.ramp + self.t_f


def timer_figures(waves, vdd, names):
    """Ramp currents, capacitances and swing, and the times around them, of one read.

    Vectors: wl0, rwl, sae, the two ramps, their meters, and the sense amplifier's outl and outr.
    """
    time = waves.time
    half = vdd / 2
    up = waves[f"xcore.{names.timer}up"]
    down = waves[f"xcore.{names.timer}dn"]

    wordline = first_crossing(time, waves["wl0"], half, True, time[0], time[-1])
    if wordline is None:
        raise MeasureError("timer: wl0 does not rise")
    release = first_crossing(time, waves["rwl"], half, True, time[0], time[-1])
    if release is None:
        raise MeasureError("timer: rwl does not rise")
    crossing = first_crossing(time, up - down, 0.0, True, release, time[-1])
    if crossing is None:
        raise MeasureError("timer: the ramps do not cross after RWL")
    sense = first_crossing(time, waves["sae"], half, True, crossing, time[-1])
    if sense is None:
        raise MeasureError("timer: sae does not rise after the crossing")

    # the outputs leave VDD together until the latch regenerates
    common = (waves[f"xcore.{names.sense_amp}outl"] + waves[f"xcore.{names.sense_amp}outr"]) / 2
    settled = first_crossing(time, common, half, False, sense, time[-1])
    if settled is None:
        raise MeasureError("timer: the sense amplifier's outputs do not fall to VDD/2 after SAE")

    span = crossing - release
    up_charge = integrate(time, waves[names.meter_current("vrampup")], release, crossing)
    down_charge = -integrate(time, waves[names.meter_current("vrampdn")], release, crossing)
    up_swing = float(sample(time, up, [crossing])[0] - sample(time, up, [release])[0])
    down_swing = float(sample(time, down, [release])[0] - sample(time, down, [crossing])[0])
    for label, value in (("rising ramp charge", up_charge), ("falling ramp charge", down_charge),
                         ("rising ramp swing", up_swing), ("falling ramp swing", down_swing)):
        if value <= 0:
            raise MeasureError(f"timer: {label} is {value:.4g}, not positive")

    return TimerFigures(
        release=release, crossing=crossing,
        i_up=up_charge / span, i_dn=down_charge / span,
        c_up=up_charge / up_swing, c_dn=down_charge / down_swing,
        v_x=up_swing + down_swing,
        t_0=release - wordline, t_f=sense - crossing, t_int=settled - sense,
    )


# 5: input noise

def integrated_noise(frequency, spectrum, low, high):
    """RMS of a noise density (per root hertz) between low and high, interpolated log-log at the edges."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(spectrum, dtype=float) ** 2
    if len(frequency) < 2 or np.any(np.diff(frequency) <= 0) or np.any(density <= 0):
        raise MeasureError("noise: the spectrum is not a positive density on rising frequencies")
    if not frequency[0] <= low < high <= frequency[-1]:
        raise MeasureError(f"noise: the band {low:.3g} to {high:.3g} Hz is not inside the sweep "
                           f"{frequency[0]:.3g} to {frequency[-1]:.3g} Hz")
    inside = (frequency > low) & (frequency < high)
    points = np.concatenate(([low], frequency[inside], [high]))
    values = np.exp(np.interp(np.log(points), np.log(frequency), np.log(density)))
    return float(math.sqrt(np.trapezoid(values, points)))


# 6: inverter chain

def chain_delay(waves, vdd, first, last):
    time = waves.time
    start = first_crossing(time, waves[first], vdd / 2, True, time[0], time[-1])
    if start is None:
        raise MeasureError(f"chain: {first} does not rise")
    end = first_crossing(time, waves[last], vdd / 2, True, start, time[-1])
    if end is None:
        raise MeasureError(f"chain: {last} does not rise after {first}")
    return end - start


# 7: the slice

def slice_read(waves, vdd, clock_after, row, bit):
    """Signed split (V, positive for the stored bit) at SAE's rise and wordline-to-SAE time of one read."""
    time = waves.time
    half = vdd / 2
    clock = first_crossing(time, waves["clk"], half, True, clock_after, time[-1])
    if clock is None:
        raise MeasureError(f"slice: no rising clock after {clock_after * 1e9:g} ns")
    sense = first_crossing(time, waves["sae"], half, True, clock, time[-1])
    if sense is None:
        raise MeasureError(f"slice: sae does not rise after the clock at {clock * 1e9:.3f} ns")
    wordline = first_crossing(time, waves[f"wl{row}"], half, True, clock, sense)
    if wordline is None:
        raise MeasureError(f"slice: wl{row} does not rise between the clock and SAE")
    difference = float(sample(time, waves["bl"] - waves["blb"], [sense])[0])
    sign = 1 if bit else -1
    return sign * difference, sense - wordline
