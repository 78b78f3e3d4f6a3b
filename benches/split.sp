glowread bitline split at sense enable
* Rows 0 and 15 read with both data values. The post script takes column 15's split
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
* its method wins over their gear.
.option klu method=trap
.tran 20p 95n 0 200p
.control
set num_threads=1
save v(clk) v(xtop.sae) v(xtop.done) v(xtop.bl15) v(xtop.blb15) v(xtop.wl0) v(xtop.wl15)
run
set wr_singlescale
set wr_vecnames
wrdata split.txt v(clk) v(xtop.sae) v(xtop.done) v(xtop.bl15) v(xtop.blb15) v(xtop.wl0) v(xtop.wl15)
.endc
.end
