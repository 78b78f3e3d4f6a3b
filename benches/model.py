#!/usr/bin/env python3
"""Model bench: block runs for the split model, and a transistor slice of column 15 to judge it by."""

import json
import math
import os
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from functools import partial
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from glowread.bench import environment  # noqa: E402
from glowread.blocks import (  # noqa: E402
    NetlistError, TableError, bitline_capacitance, cell_current, chain_delay, check_log, check_point,
    core_names, device_sizes, integrated_noise, meter_ramps, read_table, slice_read, timer_figures, typical_header,
)
from glowread.edges import MeasureError  # noqa: E402
from glowread.offset import parse_figures, stdcell_netlist  # noqa: E402
from glowread.waves import WaveError, read_waves  # noqa: E402

GRID_VDD = (1.08, 1.2, 1.32)
GRID_TEMP = (-40, 27, 125)
LIMITS = ROOT / "signoff/glowread.limits.toml"
MEASURED = ROOT / "model/measured_tt.json"
PARALLEL = 3

# cell sweep
BL_DROP = 0.4
BL_STEP = 0.02
WL_STEP = 0.01
GM_DROP = 0.1

# Loads of the 15 columns that the slice leaves out. Each is the charge that
# one column's pin draws over a full edge at tt (one throw-away run of the
# schematic cells) plus the column's own wire in spice/column.spice, times 15,
# plus the wire that spice/glowread.spice and spice/array.spice put on the
# net: SAE 6.6 and 14.29 fF a column and 20 fF of wire, PREB 1.39 and 4.05 fF
# and 20 fF, WEN 3.73 fF and 15 fF, a bitcell's WL 1.38 fF and 10 fF. The
# timer run, which has no column, puts column 15's own cell on each wordline
# as well. The top level's other wire loads are taken as they are.
OTHER_COLUMNS = {"sae": "334f", "preb": "102f", "wen": "71f"}
OTHER_CELLS_WL = "31f"
OWN_CELL_WL = "1.4f"
TOP_WIRES = {"wlen": "10f", "biasen": "5f", "rst": "15f"}

# One read, the clock rising at 0.5 ns; SAE rises at 3.8 ns at ss_cold. A read
# stops once column 15's latch has decided, and at 7 ns at the latest, so that
# a timer twice as slow still fires inside the run.
CLOCK_RISE = 0.5e-9
READ_STOP = "7n"


def latch_stop(names):
    """Breakpoints that end a read once an output of column 15's latch is below 0.1 V."""
    return "".join(f"stop when v(xcore.{names.sense_amp}{side}) < 0.1\n" for side in ("outl", "outr"))

# Row 0 holds 0 on column 15 and row 15 holds 1, the others 0, as in the split bench.
SLICE_BITS = {row: (1 if row == 15 else 0) for row in range(16)}
SLICE_ROWS = (0, 15)

# Each decade of flicker noise below 1 MHz would add about 1.5 % to the noise
# power at tt, so the lower edge hardly matters. The sweep reaches far enough
# for any integration time above 5 ps.
NOISE_FROM = 1e6
NOISE_TO = 1e11

# 21 sg13g2_buf_1 give 1131 ps at tt against 1126 ps from wl0 to SAE in the
# slice's read of row 0 at tt (signoff sim of this bench at tt on the circuit
# of commit bd9d704, extracted core). A stage is about 54 ps.
CHAIN_STAGES = 21
CHAIN_STOP = "2.5n"


class BenchError(RuntimeError):
    pass


CPU_SECONDS = {}


# column 15's core on its bitlines, with the bitlines' wire as in the top level
COLUMN_15 = """xcore bl blb preb sae dout biasen rwl rst stby done vdd 0 core
xcbl bl 0 cap_cmim w=9u l=9u
xcblb blb 0 cap_cmim w=9u l=9u
xwbl bl 0 cparasitic c=12f
xwblb blb 0 cparasitic c=12f
xload dout_load dout vddb 0 sg13g2_inv_1"""


def input_pair(left_drain, right_drain):
    """The sense amplifier's tail and input pair, sized as in spice/sense_amp.spice, with the tail fully on."""
    sizes = device_sizes((ROOT / "spice/sense_amp.spice").read_text(), "sense_amp", ("xtail", "xinl", "xinr"))
    return (f"xtail cs vdd 0 0 sg13_lv_nmos {sizes['xtail']}\n"
            f"xinl {left_drain} inl cs 0 sg13_lv_nmos {sizes['xinl']}\n"
            f"xinr {right_drain} inr cs 0 sg13_lv_nmos {sizes['xinr']}")


