glowread read energy
* Rows 0 and 1 hold opposite words, so every read flips all 16 outputs. The IP's own
* supply is integrated over the last four whole read cycles (the drivers and loads
* sit on vddb). The post script fails the bench unless every output flips to the
* right data on each of those reads, since dead sense amplifiers would lower the energy.
.include $ROOT/benches/energy_stimulus.inc
.include $ROOT/benches/pins.inc
.include $ROOT/spice/array.spice
.include $ROOT/spice/column.spice
.include $ROOT/spice/core.spice
.include $ROOT/spice/glowread.spice

* KLU, the trapezoidal rule with steps of up to 200 ps and noopiter, as in split.sp
.option klu method=trap noopiter
.tran 20p 95n 0 200p
.control
set num_threads=1
save v(clk) v(vdd) i(vdd) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15) 
run
let power = -i(vdd) * v(vdd)
meas tran energy integ power from=52.5n to=92.5n
let read_energy_pj = energy / 4 * 1e12
echo "read_energy_pj = $&read_energy_pj"
set wr_singlescale
set wr_vecnames
wrdata energy.txt v(clk) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15) 
.endc
.end
