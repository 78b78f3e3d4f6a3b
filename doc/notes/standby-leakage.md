# Standby leakage

In standby (STBY high, clock stopped low) no wordline, RWL or BIASEN opens,
the precharge holds every bitline at VDD and each sense amplifier's SR latch
holds its DOUT. The stretch row asks for the IP's supply current in this
state to stay under 1 uA at ff_hot (ff, 1.32 V, 125 C). The standby bench
writes and reads once, raises STBY at 32.5 ns and averages the IP's supply
current from 62.5 to 72.5 ns. The CI run of commit 6b20fea gave 8.51 uA.

Most of that current leaks from the precharged bitlines into the cells. As
one attempt at the row, a copy of the design with a source rail under the
array, raised in standby, cut it off, and the bench read 3.51 uA. That is
still over the row, because the rest sits mostly in the sense amplifiers and
the timer, which are part of the drawn core. The attempt is not in the
design: it was run at tt and, for standby, at ff_hot only, the cells' data
retention over the corners rests on operating-point runs, and the row would
stay missed with it. It is described below so that it can be taken up with
the core's share.

## Where the current went

We copied the deck that `signoff sim signoff/glowread.toml standby --corner
ff_hot` writes, gave each block its own supply and ground nets, joined to the
bench's rails through 0 V sources, and ran the copy with plain ngspice. Every
figure is an average over the bench's own window, and each column adds up to
the bench's figure within 0.01 uA.

