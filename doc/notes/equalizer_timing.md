# Equalizer timing and recovery from a full-scale input

The equalizer M40 (PMOS, 8u in one finger) shorts the preamp outputs while its gate EQN is low. EQN is a NOR of the SR stage's inputs SP and SN, so it falls one gate after the latch decides and rises when the precharge after the falling clock edge brings XP and XN back up. The preamp then amplifies from zero for the low phase, and the latch decides on close to the settled gain. What the equalizer no longer does is wait for the front end to come back from a large input before it lets go.

## What failed

With the NOR as first drawn (four 2u/0.13 PMOS) the chain bench on the schematic core decided wrong after the +/-0.6 V cycles at every corner, and after the +/-0.3 V cycles at tt and fast:

| Corner | recovery_wrong | full_scale_recovery_wrong |
|---|---|---|
| tt | 2 | 4 |
| slow | 0 | 4 |
| fast | 2 | 4 |

(`signoff sim signoff/vigil_schematic.toml chain --corner tt --samples 0`, the same at slow and fast.) Here `signoff/vigil_schematic.toml` is a local copy of the sign-off configuration without the drawn core's `[[cell]]` block, so the core is simulated from its schematic. `signoff sim ... --schematic` has the same effect.

## Measuring it

Two hand decks were built from the decision bench (inputs through 2 kohm, changing at the falling clock edge, kit clock buffer and flop loads, code 0) and run as extra command benches of that local configuration. They are design aids and not part of the project's benches.

- Gain at the decision. The input alternates +/-2 mV each cycle. The decision gain is the step of the differential preamp output 0.2 ns after each rising edge over the step of the input. The settled gain is the same ratio with the clock held low and the input held 20 ns a level.
- Recovery. Four cycles at +/-1.17 mV, then +0.6 V, -1.17 mV, -0.6 V, +1.17 mV, +0.3 V, -1.17 mV, -0.3 V, +1.17 mV, the same sequence as the chain bench after calibration. The deck runs it once with the overload cycles and once with +/-1.17 mV in their place, saves the pins, follower gates and outputs, the preamp's cascode sources and tail, the DAC lines, the bias lines and EQN, and prints the preamp output 0.2 ns after each rising edge for both. The residue below is the difference between the two for the cycle after +0.6 V. The correct output there is about -8 mV at slow, -7 mV at tt and -6 mV at fast.

The release time is where EQN crosses 30 % of the supply after the falling edge. M40's source sits about 0.27 V below the supply, so it is off by then.

## Cause

At slow, in the cycle after +0.6 V, the pins come back with a time constant of about 0.2 ns (2 kohm against the input switches and follower gates) and overshoot by 9 mV at 1 ns. The follower that was pulled down to 0.55 V slews back on its 83 uA current source, so SHP - SHN is still 134 mV at 0.5 ns. The main pair is fully steered until then, and the cascode source on the side that was cut off (N2 in the preamp) sits 0.2 V above its operating point. The equalizer opened at 0.4 ns (0.18 ns at fast), while all of this was still moving, and the preamp outputs went 283 mV apart by 1 ns. With the outputs' time constant of about 0.6 ns, 14 mV were left at the decision, against the 8 mV that the next input should give.

A DC sweep of the input at slow (clock held low) shows the order in which devices leave saturation. At 50 mV the main device and cascode on the falling output (M1, MC1) and the bleed source on the rising one (M12) are already at or past the edge, at 200 mV the current source of the high follower (XM9 in the shift cell) follows, and at 300 mV the main pair is cut off.

## Attempts

Every attempt was first run on the recovery deck. Residue is in mV at the preamp output, for the cycles after +0.6, -0.6, +0.3 and -0.3 V; wrong counts those four cycles. Attempts marked diagnostic used ideal elements (a behavioural current source of 50 mS beyond the clamp voltage) or changed the bench, and were never candidates.