def point_name(vdd, temp):
    return f"{vdd:.2f}V_{temp:g}C"


def preamble(title, header, netlist, vdd, temp):
    """Title, models, cells and the point's supply and temperature, which override the header's."""
    return f"""glowread model bench: {title}
.include {header}
.include {netlist}
.include {stdcell_netlist()}
.param vdd={vdd:g}
.temp {temp:g}
btemp temp_check 0 v=temper
"""


# The header's .param vdd and .temp come first, and ngspice takes the last
# definition. Each run prints the supply and the temperature that it really
# simulated, and check_point() holds them to the point.
POINT_CHECK = """let vdd_check = mean(v(vdd))
let temp_check = mean(v(temp_check))
print vdd_check temp_check
"""

WRDATA = """set wr_singlescale
set wr_vecnames
"""


def save_lines(name, vectors, stop=""):
    listed = " ".join(vectors)
    return f"""save {listed} v(vdd) v(temp_check)
{stop}run
{POINT_CHECK}{WRDATA}wrdata {name}.txt {listed}
"""


# decks

def cell_deck(header, netlist, vdd, temp, name):
    return preamble("cell read current", header, netlist, vdd, temp) + f"""
vdd vdd 0 {{vdd}}

* WL from a kit buffer on its own supply, stepped 10 mV for gm/I
vwl wl_supply 0 {{vdd}}
xdwl wl wl_supply wl_supply 0 sg13g2_buf_1
vbl bl 0 {{vdd}}
vblb blb 0 {{vdd}}
xcell bl blb wl vdd 0 bitcell
.nodeset v(xcell.q)=0 v(xcell.qb)={{vdd}}

* The cell has a run of its own: a larger circuit sends the operating point
* through gmin stepping, which drops the nodeset and can leave the cell at
* its metastable point.
.dc vbl {{vdd}} {{vdd - {BL_DROP}}} -{BL_STEP} vwl {{vdd - {WL_STEP}}} {{vdd}} {WL_STEP}
.control
set num_threads=1
{save_lines(name, ["i(vbl)", "v(wl)", "v(xcell.q)"])}.endc
.end
"""


def point_deck(header, netlist, vdd, temp, name):
    """Sense-amplifier input pair and inverter chain at one point, two circuits in one run."""
    stages = "\n".join(f"xchain{stage} chain{stage + 1} chain{stage} vddb 0 sg13g2_buf_1"
                       for stage in range(CHAIN_STAGES))
    buffers = ["xdchain", *(f"xchain{stage}" for stage in range(CHAIN_STAGES)), "xload"]
    outputs = [f"chain{stage}" for stage in range(CHAIN_STAGES + 1)] + ["chain_load"]
    rests = "\n".join([".nodeset " + " ".join(f"v({buffer}.net1)={{vdd}}" for buffer in buffers),
                        ".nodeset " + " ".join(f"v({output})=0" for output in outputs)])
    return preamble("input pair and inverter chain", header, netlist, vdd, temp) + f"""
vdd vdd 0 {{vdd}}
vbench vddb 0 {{vdd}}

* Input pair of the sense amplifier with its tail fully on and both gates
* 50 mV below VDD, as in the integration phase that decides. The schematic
* sense amplifier's own metastable point leaves the pair in deep triode (cs
* and sl near 20 mV at tt). The drains sit at VDD through meters, and a
* noiseless B source gives the difference of their currents.
vinl inl 0 dc {{vdd - 0.05}} ac 1
vinr inr 0 dc {{vdd - 0.05}}
{input_pair("dl", "dr")}
vdl vdd dl 0
vdr vdd dr 0
bout pair_out 0 v=(i(vdl) - i(vdr)) * 1k

* inverter chain, its nodes set to where they rest, which spares the three
* operating points gmin stepping
vchain chain_source 0 pwl(0 0 0.1n 0 0.15n {{vdd}})
xdchain chain0 chain_source vddb 0 sg13g2_buf_2
{stages}
xload chain_load chain{CHAIN_STAGES} vddb 0 sg13g2_buf_1
{rests}

.control
set num_threads=1
op
{POINT_CHECK}let input_gm = @n.xinl.nsg13_lv_nmos[gm]
let input_current = @n.xinl.nsg13_lv_nmos[ids]
print input_gm input_current
noise v(pair_out) vinl dec 20 {NOISE_FROM:g} {NOISE_TO:g}
setplot noise1
{WRDATA}wrdata {name}_noise.txt inoise_spectrum

tran 5p {CHAIN_STOP}
wrdata {name}_chain.txt v(chain0) v(chain{CHAIN_STAGES})
.endc
.end
"""


