glowread read right after a write of the opposite word
* Row 5 is read, row 1 written with all ones, row 5 read again, row 2 written with
* all zeros and row 1 read. Every column thus reads each value right after one
* write of the other, which drives its bitline pair full swing the other way
* while SAE is low. The post script counts wrong DOUT bits at every read.
.include $ROOT/benches/write_read_stimulus.inc
.include $ROOT/benches/pins.inc
.include $ROOT/spice/array.spice
.include $ROOT/spice/column.spice
.include $ROOT/spice/core.spice
.include $ROOT/spice/glowread.spice

* KLU, the trapezoidal rule with steps of up to 200 ps and noopiter, as in split.sp
.option klu method=trap noopiter
.tran 20p 65n 0 200p
.control
set num_threads=1
save v(clk) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
+ v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
run
set wr_singlescale
set wr_vecnames
wrdata write_read.txt v(clk) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
+ v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
.endc
.end
