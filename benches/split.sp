glowread bitline split at sense enable
* Rows 0 and 15 read with both data values. The post script takes every column's split
* at the SAE crossing, the wordline-to-SAE time and the time from DONE to the wordline's
* fall of each read.
.include $ROOT/benches/split_stimulus.inc
.include $ROOT/benches/pins.inc
.include $ROOT/spice/array.spice
.include $ROOT/spice/column.spice
.include $ROOT/spice/core.spice
.include $ROOT/spice/glowread.spice

* KLU halves the run time of the whole top level. The trapezoidal rule with steps of up
* to 200 ps takes half the Newton iterations of gear at 20 ps for the same splits and
* delays (doc/notes/bench-run-time.md). This line comes after signoff's options, so
* its method wins over their gear. The plain Newton solve of the operating point gives
* up here after 100 iterations, so noopiter starts it with gmin stepping.
.option klu method=trap noopiter

* The last wordline closes well before the clock falls at 90 ns, and the post script
* reads nothing later, so the run ends there.
.tran 20p 90n 0 200p
.control
set num_threads=1
save v(clk) v(xtop.sae) v(xtop.done) v(xtop.wl0) v(xtop.wl15)
+ v(xtop.bl0) v(xtop.blb0) v(xtop.bl1) v(xtop.blb1) v(xtop.bl2) v(xtop.blb2) v(xtop.bl3) v(xtop.blb3)
+ v(xtop.bl4) v(xtop.blb4) v(xtop.bl5) v(xtop.blb5) v(xtop.bl6) v(xtop.blb6) v(xtop.bl7) v(xtop.blb7)
+ v(xtop.bl8) v(xtop.blb8) v(xtop.bl9) v(xtop.blb9) v(xtop.bl10) v(xtop.blb10) v(xtop.bl11) v(xtop.blb11)
+ v(xtop.bl12) v(xtop.blb12) v(xtop.bl13) v(xtop.blb13) v(xtop.bl14) v(xtop.blb14) v(xtop.bl15) v(xtop.blb15)
run
set wr_singlescale
set wr_vecnames
wrdata split.txt v(clk) v(xtop.sae) v(xtop.done) v(xtop.wl0) v(xtop.wl15)
+ v(xtop.bl0) v(xtop.blb0) v(xtop.bl1) v(xtop.blb1) v(xtop.bl2) v(xtop.blb2) v(xtop.bl3) v(xtop.blb3)
+ v(xtop.bl4) v(xtop.blb4) v(xtop.bl5) v(xtop.blb5) v(xtop.bl6) v(xtop.blb6) v(xtop.bl7) v(xtop.blb7)
+ v(xtop.bl8) v(xtop.blb8) v(xtop.bl9) v(xtop.blb9) v(xtop.bl10) v(xtop.blb10) v(xtop.bl11) v(xtop.blb11)
+ v(xtop.bl12) v(xtop.blb12) v(xtop.bl13) v(xtop.blb13) v(xtop.bl14) v(xtop.blb14) v(xtop.bl15) v(xtop.blb15)
.endc
.end