def typical_pair_deck(header, netlist, vdd, temp):
    return preamble("sense amplifier input pair at tt", header, netlist, vdd, temp) + """
vdd vdd 0 {vdd}
vinl inl 0 {vdd - 0.05}
vinr inr 0 {vdd - 0.05}
""" + input_pair("vdd", "vdd") + """

.control
set num_threads=1
op
""" + POINT_CHECK + """let input_gm = @n.xinl.nsg13_lv_nmos[gm]
let input_current = @n.xinl.nsg13_lv_nmos[ids]
print input_gm input_current
.endc
.end
"""


def capacitance_deck(header, netlist, vdd, temp, names, name):
    cells = "\n".join(f"xcell{row} bl blb wl vdd 0 bitcell\n.ic v(xcell{row}.q)=0 v(xcell{row}.qb)={{vdd}}"
                      for row in range(16))
    return preamble("bitline capacitance of column 15", header, netlist, vdd, temp) + f"""
vdd vdd 0 {{vdd}}
vbench vddb 0 {{vdd}}

* BL moved by 200 mV in 1 ns, about as fast as a read moves it
vbl bl_source 0 pwl(0 {{vdd}} 0.5n {{vdd}} 1.5n {{vdd - 0.2}})
xrbl bl_source bl_meter 0 rppd w=0.5u l=2u
vmeter bl_meter bl 0

* precharge released at 0.3 ns, so BLB floats from VDD as in a read
vpreb preb_source 0 pwl(0 0 0.25n 0 0.3n {{vdd}})
xdpreb preb preb_source vddb 0 sg13g2_buf_1
xdwl wl 0 vddb 0 sg13g2_buf_1
xdsae sae 0 vddb 0 sg13g2_buf_1
xdwen wen 0 vddb 0 sg13g2_buf_1
xddin din 0 vddb 0 sg13g2_buf_1
xdstby stby 0 vddb 0 sg13g2_buf_1
xdrst rst 0 vddb 0 sg13g2_buf_1
xdbias biasen 0 vddb 0 sg13g2_buf_1
xdrwl rwl 0 vddb 0 sg13g2_buf_1

{cells}
xwd din wen bl blb vdd 0 write_driver
{COLUMN_15}
.ic v(xcore.{names.sense_amp}q)={{vdd}} v(xcore.{names.sense_amp}qb)=0

.tran 5p 2.3n
.control
set num_threads=1
{save_lines(name, ["v(bl)", "v(blb)", "i(vmeter)"])}.endc
.end
"""


def read_circuit(names, column, row):
    """Control, decoder and core with the rest of the macro as lumped loads; column adds column 15's cells."""
    wordlines = " ".join(f"wl{line}" for line in range(16))
    lines = [f"""vdd vdd 0 {{vdd}}
vbench vddb 0 {{vdd}}

* pins
vclk clk_source 0 pwl(0 0 {CLOCK_RISE * 1e9 - 0.05:g}n 0 {CLOCK_RISE * 1e9 + 0.05:g}n {{vdd}})
vaddress address_source 0 {"{vdd}" if row else "0"}
xdclk clk clk_source vddb 0 sg13g2_buf_4
xdstby stby 0 vddb 0 sg13g2_buf_2
xdwe we 0 vddb 0 sg13g2_buf_2
xda0 a0 address_source vddb 0 sg13g2_buf_2
xda1 a1 address_source vddb 0 sg13g2_buf_2
xda2 a2 address_source vddb 0 sg13g2_buf_2
xda3 a3 address_source vddb 0 sg13g2_buf_2

xctl clk we stby done preb wlen ren biasen wen sae rst vdd 0 control
xdec a0 a1 a2 a3 wlen ren {wordlines} rwl vdd 0 row_decoder
{COLUMN_15}
xcload dout 0 cparasitic c=5f

* the other 15 columns and the top level's wires"""]
    lines += [f"xc{net} {net} 0 cparasitic c={value}" for net, value in {**OTHER_COLUMNS, **TOP_WIRES}.items()]
    lines += [f"xcwl{line} wl{line} 0 cparasitic c={OTHER_CELLS_WL}" for line in range(16)]
    if not column:
        lines += [f"xcwlown{line} wl{line} 0 cparasitic c={OWN_CELL_WL}" for line in range(16)]
    else:
        lines += ["", "* column 15, cells from their stored state", "xddin din 0 vddb 0 sg13g2_buf_1",
                  "xwd din wen bl blb vdd 0 write_driver"]
        for cell, bit in SLICE_BITS.items():
            q, qb = ("{vdd}", "0") if bit else ("0", "{vdd}")
            lines += [f"xcell{cell} bl blb wl{cell} vdd 0 bitcell", f".ic v(xcell{cell}.q)={q} v(xcell{cell}.qb)={qb}"]

    # DOUT starts opposite to the read, as in the split bench
    q, qb = ("0", "{vdd}") if SLICE_BITS[row] else ("{vdd}", "0")
    lines.append(f".ic v(xcore.{names.sense_amp}q)={q} v(xcore.{names.sense_amp}qb)={qb}")
    return "\n".join(lines) + "\n"


