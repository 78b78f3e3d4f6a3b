glowread sense timer alone
* One read of the schematic timer with BIASEN and RWL from kit buffers, RWL 350 ps
* after BIASEN as the decoder gives it at tt. A bitcell reading a bitline held at VDD
* gives the cell current for k. The post script prints RWL to DONE, the crossing,
* k and the charge over swing of each ramp.
vdd vdd 0 {vdd}
vbench vddb 0 {vdd}

* pins
vrst rst_src 0 pwl(0 {vdd} 4.95n {vdd} 5.05n 0)
vstby stby_src 0 pwl(0 {vdd} 2.45n {vdd} 2.55n 0)
vbias biasen_src 0 pwl(0 0 5.05n 0 5.15n {vdd})
vrwl rwl_src 0 pwl(0 0 5.4n 0 5.5n {vdd})
xdrst rst rst_src vddb 0 sg13g2_buf_2
xdstby stby stby_src vddb 0 sg13g2_buf_2
xdbias biasen biasen_src vddb 0 sg13g2_buf_4
xdrwl rwl rwl_src vddb 0 sg13g2_buf_8

xtimer biasen rwl rst stby done vdd 0 sense_timer

* loads: a row's access gates on RWL, the SAE driver's input on DONE
xcrwl rwl 0 cparasitic c=55f
xdone sae_in done vddb 0 sg13g2_buf_8

* one cell reading a bitline held at VDD, for the ratio k
vcellbl cellbl 0 {vdd}
xcell cellbl vdd rwl vdd 0 bitcell
.ic v(xcell.q)=0 v(xcell.qb)={vdd}

.tran 2p 8n
.control
set num_threads=1
save v(rwl) v(done) v(xtimer.up) v(xtimer.dn) i(vcellbl)
+ @n.xtimer.xsrcup.nsg13_lv_pmos[ids] @n.xtimer.xsinkdn.nsg13_lv_nmos[ids]
run
set wr_singlescale
set wr_vecnames
wrdata timer.txt v(rwl) v(done) v(xtimer.up) v(xtimer.dn) i(vcellbl)
+ @n.xtimer.xsrcup.nsg13_lv_pmos[ids] @n.xtimer.xsinkdn.nsg13_lv_nmos[ids]
.endc
.end
