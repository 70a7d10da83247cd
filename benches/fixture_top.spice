* Whole-circuit fixture for the power, trim and phase-noise benches
* Parameters: ten (EN rises), trst (RST_N rises), b0..b4 (code bits, 0 or 1)

* SUPPLIES
* Both supplies ramp up in 1 us, as at power-up, so that the bias starts as it does in the tile.
* The drivers run from a supply of their own, so that VDD carries the IP's current alone.
vdd vdd 0 pwl(0 0 1u {vdd})
vdrive vdrive 0 pwl(0 0 1u {vdd})

* REFERENCE
vrefin refin 0 pulse(0 {vdd} 3n 100p 100p 19.9n 40n)
xdref refin 0 0 vdrive vdrive ref sky130_fd_sc_hd__buf_2

* ENABLE AND RESET
venin enin 0 pwl(0 0 {ten} 0 {ten + 100p} {vdd})
xden enin 0 0 vdrive vdrive en sky130_fd_sc_hd__buf_2
vrstin rstin 0 pwl(0 0 {trst} 0 {trst + 100p} {vdd})
xdrst rstin 0 0 vdrive vdrive rst_n sky130_fd_sc_hd__buf_2

* CODE
vc0 c0in 0 {vdd * b0}
vc1 c1in 0 {vdd * b1}
vc2 c2in 0 {vdd * b2}
vc3 c3in 0 {vdd * b3}
vc4 c4in 0 {vdd * b4}
xdc0 c0in 0 0 vdrive vdrive code0 sky130_fd_sc_hd__buf_2
xdc1 c1in 0 0 vdrive vdrive code1 sky130_fd_sc_hd__buf_2
xdc2 c2in 0 0 vdrive vdrive code2 sky130_fd_sc_hd__buf_2
xdc3 c3in 0 0 vdrive vdrive code3 sky130_fd_sc_hd__buf_2
xdc4 c4in 0 0 vdrive vdrive code4 sky130_fd_sc_hd__buf_2

* CIRCUIT
xlucai vdd 0 ref en rst_n code0 code1 code2 code3 code4 clk_out ck_out lucai

* TILE LOADS
* CK_OUT feeds the tile's clock tree: four clkbuf_8 inputs and 30 fF of wire.
xtile0 ck_out 0 0 vdrive vdrive tile0 sky130_fd_sc_hd__clkbuf_8
xtile1 ck_out 0 0 vdrive vdrive tile1 sky130_fd_sc_hd__clkbuf_8
xtile2 ck_out 0 0 vdrive vdrive tile2 sky130_fd_sc_hd__clkbuf_8
xtile3 ck_out 0 0 vdrive vdrive tile3 sky130_fd_sc_hd__clkbuf_8
cwire_tile ck_out 0 30f
* CLK_OUT feeds the trim logic's counter clock.
xcount clk_out 0 0 vdrive vdrive count sky130_fd_sc_hd__clkbuf_1