# The trapezoidal rule with steps of up to 200 ps moved the slice's split by
# 0.75 mV and wl0 to SAE by 1.4 ps against gear at 1 ps, at a fifth of the
# cost. The operating point always ends in gmin stepping, so noopiter skips
# the 100 plain iterations before it (a tenth of a run, same waves).
READ_ANALYSIS = f""".option klu method=trap noopiter
.tran 20p {READ_STOP} 0 200p
"""


def timer_deck(header, metered, vdd, temp, names, name):
    vectors = ["v(wl0)", "v(rwl)", "v(sae)", f"v(xcore.{names.timer}up)", f"v(xcore.{names.timer}dn)",
               names.meter_current("vrampup"), names.meter_current("vrampdn"),
               f"v(xcore.{names.sense_amp}outl)", f"v(xcore.{names.sense_amp}outr)"]
    return preamble("read of row 0 without the column, timer ramps metered", header, metered, vdd, temp) + f"""
{read_circuit(names, False, 0)}
{READ_ANALYSIS}.control
set num_threads=1
{save_lines(name, vectors, latch_stop(names))}.endc
.end
"""


def slice_deck(header, netlist, vdd, temp, names, row, name):
    return preamble(f"slice of column 15, read of row {row}", header, netlist, vdd, temp) + f"""
{read_circuit(names, True, row)}
{READ_ANALYSIS}.control
set num_threads=1
{save_lines(name, ["v(clk)", "v(sae)", f"v(wl{row})", "v(bl)", "v(blb)",
                    f"v(xcore.{names.sense_amp}outl)", f"v(xcore.{names.sense_amp}outr)"], latch_stop(names))}.endc
.end
"""


def column_loads():
    """The capacitors and wires of a schematic column (spice/column.spice), on the deck's nets."""
    nets = {"BL": "bl", "BLB": "blb", "SAE": "sae", "PREB": "preb", "DOUT": "dout", "VSS": "0"}
    lines, inside = [], False
    for line in (ROOT / "spice/column.spice").read_text().splitlines():
        fields = line.split()
        if fields[:2] == [".subckt", "column"]:
            inside = True
        elif fields[:1] == [".ends"]:
            inside = False
        elif inside and len(fields) > 3 and fields[3] in ("cap_cmim", "cparasitic"):
            lines.append(" ".join([f"{fields[0]}"] + [nets.get(net, net) for net in fields[1:3]] + fields[3:]))
    if not lines:
        raise BenchError("spice/column.spice: no bitline capacitors in subcircuit column")
    return "\n".join(lines)


# Two schematic sense amplifiers' worth of reads: one column with its 16 cells,
# precharge and write driver, its sense amplifier on a supply of its own. SAE
# follows the wordline by the slice's own wl-to-SAE time at this corner and the
# wordline closes 300 ps after it. Reads of rows 0 and 15 alternate, so the
# latch flips every time, and the supply is integrated over the second and
# third reads, reset included.
ENERGY_PERIOD = 10e-9
ENERGY_READS = 3