| block | from VDD (uA) | into VSS (uA) |
| --- | --- | --- |
| array (256 cells) | 0.67 | 5.45 |
| precharge, columns 0 to 14 | 4.35 | |
| sense amplifier, columns 0 to 14 | 1.66 | 1.38 |
| write driver, all 16 columns | 0.08 | 0.21 |
| row decoder | 0.66 | 0.66 |
| control | 0.43 | 0.44 |
| core (column 15's precharge and sense amplifier, timer) | 0.67 | 0.36 |
| total | 8.52 | 8.51 |

The array took 5.45 uA. Of that, 0.67 uA ran through each cell's own off
pull-up and pull-down, and 4.77 uA came in from the precharged bitlines
through the access device on each cell's low side, 18.6 nA for each of the
256 cells. The precharges (and the core, for column 15) supply that current,
which is why they draw far more from VDD than they return to VSS.

An operating-point run of single devices at ff_hot (outside the repository)
shows why the access devices leak so much. The lv NMOS leaks more as it gets
longer, while the PMOS behaves as usual.

| device (W/L), VDS = 1.32 V | VGS = 0 | VGS = -0.1 V | VGS = -0.3 V |
| --- | --- | --- | --- |
| NMOS 0.15u/0.13u | 2.2 nA | 0.31 nA | 0.007 nA |
| NMOS 0.15u/0.3u | 12.9 nA | 1.25 nA | 0.013 nA |
| NMOS 0.15u/0.9u (cell access) | 18.7 nA | 1.8 nA | 0.015 nA |
| NMOS 1u/0.13u | 7.1 nA | 0.91 nA | 0.017 nA |
| PMOS 1u/0.13u | 14.9 nA | 2.3 nA | 0.063 nA |
| PMOS 1u/0.2u | 4.0 nA | 0.54 nA | 0.011 nA |
| PMOS 0.15u/0.5u (cell pull-up) | 0.46 nA | 0.057 nA | 0.001 nA |

With 0.3 V of reverse body bias on top of VGS = -0.3 V, the access device
leaks 0.004 nA. A negative gate-source voltage on the access devices is
therefore worth more than three orders of magnitude, and we get it by
raising the cells' source rail rather than touching the cell.

## The attempt: an array source rail

The cells' pull-down sources were put on their own rail, VSSA. In the control
block a footer NMOS (48u/0.13u in eight fingers) ties VSSA to VSS whenever
STBY is low, driven by an inverter on STBY. In standby the footer opens and
the cells' own leakage lifts VSSA. Every cell's low node rides up with it,
above its wordline at 0 V, so the access device on that side sees a negative
gate-source voltage and a reverse-biased body, and the bitlines stop feeding
the array. Each cell keeps VDD minus VSSA across it and holds its data. A
diode-connected NMOS (0.3u/0.13u) from VSSA to VSS bounds the rail.

| device | size | role |
| --- | --- | --- |
| xfooter | 48u/0.13u, 8 fingers | VSSA to VSS outside standby, 13 ohm at tt |
| xclamp | 0.3u/0.13u, diode | upper bound on VSSA in standby |
| xactn, xactp | 0.5u/0.13u, 2u/0.2u | footer gate, the inverse of STBY |

Both NMOS are at minimum length because a longer lv NMOS leaks more. The
inverter's PMOS is off in standby, so it is 0.2u long, which cuts its leakage
to a quarter for 40 % less drive.

The bitcell got a separate body pin, VSUB. Cells drawn under logic rules have
their NMOS in the grounded substrate, so the sources can rise but the bodies
stay at VSS, and the old netlist, which tied body to source, could not show
that. The devices and their sizes are unchanged, and so are the replica cells
in the core, whose sources stay on VSS. The array's wire load on VSSA is
estimated at 50 fF.

The rail's standing level in standby comes from a balance between the cells'
leakage into it and the footer's and clamp's leakage out of it. We found it
with operating-point runs of a deck of our own (outside the repository):
the 256 cells with the bodies on VSS, 16 precharges holding the bitlines, the
wordlines at 0 V and the footer off.

| corner | VSSA | array current |
| --- | --- | --- |
| ff, 1.32 V, 125 C | 0.247 V | 324 nA |
| sf, 1.32 V, 125 C | 0.299 V | 59 nA |
| ff, 1.32 V, -40 C | 0.259 V | 3.4 nA |
| tt, 1.2 V, 27 C | 0.218 V | 1.9 nA |
| sf, 1.08 V, -40 C | 0.307 V | 0.40 nA |
| ss, 1.08 V, -40 C | 0.314 V | 0.09 nA |

Without the clamp the rail rose to 0.75 V at ss, -40 C and to 1.04 V at sf,
125 C, and at sf, -40 C the cell lost its data. At those corners the footer's
own leakage was too small against the cells' to hold the rail down. A wider
clamp (1u/0.13u) held VSSA at 0.18 to 0.27 V but drew
more at ff_hot (364 nA).

In the bench the rail never reaches its standing level. Leakage alone charges
its capacitance (the 256 low nodes, the pull-down sources and the wire), so
VSSA is 77 mV at the start of the window and 90 mV at its end. That is
enough, because the access leakage collapses within the first tens of
millivolts. In the window 0.23 uA left the array through VSSA: 0.13 uA
through the footer, 3 nA through the clamp and the rest into the rail's own
capacitance.

On leaving standby the footer pulled VSSA from 49 mV to below 10 mV within
0.3 ns of the STBY source's edge, before the bench's first access. During the
write and the read at ff_hot VSSA rose by at most 5 mV.

## Figures of the attempt

| figure | command | before | after |
| --- | --- | --- | --- |
| leakage_ua | `signoff sim signoff/glowread.toml standby --corner ff_hot` | 8.51 | 3.51 |
| errors, access_ns | `signoff sim signoff/glowread.toml rw --corner tt` | 0, 2.48 | 0, 2.478 |
| split_min_mv, split_max_mv | `signoff sim signoff/glowread.toml split --corner tt` | 204.36, 207.19 | 202.70, 205.52 |
| read_energy_pj | `signoff sim signoff/glowread.toml energy --corner tt` | 4.147 | 4.141 |
| lead_ps | `signoff sim signoff/glowread.toml bias --corner tt` | 159.7 | 159.7 |
| ramp_up_ff, ramp_dn_ff, timer sigma | `signoff sim signoff/glowread.toml timer --corner tt` | 8.86, 28.17, 18.50 ps | 8.86, 28.17, 18.50 ps |

The "before" figures of standby, split and energy were run here on commit
bd9d704, whose circuit is that of 6b20fea, and the rw, bias and timer ones
come from the CI run of 6b20fea. All figures use the extracted core. The
other corners were not run.

The costs were small. The split falls by 1.7 mV because the footer's 4 mV
under a read lowers the cells' current against the replica cells', whose
sources are on VSS. Read energy fell by 0.005 pJ and access time did not
move. The footer adds 48 um of NMOS width beside the array, and the bitcell
has one more pin.

## What is left

The ground side of the same split, on the copy with the source rail (the
supply side was not run again):

| block | into VSS (uA) |
| --- | --- |
| array (bodies and wire loads) | 0.17 |
| VSSA, through the footer and clamp and into its capacitance | 0.23 |
| sense amplifier, columns 0 to 14 | 1.38 |
| write driver, all 16 columns | 0.21 |
| row decoder | 0.70 |
| control, without the footer and clamp | 0.46 |
| core | 0.36 |
| total | 3.51 |

Most of what is left sits in the sense amplifiers and the timer. A sense
amplifier run alone at ff_hot in its standby state drew 101 nA with DOUT low
and 70 nA with DOUT high. Its output PMOS pair (xoutp and xoutp2, 3u each)
leaks 36 nA while DOUT is low, the PMOS of the two output inverters 35 nA,
the tail 11 nA and the SR latch about 16 nA. These devices were widened for
access time (note on access time). The core alone drew 0.35 uA, 0.25 uA of
it in the timer: 75 nA from the four replica cells through the RBL reset,
51 nA through the DONE driver, 34 nA in the comparator and 27 nA in its
inverter.

With the decoder and the control gated away entirely, the sense amplifiers,
the core, the write drivers and the array would still draw 2.35 uA, so
the row cannot be met without changing the sense amplifier and the timer.
The sense amplifier is drawn inside the core, so both changes mean a new
drawn core. The next steps, the first two inside the core:

1. Sense amplifier: cut the supply of the output inverters and the wide
   output devices in standby, and hold DOUT with the SR latch and a small
   keeper. Worth up to about 1.3 uA over the 16 columns, at the price of a
   new core layout and fresh access-time and offset runs.
2. Timer: put the replica cells' sources on VSSA too (75 nA, and the replica
   would then also see the footer's drop during a read), and park the DONE
   driver and the comparator in a state that leaks less (0.11 uA).
3. Row decoder: a header shared by the 17 wordline drivers' output PMOS
   (34 um of 2u/0.13u PMOS, about 0.5 uA). The RWL driver must sit on the same
   header so the timer keeps tracking the wordlines. Worth about 0.4 uA, for
   a slower wordline rise that was not measured.
4. Control: the held-low drivers of SAE (10u), WLEN (6u), WEN (4u) and PREB
   (2u) behind a header. Worth about 0.3 uA, but SAE and WLEN are on the read
   path.

None of these steps was built. The figures for steps 1 and 2 come from the
device currents above, and those for steps 3 and 4 from the device table.
