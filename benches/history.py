#!/usr/bin/env python3
"""Sense-amplifier offset after each previous decision and after a write of each value, on the core.

Before the test input, either SAE fires once on a 100 mV input of one sign and
falls for 6 ns, as between two reads at 100 MHz, or one bitline is pulled to
ground and restored to VDD while SAE stays low, as a write and the precharge
after it leave the column. SAE then fires on the test input.
"""

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from glowread.bench import environment  # noqa: E402
from glowread.offset import (  # noqa: E402
    DecisionError, OffsetRangeError, bisect_offset, run_decision, sense_amp_prefix, stdcell_netlist,
)

LOW_MV = -40.0
HIGH_MV = 41.0
STEPS = 7
PREVIOUS_MV = 100.0

# Bitline sources and SAE of each case. The test input follows at 5.1 ns and
# SAE fires on it at 10 ns.
READ_SAE = "0 0 0.95n 0 1.05n {vdd} 3.95n {vdd} 4.05n 0 9.95n 0 10.05n {vdd}"
WRITE_SAE = "0 0 9.95n 0 10.05n {vdd}"


def source(start, test_sign, pulled=False):
    """PWL points of one bitline source: its start level, a write's pull to ground, then the test input."""
    points = [f"0 {start}"]
    if pulled:
        points += [f"1n {start} 1.1n 0 4n 0 4.1n {start}"]
    points += [f"5n {start} 5.1n {{vcm {test_sign} vd/2}}"]
    return " ".join(points)


def read_case(previous_mv):
    high, low = ("{vcm + vh/2}", "{vcm - vh/2}") if previous_mv > 0 else ("{vcm - vh/2}", "{vcm + vh/2}")
    return {"pos": source(high, "+"), "neg": source(low, "-"), "sae": READ_SAE, "previous_mv": f"{abs(previous_mv):g}"}


def write_case(bit):
    # A write of 1 pulls BLB low, a write of 0 pulls BL low.
    return {"pos": source("{vdd}", "+", pulled=not bit), "neg": source("{vdd}", "-", pulled=bool(bit)),
            "sae": WRITE_SAE, "previous_mv": "0"}


CASES = {
    "after_one": read_case(PREVIOUS_MV),
    "after_zero": read_case(-PREVIOUS_MV),
    "after_write_one": write_case(1),
    "after_write_zero": write_case(0),
}

DECK = """\
glowread sense-amplifier offset after a previous decision or write
.include {header}
.include {netlist}
.include {stdcells}
.param vcm={{vdd - 0.05}}
.param vh={previous_mv}m
.param vd={vd_mv}m

vdd vdd 0 {{vdd}}
vbench vddb 0 {{vdd}}

* previous input or write, then the test input while SAE is low
vpos pos 0 pwl({pos})
vneg neg 0 pwl({neg})
xrpos pos bl 0 rppd w=0.5u l=2u
xrneg neg blb 0 rppd w=0.5u l=2u
xcbl bl 0 cap_cmim w=9u l=9u
xcblb blb 0 cap_cmim w=9u l=9u

* precharge off, timer held in standby
vsae sae_src 0 pwl({sae})
xdsae sae sae_src vddb 0 sg13g2_buf_4
xcsae sae 0 cparasitic c=65f
xdpreb preb vddb vddb 0 sg13g2_buf_1
xdstby stby vddb vddb 0 sg13g2_buf_1
xdrst rst vddb vddb 0 sg13g2_buf_1
xdbias biasen 0 vddb 0 sg13g2_buf_1
xdrwl rwl 0 vddb 0 sg13g2_buf_1

xcore bl blb preb sae dout biasen rwl rst stby done vdd 0 core
xload dout_load dout vddb 0 sg13g2_inv_1

.tran 2p 13n
.control
set num_threads=1
run
meas tran first_l find v(xcore.{sa}outl) at=3.9n
meas tran first_r find v(xcore.{sa}outr) at=3.9n
meas tran outl_v find v(xcore.{sa}outl) at=12.9n
meas tran outr_v find v(xcore.{sa}outr) at=12.9n
.endc
.end
"""


def deck_text(case, header, netlist, stdcells, sa, vd_mv):
    return DECK.format(header=header, netlist=netlist, stdcells=stdcells, sa=sa, vd_mv=f"{vd_mv:.6f}", **case)


def decide_factory(folder, header, netlist, vdd, name):
    case = CASES[name]
    stdcells = stdcell_netlist()
    sa = sense_amp_prefix(netlist)
    count = 0

    def decide(vd_mv):
        nonlocal count
        count += 1
        text = deck_text(case, header, netlist, stdcells, sa, vd_mv)
        figures, log = run_decision(folder, f"{name}{count}", text, ("first_l", "first_r", "outl_v", "outr_v"),
                                    f"at {vd_mv:.3f} mV")

        # After a decision, the first one must have gone the previous input's way; after a
        # write, both outputs must still be reset.
        if case["sae"] == READ_SAE:
            if (figures["first_l"] < figures["first_r"]) != (name == "after_one"):
                raise DecisionError(f"the first decision went against the previous input; see {log}")
        elif min(figures["first_l"], figures["first_r"]) < 0.9 * vdd:
            raise DecisionError(f"an output left its reset before SAE; see {log}")
        if abs(figures["outl_v"] - figures["outr_v"]) < 0.1 * vdd:
            raise DecisionError(f"the latch has not resolved 2.9 ns after SAE at {vd_mv:.3f} mV; see {log}")
        return figures["outl_v"] < figures["outr_v"]

    return decide


def main():
    given = environment("history")
    if given is None:
        return 2
    folder, header, netlist, vdd = given

    def search(name):
        return bisect_offset(decide_factory(folder, header, netlist, vdd, name), LOW_MV, HIGH_MV, STEPS)

    try:
        with ThreadPoolExecutor(len(CASES)) as pool:
            offsets = dict(zip(CASES, pool.map(search, CASES)))
    except (DecisionError, OffsetRangeError) as error:
        print(f"history: {error}", file=sys.stderr)
        return 1
    for name, offset in offsets.items():
        print(f"offset_{name}_mv = {offset:.3f}")
    print(f"history_shift_mv = {max(offsets.values()) - min(offsets.values()):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
