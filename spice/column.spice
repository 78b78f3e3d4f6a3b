* one column's periphery (columns 0 to 14; column 15's sits in the core)
.subckt column BL BLB PREB SAE WEN DIN DOUT VDD VSS
xpre BL BLB PREB VDD precharge
xsa BL BLB SAE DOUT VDD VSS sense_amp
xwd DIN WEN BL BLB VDD VSS write_driver

* bitline capacitors bring C_BL near 80 fF, so the split is mostly ramp and the
* ramp capacitors stay well above their own parasitics
xcbl BL VSS cap_cmim w=6u l=6u
xcblb BLB VSS cap_cmim w=6u l=6u

* Periphery wiring. Only column 15 is drawn, and its extraction puts 13.5 fF
* on BL15 and 12.9 fF on BLB15 (sum of the extracted wire capacitance on the
* core's BL and BLB ports), so the schematic columns carry the same.
xwbl BL VSS cparasitic c=13f
xwblb BLB VSS cparasitic c=13f
.ends column
