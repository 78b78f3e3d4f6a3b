* excerpt of the schematic sense timer, for the ramp meters
.subckt sense_timer BIASEN RWL RST STBY DONE VDD VSS
xdiode1 rbl rbl VDD VDD sg13_lv_pmos w=1u l=0.16u ng=1
xsrcup up rbl VDD VDD sg13_lv_pmos w=1u l=0.16u ng=1
xfeed1 ng rbl VDD VDD sg13_lv_pmos w=1u l=0.16u ng=1
xndiode1 ng ng VSS VSS sg13_lv_nmos w=0.4u l=0.3u ng=1
xsinkdn dn ng VSS VSS sg13_lv_nmos w=0.4u l=0.3u ng=1
xcdn dn VSS cap_cmim w=4.6u l=4.6u
.ends sense_timer

.subckt core BL BLB PREB SAE DOUT BIASEN RWL RST STBY DONE VDD VSS
xsa BL BLB SAE DOUT VDD VSS sense_amp
xtimer BIASEN RWL RST STBY DONE VDD VSS sense_timer
.ends core