def sense_energy_deck(header, netlist, vdd, temp, wl_to_sae, name):
    def pulses(start, stop, cycles):
        points = ["0 0"]
        for cycle in cycles:
            begin, end = cycle * ENERGY_PERIOD + start, cycle * ENERGY_PERIOD + stop
            points += [f"{begin * 1e9 - 0.05:.4f}n 0", f"{begin * 1e9 + 0.05:.4f}n {{vdd}}",
                       f"{end * 1e9 - 0.05:.4f}n {{vdd}}", f"{end * 1e9 + 0.05:.4f}n 0"]
        return " ".join(points)

    clock, reset = 0.5e-9, 5.5e-9
    wordline = clock + 1.0e-9
    sense = wordline + wl_to_sae
    cycles = range(ENERGY_READS)
    cells = []
    for row in range(16):
        line = {0: "wl0", 15: "wl15"}.get(row, "wloff")
        q, qb = ("{vdd}", "0") if SLICE_BITS[row] else ("0", "{vdd}")
        cells += [f"xcell{row} bl blb {line} vdd 0 bitcell", f".ic v(xcell{row}.q)={q} v(xcell{row}.qb)={qb}"]
    cells = "\n".join(cells)
    start, stop = ENERGY_PERIOD, ENERGY_READS * ENERGY_PERIOD
    return preamble("sense amplifier energy, one schematic column", header, netlist, vdd, temp) + f"""
vdd vdd 0 {{vdd}}
vsa vsa 0 {{vdd}}
vbench vddb 0 {{vdd}}

* PREB and SAE from the clock, the wordlines of rows 0 and 15 in turn
vpreb preb_source 0 pwl({pulses(clock, reset, cycles)})
vsae sae_source 0 pwl({pulses(sense, reset, cycles)})
vwl0 wl0_source 0 pwl({pulses(wordline, sense + 0.3e-9, cycles[0::2])})
vwl15 wl15_source 0 pwl({pulses(wordline, sense + 0.3e-9, cycles[1::2])})
xdpreb preb preb_source vddb 0 sg13g2_buf_2
xdsae sae sae_source vddb 0 sg13g2_buf_2
xdwl0 wl0 wl0_source vddb 0 sg13g2_buf_2
xdwl15 wl15 wl15_source vddb 0 sg13g2_buf_2
xdwloff wloff 0 vddb 0 sg13g2_buf_1
xdwen wen 0 vddb 0 sg13g2_buf_1
xddin din 0 vddb 0 sg13g2_buf_1

{cells}
{column_loads()}
xpre bl blb preb vdd precharge
xwd din wen bl blb vdd 0 write_driver
xsa bl blb sae dout vsa 0 sense_amp_wired
xload dout_load dout vddb 0 sg13g2_inv_1
xcload dout 0 cparasitic c=5f
.ic v(xsa.q)={{vdd}} v(xsa.qb)=0

.option klu
.tran 20p {stop * 1e9:g}n 0 100p
.control
set num_threads=1
save v(vdd) v(temp_check) v(vsa) i(vsa) v(dout)
run
{POINT_CHECK}let sense_power = -i(vsa) * v(vsa)
meas tran sense_energy integ sense_power from={start * 1e9:g}n to={stop * 1e9:g}n
let sense_amp_energy_fj = sense_energy / {ENERGY_READS - 1} * 1e15
meas tran dout_first find v(dout) at={(ENERGY_PERIOD + reset) * 1e9 - 0.5:g}n
meas tran dout_second find v(dout) at={(2 * ENERGY_PERIOD + reset) * 1e9 - 0.5:g}n
print sense_amp_energy_fj dout_first dout_second
.endc
.end
"""


# runs

def run_deck(folder, name, text):
    """Run one deck with ngspice in folder and return its log, or raise BenchError."""
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(text)
    with open(log, "w") as out:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    CPU_SECONDS[name] = usage.ru_utime + usage.ru_stime
    code = os.waitstatus_to_exitcode(status)
    output = log.read_text()
    if code != 0:
        raise BenchError(f"{name}: ngspice exited {code}; see {log}")
    try:
        check_log(output, name)
    except MeasureError as error:
        raise BenchError(f"{error}; see {log}") from None
    return output


def figures_of(log, expected, name):
    try:
        return parse_figures(log, expected)
    except ValueError as error:
        raise BenchError(f"{name}: {error}") from None


