* LUCAI top level
.include "lucai_core.spice"

.subckt lucai VDD VSS REF EN RST_N CODE0 CODE1 CODE2 CODE3 CODE4 CLK_OUT CK_OUT

* BIAS
xbias VDD VSS REF PB NB lucai_bias

* RESONATOR
xcore VDD VSS PB NB EN CODE0 CODE1 CODE2 CODE3 CODE4 XP XN lucai_core

* BUFFER
xbuffer VDD VSS XP XN CK lucai_buffer

* 600 MHz OUTPUT
* The tile takes the full-rate clock through a kit clock buffer, so its load never reaches the buffer's last stage.
xckout CK VSS VSS VDD VDD CK_OUT sky130_fd_sc_hd__clkbuf_4

* DIVIDER
xdivider VDD VSS CK RST_N CLK_OUT lucai_div8

* WIRING
* Estimated routing loads between blocks
cwire_ck CK VSS 5f
cwire_clk CLK_OUT VSS 5f
.ends lucai
