* glowread top level
.subckt glowread CLK A0 A1 A2 A3 WE STBY DIN0 DIN1 DIN2 DIN3 DIN4 DIN5 DIN6 DIN7 DIN8 DIN9 DIN10 DIN11 DIN12 DIN13 DIN14 DIN15 DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 DOUT8 DOUT9 DOUT10 DOUT11 DOUT12 DOUT13 DOUT14 DOUT15 VDD VSS

xarray bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7 bl8 blb8 bl9 blb9 bl10 blb10 bl11 blb11 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 VDD VSS array

xdec A0 A1 A2 A3 wlen ren wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 rwl VDD VSS row_decoder
xctl CLK WE STBY done preb wlen ren biasen wen sae rst VDD VSS control

* columns 0 to 14
xcol0 bl0 blb0 preb sae wen DIN0 DOUT0 VDD VSS column
xcol1 bl1 blb1 preb sae wen DIN1 DOUT1 VDD VSS column
xcol2 bl2 blb2 preb sae wen DIN2 DOUT2 VDD VSS column
xcol3 bl3 blb3 preb sae wen DIN3 DOUT3 VDD VSS column
xcol4 bl4 blb4 preb sae wen DIN4 DOUT4 VDD VSS column
xcol5 bl5 blb5 preb sae wen DIN5 DOUT5 VDD VSS column
xcol6 bl6 blb6 preb sae wen DIN6 DOUT6 VDD VSS column
xcol7 bl7 blb7 preb sae wen DIN7 DOUT7 VDD VSS column
xcol8 bl8 blb8 preb sae wen DIN8 DOUT8 VDD VSS column
xcol9 bl9 blb9 preb sae wen DIN9 DOUT9 VDD VSS column
xcol10 bl10 blb10 preb sae wen DIN10 DOUT10 VDD VSS column
xcol11 bl11 blb11 preb sae wen DIN11 DOUT11 VDD VSS column
xcol12 bl12 blb12 preb sae wen DIN12 DOUT12 VDD VSS column
xcol13 bl13 blb13 preb sae wen DIN13 DOUT13 VDD VSS column
xcol14 bl14 blb14 preb sae wen DIN14 DOUT14 VDD VSS column

* column 15, its precharge and sense amplifier in the core
xcore bl15 blb15 preb sae DOUT15 biasen rwl rst STBY done VDD VSS core
xwd15 DIN15 wen bl15 blb15 VDD VSS write_driver
xcbl15 bl15 VSS cap_cmim w=9u l=9u
xcblb15 blb15 VSS cap_cmim w=9u l=9u

* wire loads
xcsae sae VSS cparasitic c=20f
xcpreb preb VSS cparasitic c=20f
xcwlen wlen VSS cparasitic c=10f
xcwen wen VSS cparasitic c=15f
xcbiasen biasen VSS cparasitic c=5f
xcrst rst VSS cparasitic c=15f
.ends glowread