def checked(log, name, vdd, temp, expected=()):
    figures = figures_of(log, ("vdd_check", "temp_check", *expected), name)
    check_point(figures, vdd, temp, name)
    return figures


def gm_over_i(figures, name):
    if figures["input_current"] <= 0 or figures["input_gm"] <= 0:
        raise BenchError(f"{name}: the input device carries no current or has no gain")
    return figures["input_gm"] / figures["input_current"]


def typical_point():
    limits = tomllib.loads(LIMITS.read_text())
    for corner in limits.get("corner", []):
        if corner.get("name") == "tt":
            return float(corner["vdd"]), float(corner["temp"])
    raise BenchError(f"{LIMITS} has no corner named tt")


class Point:
    """One supply and temperature at the corner's process, and the runs that measure it there."""

    def __init__(self, bench, vdd, temp):
        self.bench = bench
        self.vdd = vdd
        self.temp = temp
        self.label = point_name(vdd, temp)

    def run_cell(self):
        bench = self.bench
        name = f"cell_{self.label}"
        log = run_deck(bench.folder, name, cell_deck(bench.header, bench.netlist, self.vdd, self.temp, name))
        checked(log, name, self.vdd, self.temp)
        table = bench.table(name, ["v-sweep", "i(vbl)", "v(wl)", "v(xcell.q)"])
        self.cell = cell_current(table, self.vdd, WL_STEP, self.vdd - GM_DROP)

    def run_blocks(self):
        bench = self.bench
        name = f"blocks_{self.label}"
        log = run_deck(bench.folder, name, point_deck(bench.header, bench.netlist, self.vdd, self.temp, name))
        figures = checked(log, name, self.vdd, self.temp, ("input_gm", "input_current"))
        self.input_gm_over_i = gm_over_i(figures, name)
        self.noise_spectrum = bench.table(f"{name}_noise", ["frequency", "inoise_spectrum"])
        self.chain = chain_delay(bench.waves(f"{name}_chain"), self.vdd, "chain0", f"chain{CHAIN_STAGES}")

    def run_timer(self):
        bench = self.bench
        name = f"timer_{self.label}"
        text = timer_deck(bench.header, bench.metered, self.vdd, self.temp, bench.names, name)
        checked(run_deck(bench.folder, name, text), name, self.vdd, self.temp)
        self.timer = timer_figures(bench.waves(name), self.vdd, bench.names)

    def integrate_noise(self):
        # A box-car integration over t_int passes noise up to 1 / (2 t_int).
        self.band = 1 / (2 * self.timer.t_int)
        spectrum = self.noise_spectrum
        self.noise = integrated_noise(spectrum["frequency"], spectrum["inoise_spectrum"], NOISE_FROM, self.band)

    def parameters(self):
        """The model's parameters at this point. C_BL always comes from the corner's own run."""
        cell, timer = self.cell, self.timer
        return {
            "process": self.bench.process, "vdd": self.vdd, "temp": self.temp,
            "cell_iv": {"v_bl": cell.v_bl, "i_ua": cell.i_ua},
            "access_gm_over_i": cell.gm_over_i,
            "c_bl_ff": self.bench.c_bl * 1e15,
            "i_up_ua": timer.i_up * 1e6, "i_dn_ua": timer.i_dn * 1e6,
            "c_up_ff": timer.c_up * 1e15, "c_dn_ff": timer.c_dn * 1e15,
            "v_x": timer.v_x, "t_0_ps": timer.t_0 * 1e12, "t_f_ps": timer.t_f * 1e12,
            "input_gm_over_i": self.input_gm_over_i, "input_gm_over_i_tt": self.bench.typical_gm_over_i,
            "noise_mv": self.noise * 1e3, "chain_delay_ps": self.chain * 1e12,
        }


