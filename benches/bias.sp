glowread replica bias start-up
* control, row decoder and core together. Three reads of row 0 after idle times of
* 0, 10 and 30 ns; the post script takes the smallest lead of the bias over RWL.
* Only node voltages are probed, named as in the extracted core.
.include $ROOT/spice/core.spice
vdd vdd 0 {vdd}
vbench vddb 0 {vdd}

* pins
vclk clk_src 0 pwl(0 0 4.95n 0 5.05n {vdd} 9.95n {vdd} 10.05n 0 14.95n 0 15.05n {vdd}
+ 19.95n {vdd} 20.05n 0 44.95n 0 45.05n {vdd} 49.95n {vdd} 50.05n 0)
vstby stby_src 0 pwl(0 {vdd} 2.45n {vdd} 2.55n 0)
xdclk clk clk_src vddb 0 sg13g2_buf_4
xdstby stby stby_src vddb 0 sg13g2_buf_2
xdwe we 0 vddb 0 sg13g2_buf_2
xda0 a0 0 vddb 0 sg13g2_buf_2
xda1 a1 0 vddb 0 sg13g2_buf_2
xda2 a2 0 vddb 0 sg13g2_buf_2
xda3 a3 0 vddb 0 sg13g2_buf_2

xctl clk we stby done preb wlen ren biasen wen sae rst vdd 0 control
xdec a0 a1 a2 a3 wlen ren wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13
+ wl14 wl15 rwl vdd 0 row_decoder
xcore bl blb preb sae dout biasen rwl rst stby done vdd 0 core

* wordlines: 32 access gates and wire of a row, as a lumped load
xcwl0 wl0 0 cparasitic c=55f
xcwl1 wl1 0 cparasitic c=55f
xcwl2 wl2 0 cparasitic c=55f
xcwl3 wl3 0 cparasitic c=55f
xcwl4 wl4 0 cparasitic c=55f
xcwl5 wl5 0 cparasitic c=55f
xcwl6 wl6 0 cparasitic c=55f
xcwl7 wl7 0 cparasitic c=55f
xcwl8 wl8 0 cparasitic c=55f
xcwl9 wl9 0 cparasitic c=55f
xcwl10 wl10 0 cparasitic c=55f
xcwl11 wl11 0 cparasitic c=55f
xcwl12 wl12 0 cparasitic c=55f
xcwl13 wl13 0 cparasitic c=55f
xcwl14 wl14 0 cparasitic c=55f
xcwl15 wl15 0 cparasitic c=55f

* lumped estimates of the bitline and of the other columns on SAE, PREB and WEN
* (SAE and PREB as in the model bench: gate charge and drawn wire of 15 columns)
xcbl bl 0 cap_cmim w=9u l=9u
xcblb blb 0 cap_cmim w=9u l=9u
xcsae sae 0 cparasitic c=334f
xcpreb preb 0 cparasitic c=102f
xcwen wen 0 cparasitic c=40f
xload dout_load dout vddb 0 sg13g2_inv_1

* The trapezoidal rule with steps of up to 20 ps gives the leads of gear at 5 ps within
* 2.2 ps at tt, ss_cold and ff_hot, at a third of the run time (note on bench run time).
* This line comes after signoff's options, so its method wins over their gear.
.option method=trap
.tran 5p 52n 0 20p
.control
set num_threads=1
save v(clk) v(rwl) v(done) v(xcore.xtimer_rbl) v(xcore.xtimer_ng) v(xcore.xtimer_up) v(xcore.xtimer_dn)
run
set wr_singlescale
set wr_vecnames
wrdata bias.txt v(clk) v(rwl) v(done) v(xcore.xtimer_rbl) v(xcore.xtimer_ng) v(xcore.xtimer_up)
+ v(xcore.xtimer_dn)
.endc
.end
