# Access time with the drawn core

The specification allows 4 ns from the clock edge to valid data at the worst
corner, with the extracted core. The CI run of commit c029aaf missed it at
three corners: 5.59 ns at ss_cold, 4.63 ns at fs_hot and 4.37 ns at sf_cold
(3.54 ns at tt). Column 15, the drawn one, was the slowest output every time.

## Where the time went

We copied the split deck that `signoff sim signoff/glowread.toml split
--corner ss_cold` wrote on commit c029aaf, saved every node instead of the
seven the bench keeps, and ran it with plain ngspice. The read of row 0 at
35 ns (data 0x5555) gave these times from the clock edge.

| step | column 0 (schematic) | column 15 (drawn) |
| --- | --- | --- |
| clock to WLEN | 1239 ps | |
| WLEN to wordline 0 | 311 ps | |
| RWL to DONE | 1485 ps | |
| DONE to SAE | 192 ps | |
| SAE to latch output falling | 550 ps | 775 ps |
| latch output to DOUT | 476 ps (DOUT rising) | 1500 ps (DOUT falling) |
| clock to DOUT | 4.32 ns | 5.57 ns |

Two things stood out. The sense amplifier's tail (0.35u, chosen for energy)
left the latch slow to decide, and the drawn column's output path, sized for
the schematic's loads, drove 5 to 15 fF of wire on every node. DOUT alone
carried 13 fF, most of it on the long port wire from the sense amplifier up
to the core's top edge beside the timer.

## Changes

Each step below was measured the same way, on a copy of the split deck that
signoff wrote for the circuit of that step, at ss_cold.

| step | change | column 15, clock to DOUT |
| --- | --- | --- |
| 1 | tail 1.5u; latch, buffers and output driver about twice as wide; WLEN driver 6u; sense amplifier raised to the timer's top in the drawn core (commit abd09ce) | 4.27 ns |
| 2 | resr drives DOUT low directly and cuts its pull-up, so a falling DOUT skips the latch | 3.94 to 4.00 ns |
| 3 | buffer PMOS 1.2u; comparator inverter, DONE NAND and DONE driver widened, which also shortens DONE to the wordline's close | 3.76 ns |
| 4 | latch PMOS back to 0.5u, xqn1 0.3u and xoutn 0.3u, which step 2 took off the read path | 3.76 ns |

With step 2 in, a copy of the rw_checkerboard deck (the cells of that step,
stopped after 195 ns) gave 4.01 ns at cycle 17, the first read after the
writes, and 3.94 ns at cycle 18. The first read was no longer the much slower
one it had been.

Raising the drawn sense amplifier cut DOUT from 13 to 8 fF and the bitlines'
wire from 18 to 14 fF. That raises column 15's split a little (207 to 211 mV
at ss_cold after step 1, against 198 to 205 mV before).

## What was tried and not kept

- A wider wordline driver (NAND stack 1u and 1.5u, output PMOS 4u) brought RWL
  88 ps sooner at ss_cold, but the bias lead at ff_hot fell to -9.7 ps, so
  bias_startup failed. The clock-to-RWL delay is held by the lead at ff_hot.
- Without the RC stage of the WLEN delay, the clock-to-WLEN delay at ff_hot
  falls from 430 to 238 ps and the lead to -147.4 ps.
- Moving the latch NMOS under their PMOS in the drawn sense amplifier moved
  the spines of outl and outr, which then differed by 2 fF. The drawn core
  then read 1 at every small-split read, so small_split_read failed at all
  three corners. Equal track extents for outl and outr in every channel
  did not restore it, so the row order of commit abd09ce stays.
- A wider SAE driver (first stage 3u and 2u, PMOS 16u) gained about 20 ps for
  60 fJ a read and was left out.

## Cost in read energy

The energy bench at tt went from 3.647 pJ (CI run of c029aaf) to 4.249 pJ
with steps 1 to 3 (`signoff sim signoff/glowread.toml energy --corner tt`).
Copies of that deck with one group set back in the 15 schematic columns gave
the share of each group.