| Attempt | Corner | Release | Residue | Wrong |
|---|---|---|---|---|
| 0. NOR as drawn (four 2u/0.13) | slow | 0.40 ns | 14.4, -12.8, 6.1, -5.2 | 2 |
| | tt | 0.26 ns | 12.1, -10.7, 7.8, -7.2 | 3 |
| | fast | 0.18 ns | 11.6, -10.9, 8.8, -8.6 | 4 |
| 1. diagnostic: ideal clamp across SHP and SHN at 0.15 / 0.25 / 0.35 / 0.45 V | slow | 0.40 ns | 19.4 / 18.6 / 17.0 / 15.4 after +0.6 V | 3 / 2 / 2 / 2 |
| 2. diagnostic: ideal clamp across the preamp outputs at 0.05 / 0.1 / 0.2 / 0.3 V | slow | 0.40 ns | 0.3 / 3.1 / 8.6 / 14.1 after +0.6 V | 0 / 0 / 1 / 2 |
| 3. M40 16u / 32u | slow | 0.40 ns | 14.6 / 21.6 after +0.6 V | 2 / 3 |
| 4a. diagnostic: source 10 ohm in the deck | slow | 0.40 ns | 6.3 after +0.6 V | 0 |
| 4b. diagnostic: follower current doubled | slow | 0.40 ns | 12.3 after +0.6 V | 2 |
| 4c. diagnostic: both | slow | 0.40 ns | 2.0 after +0.6 V | 0 |
| 5. series switch PMOS 18u / 10u / 4u in place of 36u | slow | 0.40 ns | 8.9 / 6.7 / 5.3 after +0.6 V | 1 / 0 / 0 |
| | tt, 10u | | 7.0, -5.7, 4.5, -3.9 | 1 |
| | fast, 10u | 0.18 ns | 8.3, -7.5, 5.1, -3.3 | 3 |
| 6. NOR PMOS W/L 1/0.5 | slow / tt / fast | 0.60 / 0.45 / 0.36 ns | 8.7 / 7.9 / 8.6 after +0.6 V | 1 / 1 / 2 |
| 7. NOR PMOS W/L 1/1 | slow / fast | 0.96 / 0.67 ns | -0.7, 2.1, -1.5, 2.4 / 0.0, 0.2, -0.5, 0.6 | 0 / 0 |
| 8. NOR supplied through a PMOS of W/L 1/1 from VDDA, gate on VSSA | slow / fast | 0.69 / 0.34 ns | 8.7 / 5.9 after +0.6 V | 1 / 1 |
| 9. the same, W/L 0.5/1 | slow | 0.99 ns | 2.3, -1.0, -0.7, 1.5 | 0 |
| | fast | 0.54 ns | -0.6, 0.8, -0.7, 0.8 | 0 |
| 10. the same, W/L 0.5/2 | slow / fast | 1.35 / 0.69 ns | -1.2, 2.3, -1.6, 2.3 / -0.5, 0.6, -0.4, 0.4 | 0 / 0 |
| 11. W/L 0.5/1 between the NOR stacks and EQN, gate on VSSA | tt | 0.72 ns | 0.7, 0.3, -0.6, 1.0 | 0 |
| | slow | 0.90 ns | 2.0, -0.8, -0.8, 1.6 | 0 |
| | fast | 0.59 ns | 0.1, 0.2, -0.5, 0.5 | 0 |

Clamps do not help where they can be built. Across the follower outputs a clamp makes the residue worse at every threshold. Across the preamp outputs it must act at 0.1 V differential or less, well under the threshold of any unbiased device, and a biased clamp would need a reference that tracks the output level at every corner. A wider equalizer does not hold the outputs any better while the main pair is steered. The bench's own 2 kohm is the largest single term (attempt 4), and a smaller series switch PMOS shortens the pins' time constant (attempt 5), but neither reaches tt or fast, where the equalizer opens after 0.18 to 0.3 ns.

What works is to keep the outputs shorted until the front end has come back, about 1 ns at slow and 0.6 ns at fast, which still leaves the preamp 1.5 to 2 ns to amplify. Attempt 7 does it with the NOR's own PMOS, but their larger gates load SP and SN, and the decision time at slow went from 0.869 to 0.963 ns on the schematic (`signoff sim signoff/vigil_schematic.toml decision --corner slow --samples 0`). The drawn core takes about twice the schematic's time at slow, so that was too close to 2 ns.

Attempts 8 to 10 leave the NOR's gates as they were and supply both stacks through one long PMOS with its gate on VSSA, so the closing edge still goes through M38 and M39 at full speed. Attempt 9 met every recovery cycle on the deck, and the chain bench at slow decided every cycle of mismatch samples 1, 3 and 4 right, but sample 2 stopped during calibration with "Timestep too small" at 795.854 ns, 0.85 ns after a rising edge (`signoff sim signoff/vigil_schematic.toml chain --corner slow`). The same sample with the NOR as drawn ran to the end. In attempt 11 the long PMOS sits between the two stacks and EQN instead, and sample 2 then ran to the end with every cycle right, in a rerun of that sample's deck by hand. EQN also rises to 90 % within 1.8 ns at slow, where the supply-side version took 3 ns, so M40 is firmly off while the preamp amplifies. Attempt 10 opens later than needed and costs 11 % of the output at fast.

## Fix

M41 (PMOS, W/L 0.5/1, one finger, source EQR, drain EQN, gate VSSA, body VDDA) now joins the drains of the two NOR stacks (M29 and M31, now on the new net EQR) to EQN. It is the only device added, and M28 to M31, M38 and M39 keep their sizes.

