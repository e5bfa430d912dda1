# Model against the transistors

The real-number model `vigil_comp_model` takes its parameters from the model bench (`benches/model.py`), which simulates one block at a time at the corner it is run at. The bench writes them to `vigil_comp_model.params` in its run folder (for `signoff sim signoff/vigil.toml model --corner tt` that is `build/signoff/vigil.sim.model/spec/model/tt/vigil_comp_model.params`), runs the model in Icarus, and compares the model's trim step with the trim step of the whole front end.

## Parameters

Every block sits on its own copy of the bias cell with the 10 uA reference. Differences are echoed by ngspice as one number, because `echo` prints six digits.

| Parameter | Block and state | Measurement |
|---|---|---|
| `follower_gain` | shift cell, CAL low, inputs through 2 kohm about 0.3 V | slope of SHP - SHN over a 2 mV input step |
| `lsb_v`, `dac_weight_0..6` | DAC, CAL high (search state), loaded by the extracted core and 20 fF wires | DACP - DACN at +/-2^k and +/-127, each taken as half the difference of a code and its negative; the unit is the full scale over 127 |
| `dac_weight_half` | the same DAC with CAL low | DACP - DACN at +0 and -0, in units |
| `preamp_gain` | extracted core, clock low, main inputs at the followers' output common mode, auxiliary inputs at the DAC's at code 0 | slope of PREP - PREN over a 2 mV main input step |
| `gm_ratio` | the same core with a bench servo on the main inputs that holds PREP - PREN at zero | minus the slope of the null over a 2 mV auxiliary step |
| `vc_v` | the same servo at half and full DAC scale of each sign | least-squares fit of vc tanh(v / vc) to the null over -gm_ratio |
| `vos_v` | extracted core driven by the shift cell (CAL low, inputs through 2 kohm) and the DAC at code 0 in its search state, clock through a kit buffer, kit flops on its outputs | trip point at the input by bisection (+/-40 mV, 11 steps, two evaluations a point) |
| `decision_gain` | whole front end through `vigil_comp`, inputs through 2 kohm alternating +/-2 mV about the trip point and changing at the falling edge, with the clock running and with it still (the noise bench's gain decks) | preamp output step 0.2 ns after the rising edge over the input step; the still clock gives the settled gain used beside it |
| `t0_ns`, `tau_ns` | the same core, input alternating by +/-0.6, +/-1, +/-3 and +/-15 mV (input-referred) for four cycles each | worst delay at each overdrive, least squares against ln(vswing / (decision_gain x overdrive)) over 1, 3 and 15 mV |
| `vswing_v` | | the supply |
| `noise_v` | the noise bench's front-end `.noise`, and a latch term (below) | root sum of squares of the parts, the front end's referred through the settled gain and grown by sqrt((2 - g) / g), the latch's referred through `decision_gain` (the note on the noise of a reset preamp) |

The auxiliary pair and the main pair drive the preamp outputs the same way round (DACP and SHP both pull PREN down), so `gm_ratio` is positive, and a positive code pulls DACP down, so `lsb_v` is negative. The trip point sits where the preamp output is balanced, which is why `gm_ratio` and `vc_v` come from the servo's null rather than from the open-loop output. The open-loop ratio is printed beside it as `gm_ratio_open_loop` and agrees to 0.03 %.

The noise bench's seeded latch transient takes minutes, so the model bench estimates the latch term instead. One latch input device's white density passes a single pole of the fitted regeneration constant tau (noise bandwidth 1/(4 tau)), which gives density / sqrt(2 tau) across the pair. At tt this gave 0.0331 mV at the input, and `signoff sim signoff/vigil.toml noise --corner tt` gave the same 0.0331 mV from its transient and the same total of 0.1772 mV. The match is closer than the transient's 99 decisions an input can resolve, so part of it is luck.

## Trim step

The front end's step comes from the DC null of the whole front end through `cells/vigil_comp.spice`, found by the trim bench's servo at codes +/-5, 10, 20 and 40. CAL must be low there, because CAL high shorts the followers' inputs. With CAL low the DAC's half unit joins the bus of the code's sign, which moves the nulls of each sign by half a step and leaves their slope alone. The fit therefore shares one slope between the signs and gives each sign its own intercept. The model testbench (`tb/vigil_comp_model_step_tb.sv`) bisects the model's trip point at the same codes with cal low and noise off (40 halvings), and the same fit gives the model's step. The figure is |model - front end| / |front end| in percent, so a reversed slope gives about 200 %.

The fit also prints the jump between the two signs' lines in steps (`model_half_step`, `front_end_half_step`). Both exceed `dac_weight_half`, because the fitted lines bend with the compression and meet code 0 away from the true intercepts. The model's jump is 0.023 steps (about 6 uV at the input) below the transistors' at tt. We have not traced that difference.

## Results

`signoff sim signoff/vigil.toml model --corner tt` and `signoff sim signoff/vigil.toml model --corner slow,fast -j 2 --out build/signoff/vigil.sim.model_corners` printed:

| Figure | tt | slow | fast |
|---|---|---|---|
| trim_step_error_pct | 0.307 | 0.352 | 0.243 |
| model_step_mv | 0.27298 | 0.27040 | 0.26996 |
| front_end_step_mv | 0.27214 | 0.26945 | 0.26931 |
| model_half_step | 0.524 | 0.559 | 0.511 |
| front_end_half_step | 0.547 | 0.585 | 0.526 |
| vos_v | -4.17 mV | -1.98 mV | -7.17 mV |
| lsb_v | -0.4818 mV | -0.4967 mV | -0.4548 mV |
| dac_weight_0..6 | 1.0010 to 64.025 | 1.0011 to 64.039 | 1.0026 to 64.021 |
| dac_weight_half | 0.4851 | 0.4898 | 0.4841 |
| gm_ratio | 0.5507 | 0.5240 | 0.5780 |
| vc_v | 0.197 | 0.151 | 0.242 |
| follower_gain | 0.9687 | 0.9566 | 0.9721 |
| preamp_gain | 6.742 | 8.632 | 5.147 |
| noise_v | 0.177 mV | 0.142 mV | 0.222 mV |
| t0_ns | 0.478 | 0.544 | 0.358 |
| tau_ns | 0.068 | 0.240 | 0.035 |
| model_delay_ns at 0.6 mV (fit over 0.6, 3 and 15 mV) | 0.868 | 1.834 | 0.572 |
| core_delay_ns at 0.6 mV | 0.869 | 1.865 | 0.573 |

In this first version the 0.6 mV delay was one of the three fitted points, so it checked only how well the log law held over them. The bench now fits t0 and tau to 1, 3 and 15 mV alone and leaves 0.6 mV as the check. At slow, `signoff sim signoff/vigil.toml model --corner slow` then gave 1.768 ns from the model against 1.865 ns on the core (1.68, 1.39 and 1.09 ns at 1, 3 and 15 mV), so the log law underestimates the slow corner's delay near the trip point by about 5 %. The other figures of that run were those of the table.

A run took 88 s of CPU at tt (user time of `signoff sim` under `/usr/bin/time`, pinned to one core), and 191 s for slow and fast together. The two core transients take about two thirds of it.

With `tests/faults/aux_inputs_crossed.patch` applied to a copy of the project, `signoff sim signoff/vigil.toml model --corner tt` in the copy printed 200.3 %, with the model's step at 0.27298 mV and the front end's at -0.27214 mV.

## Attempts

| Attempt | Change | tt | slow | fast |
|---|---|---|---|---|
| first cut | | 0.294 % | | |
| 1 | differences echoed as one number | 0.321 % | 0.377 % | 0.251 % |
| 2 | half unit in the model | 0.307 % | 0.352 % | 0.243 % |

The first cut echoed each node on its own, and with six digits the follower gain came out as exactly 0.969 from a 2 mV step and bit 0's weight carried up to 0.2 % of rounding. It met the row, but its precision was the echo's, not the simulation's.

The model first had no half unit, so with cal low its trip points at +n and -n differed from the transistors' by the half unit on one side. The slope was not affected, since the fit gives each sign its own intercept, but the model's calibrated offset would have been off by half a step. The model now has `dac_weight_half`, which it adds to the magnitude while cal is low, and the bench measures it from the DAC alone.

## Core driven by ideal sources

The first version drove the core's main and auxiliary inputs straight from ideal bench sources for its trip point and delays, and divided the trip point by the follower gain. Ideal sources absorb the latch's kick onto SHP, SHN, DACP and DACN, which the followers and the DAC's loads do not. The core is now driven by the shift cell through 2 kohm and by the DAC, as in the core bench. At tt, slow and fast `signoff sim signoff/vigil.toml model --corner tt,slow,fast -j 3` then gave `vos_v` of -4.20, -1.97 and -7.21 mV (against -4.17, -1.98 and -7.17 mV), delays at 0.6 mV of 0.870, 1.876 and 0.573 ns (against 0.869, 1.865 and 0.573 ns) and the same trim-step errors, so the kick mattered little here. The DC characterisation of the preamp (gain, gm ratio, compression) still holds its gates from DC sources at the levels that the shift cell and DAC gave alone, since an operating point draws no gate current.

## Untrimmed offset

The model draws its untrimmed offset with a sigma derived from device mismatch, and the offset sweep derives it (the sweep report "Untrimmed offset of the model", section "Budget at tt"). We run every matched pair of the front end alone on the kit's mismatch models, at the voltages that the nominal operating point of the schematic front end puts on its terminals at tt, and weight its offset at the gate to the input with the model's own gains. Currents and gm/Id are simulated in the same runs. The latch has no DC operating point, so its bias (tail node at 0.25 V, cross pairs at 0.65 V across gate and source) and the cross pairs' weight against the input pair (0.35) are still reasoned. The offset bench gives the transistors' figure.

Both sides were run on the schematic core, through `signoff/vigil_schematic.toml`, a local copy of `signoff/vigil.toml` without the drawn core's `[[cell]]` block that is not committed. The drawn core does not have the equalizer's delay device M41 yet.

| Figure at tt | Value | Run |
|---|---|---|
| transistors' sigma | 2.76 mV over 96 samples, 95 % interval 2.42 to 3.22 mV | `signoff sim signoff/vigil_schematic.toml offset --corner tt --samples 32 -j 3 --out build/offset32` (2.93 mV, seeds 1 to 32) and the same with `--samples 64 --seed 2 --out build/offset64s2` (2.60 mV, seeds 20001 to 20064) |
| derived sigma from the kit runs | 2.58 mV, 0.93 times the transistors' | `signoff sim signoff/vigil_schematic.toml model --corner tt,slow,fast --samples 0 -j 3 --out build/sweeps/model`, then `make sweep-offset SWEEP_MODEL=` |
| derived sigma from the Pelgrom reading, same weights | 2.74 mV, 0.99 times | the same sweep |

The 2.76 mV is the standard deviation of the 96 trip points of both runs together, which the bench printed one a sample. The derived sigma is within 20 % of the transistors' figure. The transistors' figure is itself known to -12 to +17 % at 96 samples, so the 7 % gap is within what the sampling leaves open. The samples' mean is -0.18 mV against 0.015 mV without mismatch.

The earlier comparison used 1.48 mV from eight samples (the note "Mismatch samples across benches", section "Check"). That run was made before the latch gained M41. The kit draws mismatch per instance in netlist order, so the one new device gave every device after it (the rest of the equalizer, the shift cell, the DAC and the bias) new draws, and those eight parts are not the first eight of the new runs, which give 2.54 mV. At a true sigma of 2.8 mV, eight samples come out at 1.48 mV or less about one time in 25, so it was a low draw rather than a sign that the budget overstated the offset.

The kit's model sets the sigma of `delvto` and `factuo` by the root of m times l times w, where w is the total width of all fingers, so a multi-finger device follows the Pelgrom reading of its whole gate area. The kit runs agree with that reading within 14 % for every pair, and 200 copies leave each run about 5 % of uncertainty of its own. The largest difference is at the followers (1.27 against 1.47 mV at the gate, L of 0.2 um), where the reading takes the kit's 2 nm length error as a 1 % current error and PSP gives less. The simulated gm/Id differ little from the figures the budget used before: 14.7 for the followers (14.7 before), 11.2 for their current sources (12), 16.3 for the main pair (15) and 9.5 for the bleed sources (8), with 117 uA of bleed against 100 uA in the main pair (110 uA).

The reasoned latch figures are not fitted. With a cross-pair weight of 0.2 or 0.5 instead of 0.35 the derived sigma would be 2.51 or 2.67 mV. A transient mismatch run of the latch alone, with mismatch on one pair at a time, would replace them. The parts that the budget leaves out (switches, the equalizer PMOS, precharge devices, the DAC at code 0) are not checked either.
