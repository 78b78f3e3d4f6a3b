glowread standby leakage
* A write and a read put every latch in a known state; then STBY is held high with
* the clock stopped low, and the IP's supply current is averaged over the last cycle.
.include $ROOT/benches/standby_stimulus.inc
.include $ROOT/benches/pins.inc
.include $ROOT/spice/array.spice
.include $ROOT/spice/column.spice
.include $ROOT/spice/core.spice
.include $ROOT/spice/glowread.spice

* KLU, the trapezoidal rule with steps of up to 200 ps and noopiter, as in split.sp
.option klu method=trap noopiter
.tran 20p 75n 0 200p
.control
set num_threads=1
save v(clk) i(vdd)
run
meas tran leak avg i(vdd) from=62.5n to=72.5n
let leakage_ua = -leak * 1e6
echo "leakage_ua = $&leakage_ua"
.endc
.end