| Figure, schematic core | tt | slow | fast |
|---|---|---|---|
| release after the falling edge, NOR as drawn | 0.26 ns | 0.40 ns | 0.18 ns |
| release after the falling edge, with M41 | 0.72 ns | 0.90 ns | 0.59 ns |
| settled gain | 6.53 | 8.26 | 5.00 |
| decision gain, NOR as drawn | 6.66 | 7.74 | 5.27 |
| decision gain, with M41 | 6.57 | 7.63 | 5.23 |
| decision gain over settled gain, with M41 | 1.01 | 0.92 | 1.05 |
| decision time, NOR as drawn | 0.445 ns | 0.869 ns | 0.306 ns |
| decision time, with M41 | 0.440 ns | 0.861 ns | 0.304 ns |

At the rising edge itself the gain is 6.18, 7.77 and 4.74. It keeps growing for the next 0.2 ns and ends slightly above the settled gain at tt and fast, probably because the latch's input pair starts to pull the preamp outputs apart once its tail turns on (not checked). The gains come from the gain deck (`signoff sim signoff/vigil_schematic.toml gain --corner tt --samples 0`, the same at slow and fast) and the decision times from the decision bench run the same way. The settled gains agree with the 6.51, 8.25 and 4.97 measured on the drawn core with the clock still.

Wiring on EQN will open the equalizer later in the drawn core. With 15 fF added on EQN and 5 fF on EQR in the schematic netlist, the decision gain fell to 0.90 of the settled gain at slow and 0.99 at fast, and the recovery deck still decided every cycle right at both corners, with the outputs after the overloads 0.8 to 3.7 mV beyond the static case, in the direction of the new input. That residue counts against a small input of the same sign as the overload before it, an order that the chain bench does not apply, so we ran the recovery deck with +/-1.17 mV of the same sign after each overload as well. Every cycle was right at the three corners without the added wiring, with the output within 1.9 mV of the static case. With the 15 fF it was still right at slow and fast, but after -0.6 V at slow the output was -3.8 mV against -7.6 mV. The residue of that sign starts in the input network. The pins swing 8 mV past their final level at 1 ns and the follower outputs about 3 mV at 1.5 ns, which we put down to the slewing follower's Cgs lifting its gate (not checked separately). The later the equalizer opens, the more of the preamp's time goes to this tail instead of the overload.

## Results on the schematic core

Every figure below comes from the schematic core (preamp and latch from `cells/vigil_core.sch`, with no wire loads) and the schematics of the other leaves, through the local configuration described above.

| Row | tt | slow | fast |
|---|---|---|---|
| chain wrong_decisions (recovery, full scale) | 0 (0, 0) | 0 (0, 0) in each of 4 samples | 0 (0, 0) |
| residual offset | 0.15 mV | 0.05 to 0.15 mV | 0.15 mV |
| calibration cycles | 155 | 155 | 155 |
| power | 0.726 mW | 0.595 to 0.610 mW | 0.846 mW |
| decision time | 0.440 ns | 0.861 ns | 0.304 ns |
| noise (estimate) | 0.237 mV | | 0.284 mV |
| kickback, single-ended | 0.095 mV | | 0.143 mV |
| trim range, largest step | 33.40 mV, 0.274 mV | 32.28 mV, 0.272 mV | |

The chain ran with `signoff sim signoff/vigil_schematic.toml chain --corner slow` (four mismatch samples) and with `--samples 0` at tt and fast, the other rows with `--samples 0` at the corners shown. Power at tt is the same as with the NOR as drawn (0.725 mW), because M41 carries no static current and EQN swings as before. With the NOR as drawn the noise at fast was the same 0.284 mV and the kickback at fast 0.154 mV. The power row applies at tt only.

Not run on the schematic core: the offset and drift benches, the model bench and mismatch samples at tt and fast.

## On the drawn core