class Bench:
    """The corner's own runs: bitline capacitance, the slice's reads and the input pair at tt."""

    def __init__(self, folder, header, netlist, vdd):
        self.folder = folder
        self.header = header
        self.netlist = netlist
        self.vdd = vdd
        self.process = os.environ["SIGNOFF_PROCESS"]
        self.temp = float(os.environ["SIGNOFF_TEMP"])
        self.reads = {}

        text = Path(netlist).read_text()
        self.names = core_names(text)
        self.metered = folder / "cells_metered.spice"
        self.metered.write_text(meter_ramps(text))

    def table(self, name, required):
        try:
            return read_table(self.folder / f"{name}.txt", required)
        except TableError as error:
            raise BenchError(str(error)) from None

    def waves(self, name):
        try:
            return read_waves(self.folder / f"{name}.txt")
        except WaveError as error:
            raise BenchError(str(error)) from None

    def run_capacitance(self):
        name = "bitline"
        text = capacitance_deck(self.header, self.netlist, self.vdd, self.temp, self.names, name)
        checked(run_deck(self.folder, name, text), name, self.vdd, self.temp)
        self.c_bl, self.c_bl_alone = bitline_capacitance(self.waves(name), 0.5e-9, 2.2e-9)

    def run_slice(self, row):
        name = f"slice_row{row}"
        text = slice_deck(self.header, self.netlist, self.vdd, self.temp, self.names, row, name)
        checked(run_deck(self.folder, name, text), name, self.vdd, self.temp)
        split, wl_to_sae = slice_read(self.waves(name), self.vdd, 0.0, row, SLICE_BITS[row])
        if split <= 0:
            raise BenchError(f"{name}: the split at SAE is {split * 1e3:.2f} mV, against the stored bit")
        self.reads[row] = split, wl_to_sae

    def run_sense_energy(self):
        """Energy a read of one schematic sense amplifier, with SAE timed as the slice's read of row 0."""
        name = "sense_energy"
        text = sense_energy_deck(self.header, self.netlist, self.vdd, self.temp, self.reads[SLICE_ROWS[0]][1], name)
        figures = checked(run_deck(self.folder, name, text), name, self.vdd, self.temp,
                          ("sense_amp_energy_fj", "dout_first", "dout_second"))
        # Row 15 holds 1 and row 0 holds 0 on this column, so DOUT must follow.
        if not (figures["dout_first"] > self.vdd / 2 > figures["dout_second"]):
            raise BenchError(f"{name}: DOUT reads {figures['dout_first']:.3f} and {figures['dout_second']:.3f} V "
                             "after rows 15 and 0, so the sense amplifier did not decide both ways")
        self.sense_energy = figures["sense_amp_energy_fj"]

    def run_typical_pair(self):
        vdd, temp = typical_point()
        header = self.folder / "header_tt.spice"
        header.write_text(typical_header(Path(self.header).read_text(), vdd, temp))
        name = "pair_tt"
        log = run_deck(self.folder, name, typical_pair_deck(header, self.netlist, vdd, temp))
        self.typical_gm_over_i = gm_over_i(checked(log, name, vdd, temp, ("input_gm", "input_current")), name)


def run_all(jobs):
    """Run the callables, at most PARALLEL at once, and raise the first failure."""
    with ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        futures = [pool.submit(job) for job in jobs]
        for future in futures:
            future.result()


