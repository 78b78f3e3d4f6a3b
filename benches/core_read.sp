glowread core read
* Three reads of the core alone: a cell device pulls BL, then BLB, then BL again.
* SAE rises a fixed 120 ps after RWL, so the sense amplifier sees a small split,
* and DONE is timed from RWL on its own.
.include $ROOT/spice/core.spice
vdd vdd 0 {vdd}
vbench vddb 0 {vdd}

* pins, each read with BIASEN 300 ps ahead of RWL
vpreb preb_src 0 pwl(0 0 1.45n 0 1.55n {vdd} 4.45n {vdd} 4.55n 0 7.45n 0 7.55n {vdd}
+ 10.45n {vdd} 10.55n 0 13.45n 0 13.55n {vdd} 16.45n {vdd} 16.55n 0)
vrst rst_src 0 pwl(0 {vdd} 1.45n {vdd} 1.55n 0 4.45n 0 4.55n {vdd} 7.45n {vdd} 7.55n 0
+ 10.45n 0 10.55n {vdd} 13.45n {vdd} 13.55n 0 16.45n 0 16.55n {vdd})
vbiasen biasen_src 0 pwl(0 0 1.65n 0 1.75n {vdd} 4.45n {vdd} 4.55n 0 7.65n 0 7.75n {vdd}
+ 10.45n {vdd} 10.55n 0 13.65n 0 13.75n {vdd} 16.45n {vdd} 16.55n 0)
vrwl rwl_src 0 pwl(0 0 1.95n 0 2.05n {vdd} 4.45n {vdd} 4.55n 0 7.95n 0 8.05n {vdd}
+ 10.45n {vdd} 10.55n 0 13.95n 0 14.05n {vdd} 16.45n {vdd} 16.55n 0)
vsae sae_src 0 pwl(0 0 2.07n 0 2.17n {vdd} 4.45n {vdd} 4.55n 0 8.07n 0 8.17n {vdd}
+ 10.45n {vdd} 10.55n 0 14.07n 0 14.17n {vdd} 16.45n {vdd} 16.55n 0)
vwla wla_src 0 pwl(0 0 1.95n 0 2.05n {vdd} 4.45n {vdd} 4.55n 0 13.95n 0 14.05n {vdd}
+ 16.45n {vdd} 16.55n 0)
vwlb wlb_src 0 pwl(0 0 7.95n 0 8.05n {vdd} 10.45n {vdd} 10.55n 0)
xdpreb preb preb_src vddb 0 sg13g2_buf_2
xdrst rst rst_src vddb 0 sg13g2_buf_2
xdbiasen biasen biasen_src vddb 0 sg13g2_buf_2
xdrwl rwl rwl_src vddb 0 sg13g2_buf_2
xdsae sae sae_src vddb 0 sg13g2_buf_2
xdwla wla wla_src vddb 0 sg13g2_buf_2
xdwlb wlb wlb_src vddb 0 sg13g2_buf_2
xdstby stby 0 vddb 0 sg13g2_buf_2

xcore bl blb preb sae dout biasen rwl rst stby done vdd 0 core

* bitlines: the column's MIM load and one cell access device each
xcbl bl 0 cap_cmim w=9u l=9u
xcblb blb 0 cap_cmim w=9u l=9u
xcella bl wla 0 0 sg13_lv_nmos w=0.15u l=0.9u ng=1
xcellb blb wlb 0 0 sg13_lv_nmos w=0.15u l=0.9u ng=1
xload dout_load dout vddb 0 sg13g2_inv_1

* The trapezoidal rule with steps of up to 10 ps gives the delays and splits of gear
* at 2 ps within 0.3 ps and 0.02 mV at a third of the run time (note on bench run
* time). This line comes after signoff's options, so its method wins over their gear.
.option method=trap
.tran 2p 18n 0 10p
.control
set num_threads=1
save v(vdd) v(rwl) v(done) v(sae) v(bl) v(blb) v(dout)
run
let half = v(vdd)[0] / 2
meas tran done1 trig v(rwl) val=$&half rise=1 targ v(done) val=$&half rise=1
meas tran done2 trig v(rwl) val=$&half rise=2 targ v(done) val=$&half rise=2
meas tran done3 trig v(rwl) val=$&half rise=3 targ v(done) val=$&half rise=3
let blb_over_bl = v(blb) - v(bl)
let bl_over_blb = v(bl) - v(blb)
meas tran split1 find blb_over_bl when v(sae)=$&half rise=1
meas tran split2 find bl_over_blb when v(sae)=$&half rise=2
meas tran split3 find blb_over_bl when v(sae)=$&half rise=3
meas tran dout1 find v(dout) at=7n
meas tran dout2 find v(dout) at=13n
meas tran dout3 find v(dout) at=17.9n
compose done values $&done1 $&done2 $&done3
compose split values $&split1 $&split2 $&split3
let done_ps = 1e12 * vecmax(done)
let split_mv = 1e3 * vecmin(split)
let errors = (dout1 gt half) + (dout2 lt half) + (dout3 gt half)
echo "done_ps = $&done_ps"
echo "split_mv = $&split_mv"
echo "dout_errors = $&errors"
.endc
.end
