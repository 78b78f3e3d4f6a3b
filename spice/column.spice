* one column's periphery (columns 0 to 14; column 15's sits in the core)
.subckt column BL BLB PREB SAE WEN DIN DOUT VDD VSS
xpre BL BLB PREB VDD precharge
xsa BL BLB SAE DOUT VDD VSS sense_amp_wired
xwd DIN WEN BL BLB VDD VSS write_driver

* Bitline capacitors bring C_BL near 165 fF, which puts the split near 120 mV
* at tt with the wordline pulse that the timer gives (note on the split of
* every column). Larger than the 6u squares first used, which read about
* 210 mV; the charge a bitline loses is I_cell t_w whatever C_BL is.
xcbl BL VSS cap_cmim w=9u l=9u
xcblb BLB VSS cap_cmim w=9u l=9u

* Periphery wiring. Only column 15 is drawn, and the model bench's C_BL of
* column 15 at tt is 166.98 fF with the extracted core against 150.73 fF with
* the schematic core (signoff sim of the model bench at tt, with and without
* --schematic, drawing with the SL and SR equalizer), so the schematic
* columns carry the difference.
xwbl BL VSS cparasitic c=16.25f
xwblb BLB VSS cparasitic c=16.25f

* Column 15's drawn share of the SAE and PREB lines and its DOUT wire, the
* extracted capacitance on the core's ports apart from the bitlines (the
* core's extracted netlist in `signoff run signoff/core.toml`, read bench at
* tt, drawing with the SL and SR equalizer)
xwsae SAE VSS cparasitic c=14.29f
xwpreb PREB VSS cparasitic c=4.05f
xwdout DOUT VSS cparasitic c=5.97f
.ends column
