* read and write control
.subckt control CLK WE STBY DONE PREB WLEN REN BIASEN WEN SAE RST VDD VSS

* clock buffer, its first stage wide for the BIASEN pull-up
xck1n clkb CLK VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
xck1p clkb CLK VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
xck2n clki clkb VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
xck2p clki clkb VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1

* input inverters
xstbyn stbyb STBY VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xstbyp stbyb STBY VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
xwen web WE VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xwep web WE VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
* DONE inverter sized to close WLEN quickly after DONE
xdonen doneb DONE VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1
xdonep doneb DONE VDD VDD sg13_lv_pmos w=1.6u l=0.13u ng=1

* WLEN delay, so the replica bias settles before the wordlines open. The NMOS
* mirror gate settles last, hot at 1.08 V, and the resistor's length leaves
* about 60 ps of lead there (note on the bias start-up when hot). The delay is an RC stage of a poly resistor and a MIM capacitor fed
* from the first clock stage, because it slows from ff_hot to ss_cold by about
* a fifth where an inverter chain doubles.
xrdl clkb dlr VSS rppd w=0.5u l=40u
xcdl dlr VSS cap_cmim w=3.6u l=3.6u
* Wide PMOS, so the slow falling edge of dlr switches it early at ss_cold
xdl8n clkd dlr VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xdl8p clkd dlr VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1

* WLEN = CLK and not STBY and not DONE, for 17 driver inputs and wire. The
* DONE pull-up and the WLEN pull-down are wide because DONE closes the wordline.
xwl1 wlenb clkd wm1 VSS sg13_lv_nmos w=2u l=0.13u ng=1
xwl2 wm1 stbyb wm2 VSS sg13_lv_nmos w=2u l=0.13u ng=1
xwl3 wm2 doneb VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
xwl4 wlenb clkd VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1
xwl5 wlenb stbyb VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1
xwl6 wlenb doneb VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
* WLEN's rising edge is on the read path: 6u of PMOS for about 30 fF of
* enable gates and 10 fF of wire
xwlen WLEN wlenb VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1
xwlep WLEN wlenb VDD VDD sg13_lv_pmos w=6u l=0.13u ng=1

* BIASEN = CLK and not (STBY or DONE or WE). It is a NOR from the first clock
* stage, ahead of the WLEN delay, so the bias settles during that delay and
* the decoder.
xbd1 bdis stbyb bdm1 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
xbd2 bdm1 doneb bdm2 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
xbd3 bdm2 web VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
xbd4 bdis stbyb VDD VDD sg13_lv_pmos w=0.4u l=0.13u ng=1
xbd5 bdis doneb VDD VDD sg13_lv_pmos w=0.4u l=0.13u ng=1
xbd6 bdis web VDD VDD sg13_lv_pmos w=0.4u l=0.13u ng=1
* Wide series pull-up, so that BIASEN rises sharply into the replica cells
* and about 40 fF of drawn wiring. At 4u the edge took 190 ps at ff_hot.
xbi1 bim clkb VDD VDD sg13_lv_pmos w=8u l=0.13u ng=1
xbi2 BIASEN bdis bim VDD sg13_lv_pmos w=8u l=0.13u ng=1
xbi3 BIASEN clkb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xbi4 BIASEN bdis VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* REN = not WE and not STBY, a level set up before the clock edge. It enables
* the replica wordline driver as a predecoded address enables a wordline
* driver, so RWL rises and falls with the wordline through the same gates.
xre1 REN WE VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xre2 REN STBY VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xre3 rm WE VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xre4 REN STBY rm VDD sg13_lv_pmos w=1u l=0.13u ng=1

* WEN = CLK and WE and not STBY, for 32 write-enable gates and wire
xwe1 wenb clki em1 VSS sg13_lv_nmos w=1.2u l=0.13u ng=1
xwe2 em1 WE em2 VSS sg13_lv_nmos w=1.2u l=0.13u ng=1
xwe3 em2 stbyb VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1
xwe4 wenb clki VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1
xwe5 wenb WE VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1
xwe6 wenb stbyb VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1
xwenn WEN wenb VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
xwenp WEN wenb VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1

* SAE = DONE and CLK, for 16 tails and wire. The clock's fall lowers SAE
* through the wide clki PMOS, together with the precharge, rather than waiting
* for the timer to reset DONE, so SAE falls as fast as it rises and the SAE
* inverter sees no slow input edge. DONE sits next to the output because it
* arrives last.
xsa1n saeb DONE sam VSS sg13_lv_nmos w=4u l=0.13u ng=1
xsa1c sam clki VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1
xsa1p saeb DONE VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
xsa1q saeb clki VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
xsa2n SAE saeb VSS VSS sg13_lv_nmos w=5u l=0.13u ng=1
xsa2p SAE saeb VDD VDD sg13_lv_pmos w=16u l=0.13u ng=1

* RST = not CLK or STBY
xrs1 RST clki rsm VSS sg13_lv_nmos w=1u l=0.13u ng=1
xrs2 rsm stbyb VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
xrs3 RST clki VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xrs4 RST stbyb VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1

* PREB, low while RST is high; 48 precharge gates and wire
xpren PREB RST VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
xprep PREB RST VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1

.ends control
