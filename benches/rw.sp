glowread read-write sequence
* Checkerboard written and read, standby with the clock stopped, row 0 read three
* times, the inverse written and read. The post script counts wrong DOUT bits and
* times every read that flips all 16 outputs.
.include $ROOT/benches/rw_stimulus.inc
.include $ROOT/benches/pins.inc
.include $ROOT/spice/array.spice
.include $ROOT/spice/column.spice
.include $ROOT/spice/core.spice
.include $ROOT/spice/glowread.spice

* KLU halves the run time of the whole top level
.option klu
.tran 20p 705n
.control
set num_threads=1
save v(clk) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15) 
run
set wr_singlescale
set wr_vecnames
wrdata rw.txt v(clk) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15) 
.endc
.end
