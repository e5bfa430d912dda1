# Controller flow

## Design

The calibration controller `vigil_cal` is taken from `rtl/vigil_cal.sv` to a routed block by `flow/run.sh WORK_DIR`, which runs the stock OpenROAD-flow-scripts (ORFS, `$FLOW_HOME` = /opt/orfs/flow) on the ihp-sg13g2 platform with `flow/config.mk`. Every output of the flow goes under WORK_DIR (ORFS's WORK_HOME), never into the source tree. The RTL is SystemVerilog, so synthesis reads it through ORFS's slang front end (`SYNTH_HDL_FRONTEND = slang`, Yosys's built-in `read_slang`) and the source is not changed.

`make flow` runs the flow into build/flow. The `flow` bench (`benches/flow.py`) runs it into its own sign-off folder and prints the routing violations and the worst setup and hold slack at the slow and fast corners. The figures are read from the flow's own files by `vigil/flow_reports.py`:

| Figure | Read from |
|---|---|
| `route_violations` | the last "Number of violations" of the detailed router before "Complete detail routing" (5_2_route.log) |
| `setup_slack_slow_ns`, `hold_slack_slow_ns`, `setup_slack_fast_ns`, `hold_slack_fast_ns` | the least slack of each section of 6_finish_corners.rpt |

6_finish_corners.rpt is written by `flow/corners.tcl` at the end of the final stage (POST_FINAL_REPORT_TCL), after extraction, with `report_checks -scenes CORNER` for each corner. The stock 6_finish.rpt gives the worst setup slack over both corners only, rounded to 10 ps, so the bench also checks that the worse of the two setup figures agrees with it within 5 ps. A failed flow, a missing report, a section without a path or a line that cannot be read makes the bench exit with an error.

## Floorplan

| Item | Value |
|---|---|
| Cells after synthesis | 141, of which 26 flops (`sg13g2_dfrbpq_1`) |
| Core utilisation | 35 % (CORE_UTILIZATION), aspect ratio 1, placement density 0.60 |
| Core | 82.6 x 79.4 um, 21 rows |
| Die | 117.9 x 117.9 um, the platform's 17.5 um margin holding the TopMetal1 and TopMetal2 rings |
| Cell area after the flow | 2584 um² (39 % of the core) |
| Tracks | 0.48 um in x and 0.42 um in y on Metal1 to Metal5 (`flow/tracks.tcl`) |
| Routing | Metal2 to Metal5, layer adjustment 0.3 (`flow/fastroute.tcl`) |
| Clock tree | clusters of 8 sinks at most, 100 um between buffers |
| Fill | `sg13g2_fill_1` and `sg13g2_fill_2`, no decap cells |
| Margins | 50 ps for setup and hold repair |

The platform's own tracks miss the cells' pin grid, and its default fill list contains decap cells, so both are replaced in the configuration. The Liberty fanout limit of 8 also applies to the clock tree, which is why the cluster size is 8. The clock tree has one root buffer and four leaf buffers.

The block is timed at two corners in one session (CORNERS = slow fast), with the platform's `sg13g2_stdcell_slow_1p08V_125C` and `sg13g2_stdcell_fast_1p32V_m40C` Liberty files. Both use the one extraction of the kit's RCX rules.

## Constraints

The constraints are in `flow/vigil_cal.sdc`. Port delays count from the clock edge at the port clk. After the clock tree is built the registers see its latency (about 0.32 ns at slow).

| Item | Constraint | Reason |
|---|---|---|
| clk | 5 ns (200 MHz), 150 ps transition | the ADC's conversion clock |
| Derate | 0.95 early, 1.05 late, on cells and nets | sign-off derate |
| Inputs | driven by `sg13g2_buf_4` | |
| dec | input delay from the falling edge, 0.6 ns max and 0.1 ns min | launched by the front end's flop on the falling edge, so it arrives half a period after the rising edge plus the flop's clock-to-Q |
| rst_n | max delay 2 ns, no hold check | asserted asynchronously, released through the two-flop synchroniser |
| Outputs | output delay 2.5 ns max and 0 ns min, load 20 fF | CAL is taken by the clock gate's latch in the low phase, and the DAC must settle before the next decision. The 20 fF covers a switch driver's input or the GATE pin and the wire into the core |

Note that rst_n has no input delay, so the flow warns "There is 1 input port missing set_input_delay". Its paths to the synchroniser's reset pins are bounded by the max delay (1.64 ns of slack at slow).

## Results

The figures below come from `signoff sim signoff/vigil.toml flow --corner tt`, run on cores 0 and 1:

| Figure | Value | Limit |
|---|---|---|
| `route_violations` | 0 | at most 0 |
| `setup_slack_slow_ns` | 0.4919 | at least 0 |
| `hold_slack_slow_ns` | 0.3000 | at least 0 |
| `setup_slack_fast_ns` | 1.349 | at least 0 |
| `hold_slack_fast_ns` | 0.1257 | at least 0 |

The worst setup path at slow starts at dec, which arrives at 3.1 ns, and runs through the vote count and the flip test into a `trim_mag` flop. The worst hold path at both corners is the reset synchroniser's `sync[0]` to `sync[1]`, which needs no repair. The detailed router needed four iterations (43, 13, 7 and 0 violations). The same run took 77.0 s user and 16.6 s system CPU time (93.6 s, `/usr/bin/time`) and 79 s of wall time.

![vigil_cal routed](../vigil_cal_routed.png)

The picture is written by `make plots` (the script `doc/plots.py`), which renders the final GDS of the sign-off run's flow bench with `flow/plot.py` and the platform's layer properties.

## Failures and tool notes

No run of the flow failed on the way. The routing violations reached 0 at the first configuration, and no hold repair was needed.

Note that `report_worst_slack` in this OpenROAD (26Q2) takes no corner, because its timer names corners as scenes (its options are only `-min`, `-max` and `-digits`). `flow/corners.tcl` therefore writes the worst path of each path group with `report_checks -path_delay max|min -scenes CORNER`, and the parser takes the least slack of each section.
