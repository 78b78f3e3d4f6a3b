#!/usr/bin/env python3
"""Sense-amplifier offset after each previous decision, on the core.

SL and SR have no reset devices, so their level when SAE rises could depend on
the previous decision. SAE fires once on a 100 mV input of one sign, falls for
6 ns as between two reads at 100 MHz, and fires again on the test input.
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

DECK = """\
glowread sense-amplifier offset after a previous decision
.include {header}
.include {netlist}
.include {stdcells}
.param vcm={{vdd - 0.05}}
.param vh={previous_mv}m
.param vd={vd_mv}m

vdd vdd 0 {{vdd}}
vbench vddb 0 {{vdd}}

* previous input, then the test input while SAE is low
vpos pos 0 pwl(0 {{vcm + vh/2}} 5n {{vcm + vh/2}} 5.1n {{vcm + vd/2}})
vneg neg 0 pwl(0 {{vcm - vh/2}} 5n {{vcm - vh/2}} 5.1n {{vcm - vd/2}})
xrpos pos bl 0 rppd w=0.5u l=2u
xrneg neg blb 0 rppd w=0.5u l=2u
xcbl bl 0 cap_cmim w=9u l=9u
xcblb blb 0 cap_cmim w=9u l=9u

* two decisions 6 ns apart; precharge off, timer held in standby
vsae sae_src 0 pwl(0 0 0.95n 0 1.05n {{vdd}} 3.95n {{vdd}} 4.05n 0 9.95n 0 10.05n {{vdd}})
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


def decide_factory(folder, header, netlist, vdd, previous_mv):
    stdcells = stdcell_netlist()
    sa = sense_amp_prefix(netlist)
    tag = "after_one" if previous_mv > 0 else "after_zero"
    count = 0

    def decide(vd_mv):
        nonlocal count
        count += 1
        text = DECK.format(header=header, netlist=netlist, stdcells=stdcells, sa=sa,
                           previous_mv=f"{previous_mv:g}", vd_mv=f"{vd_mv:.6f}")
        figures, log = run_decision(folder, f"{tag}{count}", text, ("first_l", "first_r", "outl_v", "outr_v"),
                                    f"at {vd_mv:.3f} mV")

        # the first decision must have gone the previous input's way
        if (figures["first_l"] < figures["first_r"]) != (previous_mv > 0):
            raise DecisionError(f"the first decision went against {previous_mv:g} mV; see {log}")
        if abs(figures["outl_v"] - figures["outr_v"]) < 0.1 * vdd:
            raise DecisionError(f"the latch has not resolved 2.9 ns after SAE at {vd_mv:.3f} mV; see {log}")
        return figures["outl_v"] < figures["outr_v"]

    return decide


def main():
    given = environment("history")
    if given is None:
        return 2
    folder, header, netlist, vdd = given

    def search(previous_mv):
        decide = decide_factory(folder, header, netlist, vdd, previous_mv)
        return bisect_offset(decide, LOW_MV, HIGH_MV, STEPS)

    try:
        with ThreadPoolExecutor(2) as pool:
            after_one, after_zero = pool.map(search, (PREVIOUS_MV, -PREVIOUS_MV))
    except (DecisionError, OffsetRangeError) as error:
        print(f"history: {error}", file=sys.stderr)
        return 1
    print(f"offset_after_one_mv = {after_one:.3f}")
    print(f"offset_after_zero_mv = {after_zero:.3f}")
    print(f"history_shift_mv = {abs(after_one - after_zero):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
