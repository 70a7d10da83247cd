* LUCAI top level
* The deck includes lucai_core, schematic or extracted, ahead of this file.

.subckt lucai VDD VSS REF EN RST_N CODE0 CODE1 CODE2 CODE3 CODE4 CLK_OUT CK_OUT

* BIAS
xbias VDD VSS REF PB NB lucai_bias

* RESONATOR
xcore VDD VSS PB NB EN TG CODE0 CODE1 CODE2 CODE3 CODE4 XP XN YP YN lucai_core

* START KICK
* The core is symmetric, so one MIM unit from EN puts a defined charge on YP when it rises and start-up does not wait on noise.
xkick EN YP sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85

* AMPLITUDE CONTROL
xlevel VDD VSS NB EN YP YN TG lucai_level

* BUFFER
xbuffer VDD VSS YP YN CK lucai_buffer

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