def main():
    given = environment("model")
    if given is None:
        return 2
    folder, header, netlist, vdd = given
    try:
        import glowread.model as model
        ModelError = model.ModelError
    except (ImportError, AttributeError) as error:
        print(f"model: the model cannot be used: {error}", file=sys.stderr)
        return 1

    try:
        bench = Bench(folder, header, netlist, vdd)
        points = [Point(bench, point_vdd, point_temp) for point_vdd in GRID_VDD for point_temp in GRID_TEMP]
        own = [point for point in points if math.isclose(point.vdd, vdd) and math.isclose(point.temp, bench.temp)]
        if len(own) != 1:
            raise BenchError(f"the corner ({vdd:g} V, {bench.temp:g} C) is not one of the grid's points")

        # The corner's own point is the grid point at its supply and temperature.
        jobs = [partial(bench.run_slice, row) for row in SLICE_ROWS]
        jobs += [bench.run_capacitance, bench.run_typical_pair]
        for point in points:
            jobs += [point.run_timer, point.run_cell, point.run_blocks]
        run_all(jobs)
        bench.run_sense_energy()
        for point in points:
            point.integrate_noise()

        corner = own[0].parameters()
        grid = [point.parameters() for point in points]
        write_json(folder / "corner.json", corner)
        for point, parameters in zip(points, grid):
            write_json(folder / f"point_{point.label}.json", parameters)

        measured = model.load_measured(MEASURED)
        result = model.evaluate(corner, grid, measured)
    except (BenchError, MeasureError, NetlistError, TableError, WaveError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    except ModelError as error:
        print(f"model: the model failed: {error}", file=sys.stderr)
        return 1

    return report(folder, bench, own[0], corner, grid, measured, result, model)


def write_json(path, data):
    path.write_text(json.dumps(data, indent=1, default=plain) + "\n")


def plain(value):
    """numpy scalars and arrays as JSON numbers and lists."""
    if hasattr(value, "tolist"):
        return value.tolist()
    raise TypeError(f"{type(value).__name__} is not JSON serializable")


def report(folder, bench, own, corner, grid, measured, result, model):
    split_model = float(result["split_mv"])
    slices = {row: bench.reads[row][0] * 1e3 for row in SLICE_ROWS}
    errors = {row: 100 * abs(split_model - split) / split for row, split in slices.items()}
    worst = result["worst"]
    worst_log10 = float(worst["log10_p_frame"]) if "log10_p_frame" in worst else math.log10(worst["p_frame"])

    # Both reads are held to the model, so the judged error is the larger one.
    smallest, largest = model.split_extremes(result["grid"])
    figures = {
        "split_slice_mv": min(slices.values()),
        "split_slice_max_mv": max(slices.values()),
        "split_model_mv": split_model,
        "split_error_pct": max(errors.values()),
        **{f"split_slice_row{row}_mv": split for row, split in slices.items()},
        **{f"split_error_row{row}_pct": error for row, error in errors.items()},
        "split_chain_mv": float(result["split_chain_mv"]),
        "t_w_ps": float(result["t_w_ps"]),
        "slice_wl_to_sae_ps": bench.reads[SLICE_ROWS[0]][1] * 1e12,
        "chain_delay_ps": own.chain * 1e12,
        "noise_estimate_mv": own.noise * 1e3,
        "p_frame_worst_log10": worst_log10,
        "c_bl_ff": bench.c_bl * 1e15,
        "c_bl_alone_ff": bench.c_bl_alone * 1e15,
        "i_cell_ua": own.cell.i_ua[-1],
        "t_0_ps": own.timer.t_0 * 1e12,
        "ramp_ps": own.timer.ramp * 1e12,
        "t_f_ps": own.timer.t_f * 1e12,
        "input_gm_over_i": own.input_gm_over_i,
        "sense_amp_energy_fj": bench.sense_energy,
        "split_grid_min_mv": smallest["split_mv"],
        "split_grid_max_mv": largest["split_mv"],
    }
    bad = [name for name, value in figures.items() if not math.isfinite(value)]
    if bad:
        print(f"model: figures not finite: {', '.join(bad)}", file=sys.stderr)
        return 1

    write_json(folder / "model_grid.json", {
        "corner": os.environ.get("SIGNOFF_CORNER"), "process": bench.process,
        "note": "C_BL of every grid point is the corner's own. noise_mv is an estimate from .noise of the "
                "sense amplifier's input pair, since ngspice has no periodic noise analysis",
        "slice": {f"row{row}": {"split_mv": bench.reads[row][0] * 1e3, "wl_to_sae_ps": bench.reads[row][1] * 1e12}
                  for row in SLICE_ROWS},
        "corner_parameters": corner, "grid_parameters": grid, "measured": measured,
        "figures": figures, "result": result,
    })

    print(f"C_BL at every grid point is the corner's own ({bench.c_bl * 1e15:.2f} fF); "
          "t_0 comes from each point's own timer run")
    print(f"noise is an estimate: .noise of the input pair from {NOISE_FROM / 1e6:g} MHz to "
          f"{own.band / 1e9:.2f} GHz, since ngspice has no periodic noise analysis")
    print(f"worst frame failure of the {bench.process} grid at {worst['vdd']:g} V and {worst['temp']:g} C")
    print(f"largest model split of the {bench.process} grid at {largest['vdd']:g} V and {largest['temp']:g} C")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(cpu_summary())
    return 0


def cpu_summary():
    kinds = {}
    for name, seconds in CPU_SECONDS.items():
        kind = name.split("_")[0]
        kinds[kind] = kinds.get(kind, 0.0) + seconds
    parts = ", ".join(f"{kind} {seconds:.1f}" for kind, seconds in sorted(kinds.items(), key=lambda item: -item[1]))
    return f"ngspice CPU: {sum(CPU_SECONDS.values()):.1f} s in {len(CPU_SECONDS)} runs ({parts})"


if __name__ == "__main__":
    sys.exit(main())
