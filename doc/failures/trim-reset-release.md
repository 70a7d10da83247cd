# Trim logic released from reset without a synchroniser

The first cut of lucai_trim took rst_n straight to the asynchronous resets of its reference-domain flops. The power-on reset lets go at any time against REF, so a release close to a REF edge could leave some of the state, timer and code flops out of reset one cycle before the others. The flow bench timed rst_n as an input synchronous to clk_ref (8 ns before the edge), which assumes a synchroniser upstream that the tile does not have.

## Fix

The release now passes a two-stage synchroniser on clk_ref, and the reference-domain flops take its output as their reset. The two synchroniser cycles count towards the 48-cycle wait, so the search still starts at cycle 48 and DONE still rises at cycle 388 after the release. osc_en rises at the third REF edge in place of the first. The rtl bench's enable check moved with it. After the change the rtl bench printed no failure and the reset test no unknown output, and the flow bench gave 0.244 ns of setup and 0.147 ns of hold slack (`python3 -m lucai.rtl` at 05:32 and `signoff sim signoff/lucai.toml flow` at 05:34 UTC on 2026-12-25, and the same figures in the whole sign-off of 05:40 UTC).