| set back | read energy |
| --- | --- |
| none | 4.249 pJ |
| tail 1u | 4.184 pJ |
| latch PMOS 0.5u | 4.184 pJ |
| output buffers 0.6u and 0.3u | 4.106 pJ |
| WLEN driver 3u | 4.217 pJ |

Step 4 took 4.249 to 4.151 pJ on the same copy. On the copy of the split deck
it left the schematic columns 11 to 26 ps faster. Setting the buffer PMOS back
to 0.6u as well gave 4.078 pJ, but made column 1's falling DOUT 72 ps slower,
so the buffers stay at 1.2u.

## Result

The CI runs of commits c44b24c and 6b20fea (clean clones, the circuit
unchanged between them) met the row at every corner with the same figures,
and with no bit errors.

| corner | access time |
| --- | --- |
| tt | 2.478 ns |
| ss_cold | 3.788 ns |
| ff_hot | 1.992 ns |
| sf_cold | 2.982 ns |
| fs_hot | 3.257 ns |

The split moved to 186.7 to 213.3 mV over the corners (spread 1.14), and DONE
to the wordline's close to 206 to 438 ps.

## Cost in offset

The same run gave an offset sigma of 9.04 mV over the 30 samples (mean
-17.65 mV), against 5.93 mV (mean -9.87 mV) at c029aaf. The row's limit of
10 mV still holds, but the stretch row of 6 mV no longer does. We reran the
offset search of the first ten samples (their headers from that run, with
benches/offset.py) on copies of the extracted netlist with one device changed.

| extracted netlist | mean, 10 samples | sigma, 10 samples |
| --- | --- | --- |
| as drawn, tail 1.5u | -12.69 mV | 11.69 mV |
| tail 1u | -11.37 mV | 10.94 mV |
| tail 0.7u | -10.10 mV | 10.25 mV |
| tail 0.35u | -7.82 mV | 9.15 mV |
| tail 1.5u, SL and SR reset devices of 0.3u added | -23.67 mV over 9 samples, the tenth below -40 mV | 7.80 mV over the 9 |

These ten samples run high against the whole 30 (11.69 against 9.04 mV for
the drawn netlist). The tail accounts for part of the rise only. Longer input
devices (0.2u), cross PMOS of 2u/0.6u and reset PMOS of 1u/0.26u, each tried
the same way, left the ten offsets much as they were (sigma 11.86, 12.50 and
10.38 mV). A copy of the offset deck with ideal 1 kOhm resistors in place of
the kit's rppd between the sources and the bitlines gave 7.40 mV over the same
ten samples (mean -13.11 mV), and moved single samples by up to 21 mV. The
bench's own resistors carry mismatch, and the bitlines recover from the
kickback through them within the decision, so part of the offset figure is
the bench's. In the column the bitlines float while the sense amplifier
decides. An offset bench that keeps them floating, for example through
resistors large enough that nothing recovers within the decision, is not
built yet. Reset devices
on SL and SR move the mean further from zero: the nominal offset from rest
becomes -23.7 mV at tt, against -18.0 mV without them, which is more than the
18 to 30 mV of split that the core's small_split_read row applies. They were
not added back.

The offset search fires from a settled state. The history bench, which fires
once on 100 mV and again 6 ns later, gave the same offset after either
previous decision, but about 15 mV above the settled figure for each of the
first five samples (for example 17.27 against 1.92 mV for sample 1). The
sense amplifier's offset therefore depends on how long it has rested, not on
what it decided last. The first read after a long idle sees the settled
figure, so the offset row keeps it.

## Shorter WLEN delay

The WLEN delay now comes from an RC stage fed from the first clock stage
(the note on bias start-up with the drawn core), and SAE is lowered by the
clock's fall. `signoff sim signoff/glowread.toml rw --corner ss_cold` gives
3.636 ns at the worst read, with no bit errors, against 3.788 ns before. In a
copy of the bias deck at ss_cold, clock to WLEN went from 1180 to 1068 ps and
DONE to SAE from 165 to 154 ps, with the lumped SAE load of that deck.