The drawn core with M41 at W/L 0.5/1 (commit dcc45de) opened the equalizer much later than the schematic: 1.40, 1.78 and 1.15 ns after the falling edge at tt, slow and fast. Its EQN carries 29.6 fF of wiring (the extracted netlist's capacitors on that net), because the switch M40 sits in the preamp's load row and EQN runs down the axis to the latch's SR rows, against the 15 fF that we had allowed for above. The preamp outputs also carry about 95 fF of wiring each, so their time constant is longer than in the schematic. The noise bench on that core gave a decision gain of 4.25 against a settled gain of 6.53 at tt (`signoff sim signoff/vigil.toml noise --corner tt --samples 0`), 0.65 of it.

We ran the recovery deck of this note on a copy of that run's extracted netlist, with M41's size and the width of the shift cell's series PMOS edited in the copy, at the three corners without mismatch. The gain is the step of the preamp output 0.2 ns after the edge over the step of a +/-1.17 mV input, and the ratio is taken against the settled gains above (6.53, 8.26 and 5.00). Wrong counts the cycles after +/-0.6 V and +/-0.3 V. The last column is the preamp output 0.2 ns after the edge in the cycle after +0.6 V (input -1.17 mV), with the static case in parentheses.

| M41 W/L | Series PMOS | Release (ns), tt / slow / fast | Gain, tt / slow / fast | Over settled | Wrong, tt / slow / fast | After +0.6 V (static), tt / fast (mV) |
|---|---|---|---|---|---|---|
| 0.5/1 | 36u | 1.40 / 1.78 / 1.15 | 4.17 / 5.49 / 3.23 | 0.64 / 0.66 / 0.65 | 0 / 0 / 0 | -5.79 (-4.73) / -4.59 (-3.81) |
| 0.5/0.5 | 36u | 0.93 / 1.30 / 0.74 | 5.10 / 6.20 / 4.24 | 0.78 / 0.75 / 0.85 | 0 / 0 / 0 | -4.73 (-5.75) / -4.28 (-4.91) |
| 0.5/0.3 | 36u | 0.76 / 1.10 / 0.57 | 5.34 / 6.42 / 4.45 | 0.82 / 0.78 / 0.89 | 2 / 0 / 2 | +3.16 (-5.96) / +4.81 (-5.08) |
| 1/0.5 | 36u | not run / 1.04 / not run | not run / 6.49 / not run | not run / 0.79 / not run | not run / 0 / not run | not run |
| 0.5/0.4 | 10u | 0.85 / 1.20 / 0.65 | 5.24 / 6.32 / 4.37 | 0.80 / 0.77 / 0.87 | 0 / 0 / 0 | -6.30 (-5.88) / -5.13 (-5.03) |
| 0.5/0.3 | 10u | 0.76 / 1.10 / 0.57 | 5.36 / 6.43 / 4.47 | 0.82 / 0.78 / 0.89 | 0 / 0 / 0 | -4.20 (-5.99) / -2.22 (-5.11) |
| 0.5/0.25 | 10u | 0.72 / 1.06 / 0.53 | 5.41 / 6.48 / 4.52 | 0.83 / 0.78 / 0.90 | 0 / 0 / 1 | -2.52 (-6.03) / +0.10 (-5.13) |
| 0.5/0.25 | 6u | 0.72 / 1.06 / 0.53 | 5.41 / 6.48 / 4.52 | 0.83 / 0.78 / 0.90 | 0 / 0 / 0 | -3.39 (-6.03) / -0.83 (-5.14) |

The narrower series PMOS is what lets the equalizer open earlier. With 36u, an opening at 0.76 ns at tt and 0.57 ns at fast decided two recovery cycles wrong, and with 10u the same opening decided every one right, because the pins and follower gates then carry less capacitance behind the 2 kohm source. At slow the ratio stops near 0.78 whatever the release, because the preamp outputs' time constant there is about 1 ns with the drawn wiring, so slow misses the aim of 0.8. We took M41 at W/L 0.5/0.3 with the series PMOS at 10u, which leaves the preamp output 2.2 mV on the right side after +0.6 V at fast. A 10u PMOS has about 7 kohm at 0.6 V at slow (the note on recovery after a full-scale input), where the NMOS beside it is cut off. That only slows the follower gate on its way to a full-scale level, a decision with more than enough overdrive.

Still open: the aim of 0.8 at slow. Closing it needs a faster preamp output at slow (less capacitance on PREP and PREN or a lower load), which is a change to the preamp and its layout.


## Result on the drawn core

With M41 at W/L 0.5/0.3, the series PMOS at 10u and the pull-downs of EQN at W/L 0.5/0.3 (the note on kickback through the preamp's common mode), the clean-clone run of commit f9ae14d gave a decision gain of 5.39, 6.49 and 4.50 against settled gains of 6.53, 8.26 and 5.00 at tt, slow and fast (0.83, 0.79 and 0.90), every chain row met at every corner and sample with the recovery cycles decided right, a decision time of 1.41 ns at slow and kickback of 0.27 mV at fast.

The shortfall at slow comes from the extraction rather than the layout. The extracted netlist gives one finger of each neutralizing device (M13 and M14, drain and source both on a preamp output) a source junction of 38.1 pm² and 269 um of perimeter, which is the Metal1 of that output booked as diffusion. With those fingers' junctions as drawn, the gain bench gives 0.864, 0.832 and 0.938 of the settled gain at tt, slow and fast. The note on the neutralizers' junction gives the evidence and the stand-in check that CI runs.
