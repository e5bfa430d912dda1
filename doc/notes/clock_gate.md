# Controller clock gate

## Design

The controller `vigil_cal` runs on its own clock, CLK_CAL, which leaves `vigil_comp` through the kit's clock gate `sg13g2_lgcp_1` on the digital supply VDDD. The gate's enable is CAL. The controller's reset sets CAL asynchronously, so a reset reopens the gate, and the reset synchroniser gets the edges that it needs to release. When the search ends, CAL falls just after the rising edge that also raises DONE. The gate's latch is closed while CLK is high, so it takes the new enable at the falling edge, and the pulse that was running finishes whole. No further edge reaches the controller until the next reset.

The kit marks `sg13g2_lgcp_1` dont_use, so it is placed by hand in `cells/vigil_comp.spice` and no flow times its enable. CAL comes from a flop on the gated clock and changes just after a rising edge, and the gate's latch takes it in the low phase that follows, so the enable has about half a period (2.5 ns) to settle.

| Check | Bench | Figure at tt |
|---|---|---|
| No gated edge after done | chain | `gated_edges_after_done` = 0 |
| Last gated pulse is whole | chain | `gated_last_pulse_ns` = 2.43 (CLK high for 2.45 ns) |
| Gate open while reset is held, during the search and after done | `make cosim-smoke` | `cosim_smoke = PASS`, 155 cycles after each release |

## Power

The chain's `power_mw` is the mean power of VDDA and VDDD over the window after done. The bench's own clock buffer, clock inverter and load flops sit on a third supply (`vbench`) and are not counted. At tt the clock gate and the 10 fF of wire on CLK_CAL draw 2.9 uW from VDDD. The gate's input stage still toggles with CLK after done.

Note that under d_cosim the controller's flops are not transistors and draw nothing at all, before or after done. With the gate closed, what they would draw is leakage. The kit's typical Liberty gives 567 pW for `sg13g2_dfrbp_1`, so the 26 flops leave about 15 nW, well below the resolution of the power row. During calibration the real flops would draw clock and data power (roughly 0.13 to 0.18 mW at 200 MHz by the kit's Liberty), but that window is not part of the row. The chain places 80 fF on CLK_CAL for the flops' clock pins, so the gate drives a realistic load.

## Failure met: gate shut from the start

The first chain run with the gate (tt, no mismatch, `benches/chain.py` run with the corner's header) stopped with "done never rises in 230 clock cycles". CAL and DONE stayed at 0 for the whole run, and CLK_CAL never rose.

The bench held rst_n low from time zero. The controller's model under d_cosim saw no falling edge of rst_n, so its `always_ff @(posedge clk or negedge rst_n)` blocks never ran, and CAL stayed at its initial 0. With CAL low the gate was shut, so no clock edge could clear the state either. A silicon flop with an asynchronous reset would have been cleared by the level.

The chain and the smoke test now assert reset with a falling edge once the supplies are up (at 1 ns after the operating point, or at the end of the 100 ns supply ramp). The smoke test checks that the gated clock runs while this first reset is held. A probe of the smoke test with rst_n low from time zero showed CAL first rising at 400 ns, at the next reset, which is the same fault.

## Failure met: d_cosim time reversals

Both runs of `signoff sim signoff/vigil.toml chain --corner fast --samples 2` failed on lines such as "Error: time reversal (1.2495313e-05->1.249531173e-05) in Icarus Shim VPI!", one or two a run, and one tt run from the operating point showed one as well. ngspice had rejected a time step after Icarus had already advanced to it, and the shim applied the late input about 1.3 ps after its time. The figures read from those runs were sound (155 cycles, no wrong decision, residual 0.05 mV). The chain now counts such lines (`cosim_time_reversals`) and removes them before it looks for errors, and a reversal longer than 10 ps, or a line it cannot read, still fails the run.
