* drawn core: column 15's precharge and sense amplifier with the sense timer
.subckt core BL BLB PREB SAE DOUT BIASEN RWL RST STBY DONE VDD VSS
xpre BL BLB PREB VDD precharge
xsa BL BLB SAE DOUT VDD VSS sense_amp
xtimer BIASEN RWL RST STBY DONE VDD VSS sense_timer
.ends core
