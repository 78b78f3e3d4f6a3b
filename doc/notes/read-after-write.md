# Reads right after a write

A read that came right after one write of the opposite data could read wrong
at ff_hot on some mismatch samples. The write_read bench shows it: the whole
top level with the extracted core reads row 5 (all zeros), writes all ones
into row 1, reads row 5 again, writes all zeros into row 2 and reads row 1,
so every column reads each value right after one write of the other. With
16 mismatch samples at ff_hot (`signoff sim signoff/glowread.toml write_read
--corner ff_hot --samples 16` on the design of commit b73554d), samples 6 and
15 read 0 on DOUT15 in the read of all ones. Every other bit and read was
right.

## Cause

SL and SR had no reset devices. While a write holds one bitline at ground,
the input device under it is off and its drain (SL or SR) floats. When the
precharge lifts that bitline back to VDD, the input device's gate couples the
floating node far above the other one, and nothing pulls it down before the
next SAE edge. The cross-coupled NMOS then start from unequal sources and
lean toward the written data. A read in between equalizes nothing either,
but it discharges both nodes, which is why reads after reads were right.

We measured the lean on a deck of our own outside the repository: the
schematic sense amplifier with the drawn amplifier's wiring (sense_amp_wired
of commit b73554d), its bitlines driven through 2 um rppd resistors onto
9 um MIM capacitors, SAE from an sg13g2_buf_4. One bitline was pulled to
ground for 4 ns and restored with SAE low, and the offset was then found by
bisection.

| input before the test | offset at tt, no mismatch | mean over 20 mismatch samples at ff_hot |
| --- | --- | --- |
| none (from rest) | -0.53 mV | 6.67 mV (sigma 12.82 mV) |
| write of 1 | -36.39 mV | -95.74 mV |
| write of 0 | 35.33 mV | 107.76 mV |

At ff_hot the lean is close to the split of about 120 mV, so the amplifier's
own offset decides the read on some samples.

## Fix

SL and SR are equalized by a PMOS gated by SAE (0.3u/0.13u), drawn on the
axis of the PMOS row, so the difference that a write leaves is gone before
the next read. In the same deck the offset after a write of either value
then equals the offset from rest to within 0.3 mV at tt, and to within
2.1 mV per sample at ff_hot.

Resets of SL and SR to VDD, the other usual cure, were drawn and run first
(0.15u PMOS gated by SAE at the ends of the PMOS row). They left the offset
after a write equal to the offset from rest on every sample, but SL and SR
then swing to VDD instead of a threshold below it on every read.

| figure | no cure | resets to VDD | equalizer |
| --- | --- | --- | --- |
| read energy at tt | 4.715 pJ | 5.138 pJ | 4.935 pJ |
| offset sigma, 30 samples at tt | 8.49 mV (mean -0.02 mV) | 6.29 mV | 6.40 mV (mean 1.46 mV) |
| history shift at tt | 1.27 mV | 1.27 mV | 1.90 mV |
| rw access at ss 1.08 V 125 C, slow passives | 4.0611 ns | 4.1176 ns | not run |

The no-cure column is the CI run of commit a60bb4c, apart from the access
time, which `signoff sim crossings/crossings.toml rw --corner
ss_hot_slow_wires` gave on commit b73554d. The other two columns come from
`signoff sim signoff/glowread.toml BENCH --corner tt` (energy, offset with
30 samples, history) and the same rw command on commit b73554d with each
cure drawn; the history bench by then also fires after a write of each value.
The resets cost 0.42 pJ a read and 56 ps at the slowest point of the range,
where the access row already failed, so the equalizer was kept. A copy of
the split deck at that point with the equalizer read its slowest DOUT at
4.108 ns, against 4.114 ns with the resets.

With the equalizer the offset from rest is lower than before, since it also
takes out the difference that the cross-coupled NMOS thresholds leave
between SL and SR at rest. The history bench at tt gives 2.082 and 0.816 mV
after a previous 1 and 0 and 2.715 mV after a write of either value, so the
largest shift is 1.90 mV, inside the 2 mV of the offset_history row. The
write_read bench at ff_hot reads every bit right on all 8 samples of its row
(`signoff sim signoff/glowread.toml write_read --corner ff_hot --samples 8`),
and the split at tt is 119.08 to 120.72 mV over all 16 columns (split
bench).

The equalizer sits on the axis of the PMOS row, between the cross-coupled
PMOS. Its SAE stub meets the SAE spine on the axis there without the
grounded guards of the quad row, since no input gate lies beside it, so
the drawing script puts guards only in channels that carry shields. Its
drain and source are wired so that SL leaves on the left of the axis, as SL
does in every other row.
