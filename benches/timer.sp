glowread sense timer alone
* One read of the schematic timer behind the control block and the row decoder, so
* BIASEN leads RWL by what the circuit gives at each corner. A bitcell reading a bitline
* held at VDD gives the cell current for k. The post script prints RWL to DONE, the
* crossing, k and the charge over swing of each ramp.
vdd vdd 0 {vdd}
vbench vddb 0 {vdd}

* pins. Nothing moves before STBY falls, so STBY falls at 0.1 ns, and the clock
* still rises 2.5 ns after it.
vclk clk_src 0 pwl(0 0 2.55n 0 2.65n {vdd})
vstby stby_src 0 pwl(0 {vdd} 0.05n {vdd} 0.15n 0)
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
xtimer biasen rwl rst stby done vdd 0 sense_timer

* loads: the open row, and lumped estimates of the columns on SAE, PREB and WEN
xcwl0 wl0 0 cparasitic c=55f
xcsae sae 0 cparasitic c=334f
xcpreb preb 0 cparasitic c=102f
xcwen wen 0 cparasitic c=40f

* one cell reading a bitline held at VDD, for the ratio k
vcellbl cellbl 0 {vdd}
xcell cellbl vdd rwl vdd 0 bitcell
.ic v(xcell.q)=0 v(xcell.qb)={vdd}

* The post script reads nothing after DONE's edge, so the run stops there, and
* 4 ns after the clock when DONE does not rise.
.tran 2p 6.6n
.control
set num_threads=1
save v(rwl) v(done) v(xtimer.up) v(xtimer.dn) i(vcellbl)
+ @n.xtimer.xsrcup.nsg13_lv_pmos[ids] @n.xtimer.xsinkdn.nsg13_lv_nmos[ids]
stop when v(done) > 1
run
set wr_singlescale
set wr_vecnames
wrdata timer.txt v(rwl) v(done) v(xtimer.up) v(xtimer.dn) i(vcellbl)
+ @n.xtimer.xsrcup.nsg13_lv_pmos[ids] @n.xtimer.xsinkdn.nsg13_lv_nmos[ids]
.endc
.end
