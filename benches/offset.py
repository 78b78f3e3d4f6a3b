#!/usr/bin/env python3
"""Sense-amplifier offset of the core: one mismatch sample, found by bisection.

The bitlines are driven through the kit's high-ohmic poly resistors from a
common level 50 mV below VDD, split by the differential input, with precharge
off. SAE then fires once and the latch outputs are read. About 150 kOhm into
the bitline capacitance gives a time constant near 10 ns, so the bitlines float
through the decision as they do in the column. All decisions of a sample run in one ngspice
process on the same header, so every run sees the sample's draw.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from glowread.bench import environment  # noqa: E402
from glowread.offset import (  # noqa: E402
    DecisionError, OffsetRangeError, PipedNgspice, bisect_offset, sense_amp_prefix, stdcell_netlist,
)

# The range is lopsided so that no step lands on exactly zero, where a
# mismatch-free run has no answer.
LOW_MV = -60.0
HIGH_MV = 61.0
STEPS = 8

DECK = """\
glowread sense-amplifier offset decision
.include {header}
.include {netlist}
.include {stdcells}
.param vcm={{vdd - 0.05}}

vdd vdd 0 {{vdd}}
vbench vddb 0 {{vdd}}

* differential input through the kit's resistors. A low source resistance
* would restore the bitlines from the kickback within the decision, and its
* own mismatch would then enter the offset. Each decision sets the two sources.
vpos pos 0 {{vcm}}
vneg neg 0 {{vcm}}
xrpos pos bl 0 rhigh w=0.5u l=50u
xrneg neg blb 0 rhigh w=0.5u l=50u
xcbl bl 0 cap_cmim w=9u l=9u
xcblb blb 0 cap_cmim w=9u l=9u

* SAE fires once; precharge off, timer held in standby. The buffer and the
* lump give SAE a 10 to 90 % rise near the 175 ps that the control block's
* driver gives the 16 columns at tt (the model bench's slice, commit 6b9bcbc).
* Nothing moves before SAE, so it fires at 0.1 ns.
vsae sae_src 0 pwl(0 0 0.05n 0 0.15n {{vdd}})
xdsae sae sae_src vddb 0 sg13g2_buf_4
xcsae sae 0 cparasitic c=90f
xdpreb preb vddb vddb 0 sg13g2_buf_1
xdstby stby vddb vddb 0 sg13g2_buf_1
xdrst rst vddb vddb 0 sg13g2_buf_1
xdbias biasen 0 vddb 0 sg13g2_buf_1
xdrwl rwl 0 vddb 0 sg13g2_buf_1

xcore bl blb preb sae dout biasen rwl rst stby done vdd 0 core
xload dout_load dout vddb 0 sg13g2_inv_1
.ic v(xcore.{sa}q)=0 v(xcore.{sa}qb)={{vdd}}

* Each decision's run stops once either output is below 0.1 V, where the latch
* can no longer turn, so most decisions end well before 4.1 ns.
.control
set num_threads=1
stop when v(xcore.{sa}outl) < 0.1
stop when v(xcore.{sa}outr) < 0.1
.endc
.end
"""

# One decision, after the sources are set. Old plots go first, so that a run that
# fails cannot leave the last decision's outputs to be read again. Steps of 3 ps
# give the offsets of 2 ps steps, and 4 ps moved one sample of 30 (note on bench
# run time).
DECISION = """\
destroy all
tran 3p 4.1n
let last = length(time) - 1
let outl_v = v(xcore.{sa}outl)[last]
let outr_v = v(xcore.{sa}outr)[last]
print outl_v outr_v
"""


def decide_factory(simulator, sa, vdd):
    common = vdd - 0.05
    analysis = DECISION.format(sa=sa).splitlines()

    def decide(vd_mv):
        vd = float(f"{vd_mv:.6f}") * 1e-3
        where = f"at {vd_mv:.3f} mV"
        sources = [f"alter vpos dc={common + vd / 2!r}", f"alter vneg dc={common - vd / 2!r}"]
        figures = simulator.figures(sources + analysis, ("outl_v", "outr_v"), where)
        if abs(figures["outl_v"] - figures["outr_v"]) < 0.1 * vdd:
            raise DecisionError(f"the latch has not resolved 4 ns after SAE {where}; see {simulator.log_path}")
        return figures["outl_v"] < figures["outr_v"]

    return decide


def main():
    given = environment("offset")
    if given is None:
        return 2
    folder, header, netlist, vdd = given
    sa = sense_amp_prefix(netlist)
    text = DECK.format(header=header, netlist=netlist, stdcells=stdcell_netlist(), sa=sa)
    try:
        with PipedNgspice(folder, "offset", text) as simulator:
            offset = bisect_offset(decide_factory(simulator, sa, vdd), LOW_MV, HIGH_MV, STEPS)
    except (DecisionError, OffsetRangeError) as error:
        print(f"offset: {error}", file=sys.stderr)
        return 1
    print(f"offset_mv = {offset:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
