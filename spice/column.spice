* one column's periphery (columns 0 to 14; column 15's sits in the core)
.subckt column BL BLB PREB SAE WEN DIN DOUT VDD VSS
xpre BL BLB PREB VDD precharge
xsa BL BLB SAE DOUT VDD VSS sense_amp
xwd DIN WEN BL BLB VDD VSS write_driver

* bitline capacitors bring C_BL near 80 fF, so the split is mostly ramp and the
* ramp capacitors stay well above their own parasitics
xcbl BL VSS cap_cmim w=6u l=6u
xcblb BLB VSS cap_cmim w=6u l=6u

* Periphery wiring. Only column 15 is drawn, and the model bench's C_BL of
* column 15 at tt is 98.3 fF with the extracted core against 78.8 fF with the
* schematic core (signoff sim of the model bench at tt, with and without
* --schematic, commit 078c7d9), so the schematic columns carry the difference.
xwbl BL VSS cparasitic c=19.5f
xwblb BLB VSS cparasitic c=19.5f
.ends column
