# Memory of the front end

The trip point must not depend on what the comparator saw in the cycles before. Two things made it do so on the core of commit fb82fe4 (the design review, findings R18 and R19): a full-scale input in the cycle before, and a clock held still before the decision. Both come from a preamp that had not settled by the time the latch decided. The preamp's outputs now settle with a time constant of about 0.5 ns instead of 1.2 to 1.3 ns, so at the decision they hold 0.97 or more of the settled gain at every corner.

## What failed

The review measured, on the core of fb82fe4, overload shifts of up to 0.53, 0.62 and 0.41 mV at tt, slow and fast, and pause shifts of up to 0.70 mV at tt and 0.56 mV at slow and fast, against 0.2 and 0.15 mV. The project's rows `overload_shift` and `pause_shift` now hold those limits. Until their benches were committed on the benches branch, we used hand decks built from the offset bench (below). Our own baseline figures:

| Figure, fb82fe4 | tt | slow | fast |
|---|---|---|---|
| preamp output pole (`.ac`, clock low) | 131 MHz | 119 MHz | 146 MHz |
| time constant | 1.21 ns | 1.34 ns | 1.09 ns |
| settled gain | 5.87 | 7.52 | 4.48 |
| overload shift, hand deck (after +0.3, -0.3, +0.6, -0.6 V) | +0.293, -0.328, -0.047, -0.059 mV | not run | not run |
| pause shift, hand deck, no mismatch (low, high) | -0.070, 0 mV | not run | not run |
| pause shift, hand deck, samples 1 and 2 (low, high) | 0, -0.094 mV and -0.117, 0 mV | not run | not run |

The hand decks bisect several segments of one transient at once. Each segment runs its own input: running cycles and a read cycle (the running trip point), four cycles and then one at +/-0.3 or +/-0.6 V before the read cycle (overload), or the running cycles with the last low or high phase stretched by 20 ns (pause). The overload deck read the running point after 8 cycles and the pause deck after 16 cycles without mismatch and after 8 cycles with it. The overload bench of the benches branch (commit 6b2da5d) gave 0.321 mV at tt for the same core, close to our 0.328 mV. The hand decks ran as command benches of a local configuration (`build/fe/vigil_fe.toml`, which includes `signoff/vigil.toml`, or `build/fe/fe.toml`, which takes an edited extracted netlist as the core's schematic), for example `signoff sim build/fe/vigil_fe.toml fe_pause --corner tt --samples 0`. Neither they nor the configurations are committed.

## Diagnosis

### Clock pause

At tt the preamp output is a resistor of 4.4 kohm per side against 272 fF (from `.ac` with a current into each output), so it settles with 1.2 ns, and the equalizer lets go about 2.1 ns of effective time before the decision. It reaches 0.83 of its settled gain by the decision. With the clock held low it settles fully, so anything referred to the input through the preamp's gain changes. Offset at the latch's inputs is such a term. It is referred through 1/Gd while running and 1/Gs after the pause, so the shift is

    shift = V_latch (1/Gd - 1/Gs)

To see how much of the shift this is, the pause deck was run with the kit's mismatch on the latch devices alone (`mm_ok=0` on every other device of the four cells), tt sample 1. The latch alone put the running trip point at +4.60 mV, and the pause held low moved it by -0.89 mV, 0.19 of it, where 1 - Gd/Gs is 0.17. The pause held high moved it by -0.16 mV. So the clock pause is almost entirely the latch's offset divided by another gain. Note that `mm_ok=0` changes which random draws the remaining devices get, so this sample is not the same latch as sample 1 with full mismatch, which happened to shift by 0 mV held low.

Two ways out follow from the formula: less offset in the latch, or a preamp close enough to settled that Gd and Gs agree. With Gd/Gs = r, the factor is (1/r - 1)/Gs, so a lower gain costs only linearly while a shorter time constant gains exponentially.

### Overload

A hand transient of the overload and of running cycles at tt, each at zero input after four cycles, gave these differences between the two (overload less running) in the cycle after +0.3 V:

| Time after the falling edge | 0.5 ns | 0.75 ns | 1.0 ns | 1.25 ns | 1.5 ns | 2.0 ns | 2.7 ns (decision) |
|---|---|---|---|---|---|---|---|
| pins INP - INN | -7.8 mV | -9.1 mV | -4.4 mV | -0.9 mV | +0.4 mV | +0.3 mV | 0.0 mV |
| follower outputs SHP - SHN | +29.0 mV | +2.6 mV | -3.6 mV | -2.5 mV | -0.7 mV | +0.4 mV | 0.0 mV |
| preamp outputs | +17.3 mV | +12.0 mV | +4.5 mV | -1.1 mV | -3.8 mV | -3.6 mV | -1.6 mV |
| main tail | -2.2 mV | -0.4 mV | +1.9 mV | +1.7 mV | +1.1 mV | +0.9 mV | +0.9 mV |

The input network rings. The follower that was pulled down slews back on its current source, its Cgs lifts its own gate, and the pins and the follower outputs swing past their final level by a few mV around 1 ns, then back. By a hand estimate this is the source follower's inductive output (about Rs Cgs / gm, some 140 nH with the 2 kohm source) against the preamp's input capacitance, a ring with a period near 1 ns and a damping ratio near 0.5. The equalizer opens while the follower outputs are still 3 mV the wrong way, and a preamp that settles with 1.2 ns keeps that for the decision: -1.6 mV at its outputs, -0.32 mV at the input, the shift that the bench measured. The DAC lines and the pins are back within 0.05 mV by the decision. The equalizer does not short the outputs fully while the main pair is steered (8u/0.13, a few hundred ohms against the outputs), which is why the preamp output still moves before it opens.

Changes of the input network were tried with the same transient on copies of attempt 1's netlist (below), edited by hand. The figure is the preamp output at the decision after each overload, less the running case, in mV at the output, at tt:

| Change | +0.3 V | -0.3 V | +0.6 V | -0.6 V |
|---|---|---|---|---|
| attempt 1, extracted | -0.71 | +0.73 | -0.41 | +0.59 |
| 10 fF from each follower gate to ground | -0.66 | +0.69 | -0.14 | +0.25 |
| 20 fF | -0.54 | +0.65 | +0.26 | -0.15 |
| attempt 1, its netlist edited from the old core | -0.80 | +0.76 | -0.49 | +0.61 |
| 50 fF from each follower gate to ground | +0.60 | -0.52 | +3.68 | -3.58 |
| followers at W 20u instead of 40u | +0.03 | -0.10 | +1.02 | -0.99 |
| M41 at W/L 0.5/0.45, equalizer open 0.2 ns later | -0.81 | +0.81 | -0.98 | +0.98 |

At slow, 10 fF made it worse (-1.19, +1.19, -1.62, +1.68 mV against -0.85, +0.79, -1.53, +1.58 mV). A capacitor at the gate slows the ring rather than damping it, and a later release does not help because the ring lasts until about 2 ns. A narrower follower damps the ring but leaves the larger overloads lagging, and it would add follower noise, already the largest part of the noise budget. None of these went into the design. What the decision sees of the ring depends on how long the preamp remembers, so the fix for the pause also serves the overload: a preamp that forgets within about 0.5 ns sees only the last, small part of the ring.

## Attempts

The load resistor and the bleed sources were changed together so that the load drop stays where the note on cascode headroom put it. The current of each output (main and auxiliary half tails, 125 uA) is fixed, the bleed takes fewer fingers of M10's 8.1 uA, and the rppd carries the rest, so power does not change. In every attempt the neutralizers M13 and M14 are turned over: gate on the far output, drain and source on DACP or DACN. Their overlap to the output is the same, but the output no longer carries their junctions, and the extraction now books the tied Metal1 (5.2 pm2) on the DAC line instead of 38 pm2 on the output (the note on the neutralizers' junction).

| Attempt | Commit | rppd | Bleed | Settled gain, tt / slow / fast | Time constant, tt / slow / fast |
|---|---|---|---|---|---|
| before | fb82fe4 | 1/26 | 11 fingers, 89 uA | 5.87 / 7.52 / 4.48 | 1.21 / 1.34 / 1.09 ns |
| 1 | d5f3d78 | 1/13.8 | 7 fingers, 57 uA | 3.90 / 4.90 / 3.12 | 0.64 / 0.68 / 0.61 ns |
| 2 | e70b536 | 1/9 | 3 fingers, 24 uA | 2.80 / 3.51 / 2.26 | 0.45 / 0.47 / 0.43 ns |
| 3 | 4181ae1, 074f6b5 | 1/10.6 | 5 fingers, 40 uA | 3.18 / 3.99 / 2.56 | 0.52 / 0.54 / 0.49 ns |

The gains and time constants come from `.ac` of the front end with the clock low, on the extracted netlist of each commit (`signoff extract signoff/vigil_core.toml vigil_core`), with model headers for slow and fast written by hand. The lower gain divides the latch's own noise and offset by less, so they count for more at the input, and the wider bandwidth costs front-end noise: `.noise` integrates the front end over a bandwidth 2.5 times wider.

### Attempt 1: rppd 1/13.8

| Figure | tt | slow | fast |
|---|---|---|---|
| overload shift, hand deck (after +0.3, -0.3, +0.6, -0.6 V) | 0.188 mV (+0.188, -0.176, +0.129, -0.141) | 0.246 mV (+0.141, -0.117, +0.246, -0.234) | 0.141 mV (+0.141, -0.129, -0.070, +0.035) |
| noise | not run | not run | 0.290 mV |

The tt overload figure and the noise come from the old extracted core with the three changes edited into its netlist, the slow and fast overload figures from the extracted core of d5f3d78, all through a local configuration that takes the netlists as schematics. The overload still missed at slow after +0.6 V, and by the formula above, with a single pole, the pause shift would have kept about a third of its old value (1/Gd - 1/Gs estimated at 0.0098 at slow against 0.035 before). The pause bench was not run on this attempt.

### Attempt 2: rppd 1/9

`signoff sim build/fe/vigil_fe.toml overload --corner slow,fast --samples 0` and the pause bench at slow on e70b536 gave:

| Figure | slow | fast |
|---|---|---|
| overload shift | 0.033 mV | 0.044 mV |
| pause shift, samples 1 and 2 | 0.059, 0.075 mV | not run |
| noise | not run | 0.348 mV |
| decision time | 1.549 ns | not run |

Both shifts were well met, but noise at fast was 0.348 mV against 0.35 mV, with the followers at 0.215 mV and the preamp at 0.197 mV of it. That leaves nothing for any later change, so we backed off. Pause samples 3 and 4 were stopped when the noise figure came in.

### Attempt 3: rppd 1/10.6, and decoupling of the tail bias lines

The first step (4181ae1) met every short row and the overload shift, and the pause shift at slow, but the pause held low moved fast sample 1 by 0.180 mV:

| Figure, 4181ae1 | tt | slow | fast |
|---|---|---|---|
| overload shift | 0.083 mV | 0.116 mV | 0.063 mV |
| pause shift, samples 1 to 4 | not run | 0.090, 0.085, 0.075, 0.058 mV | 0.180, 0.021, 0.045, 0.030 mV |
| gain at the decision over settled (noise bench) | 0.985 | 0.991 | 1.02 |
| noise | 0.272 mV | 0.220 mV | 0.326 mV |
| decision time | 0.767 ns | 1.520 ns | 0.514 ns |
| kickback | 0.221 mV | 0.137 mV | 0.295 mV |

The gain could not explain fast sample 1, since the preamp is settled there. The pause deck of that sample, run by hand at its running trip point with the bias lines saved, showed IB_PRE 2.4 mV higher in the running cycles than after the pause (316.4 against 314.0 mV), the preamp outputs' common mode 5.6 mV lower, and the differential preamp output 0.17 mV lower. EQN swings the full supply every cycle and the extraction gave it 2.3 fF to IB_PRE. The kick pulls IB_PRE down when EQN falls at the decision and up when it rises after the falling edge. The line then sits higher on average and decays over some 10 ns once the clock stops, which we put down to the diode M7 answering the two kicks unequally (not checked separately). The tails then carry about 2 % more current while the clock runs, and the latch, whose offset depends on its input common mode, trips elsewhere. A 200 um2 NMOS from IB_PRE to VSSA, added to a copy of that netlist, cut the difference on IB_PRE to 0.27 mV and on the common mode to 1.6 mV.

The second step (074f6b5) adds MD2 and MD3 (W/L 40/5, 200 um2 each) on IB_PRE and IB_AUX, in the VCAS row beside MD1. The redrawn routing also brought the coupling of EQN to IB_PRE down to 0.16 fF. The new devices change every later mismatch draw, so sample k is a different part than in 4181ae1.

| Figure, 074f6b5 | tt | slow | fast |
|---|---|---|---|
| overload shift (after +0.3, -0.3, +0.6, -0.6 V) | 0.068 mV (+0.066, -0.066, +0.057, -0.068) | 0.130 mV (+0.066, -0.051, +0.130, -0.117) | 0.054 mV (+0.026, -0.054, -0.039, +0.023) |
| pause shift, samples 1 to 4 | 0.017, 0.047, 0.025, 0.055 mV | 0.017, 0.058, 0.014, 0.060 mV | 0.019, 0.017, 0.075, 0.043 mV |
| gain at the decision, settled gain (noise bench) | 3.09, 3.18 (0.970) | 3.89, 3.99 (0.977) | 2.57, 2.56 (1.007) |
| noise | 0.276 mV | 0.223 mV | 0.327 mV |
| decision time | 0.768 ns | 1.523 ns | 0.514 ns |
| kickback, single-ended | 0.170 mV | 0.103 mV | 0.242 mV |
| trim range, samples 1 to 4 | 33.93 to 35.01 mV | 32.06 to 33.43 mV | 34.22 to 35.14 mV |
| largest trim step | 0.296 mV | 0.294 mV | 0.292 mV |
| headroom (Vds less Vdsat): main pair, cascode, bleed | 193, 107, 63 mV | 39, 203, 98 mV | 354, 30, 27 mV |

The pause held low set every pause figure but that of slow sample 3 (0.014 mV held high), and the largest shift after a pause held high was 0.018 mV. The overload is largest at slow after +0.6 V, where the ring of the input network is largest (about 7 mV between the follower outputs 1 ns after the falling edge, against 4 mV after 0.3 V, in the hand transient of 4181ae1).

The chain, four samples at each corner, calibrated every part in 155 cycles and made no wrong decision, the cycles after +/-0.3 V and +/-0.6 V included:

| Chain, 074f6b5 | tt | slow | fast |
|---|---|---|---|
| wrong decisions (recovery, full scale) | 0 (0, 0) | 0 (0, 0) | 0 (0, 0) |
| residual offset | 0.05 to 0.15 mV | 0.05 to 0.15 mV | 0.05 mV |
| dac_unsettled | 0.010 to 0.019 LSB | 0.010 to 0.023 LSB | 0.011 to 0.017 LSB |
| power | 0.680 to 0.693 mW | 0.557 to 0.570 mW | 0.798 to 0.812 mW |

The tt column comes from the clean-clone `.ci/run` of commit be3a05e, which has the circuits and layout of 074f6b5; the slow and fast columns from the runs listed below. Power does not change with the load, as planned: 0.680 to 0.693 mW at tt against 0.686 to 0.707 mW before. The power rows apply at tt only, and fast was above 0.8 mW before this change too.

## Result

We kept attempt 3 (074f6b5). Both shifts meet their limits with room: the overload at 0.13 mV of 0.2 and the pause at 0.075 mV of 0.15. The gain at the decision is 0.97 or more of the settled gain at every corner, where it was 0.79 at slow. Noise rose from 0.255 to 0.327 mV at fast, still 0.023 mV under the limit, and the decision time at slow from 1.41 to 1.52 ns. The settled gain is now 3.2 at tt against the plan's 5.5. The plan took that gain for noise, and the noise row is what bounds the load from below.

The figures come from these runs on 074f6b5, with the overload and pause benches of the benches branch (commit 6b2da5d) copied into the tree and their rows added to a local configuration that includes `signoff/vigil.toml` (`build/fe/vigil_fe.toml`, not committed):

    signoff sim build/fe/vigil_fe.toml overload decision kickback noise --corner slow,fast,tt --samples 0 -j 1
    signoff sim build/fe/vigil_fe.toml pause --corner fast,slow --samples 4 -j 3
    signoff sim build/fe/vigil_fe.toml pause --corner tt --samples 4 -j 1
    signoff sim build/fe/vigil_fe.toml trim --corner slow,fast,tt --samples 4 -j 1
    signoff sim build/fe/vigil_fe.toml chain --corner slow --samples 4 -j 1 (the same at fast and tt)

Not run on this commit: the drift, offset and model benches, the flow and the controller benches, the crossings and `make logic-params`. The controller bench's committed parameters (preamp gain, noise) still describe the old front end. They were written again by `make logic-params` on the new front end afterwards (commit acb6c2b), and the clean-clone run below ran the drift, offset and model benches, the flow and the controller benches.

## Costs and open points

- The decoupling devices sit in the VCAS row beside MD1, which doubled that row's width. The core now covers 16487 um2 against 9194 um2 (`signoff run signoff/vigil_core.toml`). Placing them in the two tail rows, as two 20u fingers each, should bring it back near 10,000 um2, but that layout was not drawn.
- The planted fault `tests/faults/layout_xp_spine_digits.patch` no longer failed the core's decision time cleanly. With XP and XN loaded by 47 fF and the smaller preamp output, the faulted core at slow did not decide within the clock's high phase, so the core bench found no output crossing and stopped, and signoff's fault check counted that as an error, not as a failed row. The same run met DRC, LVS and the core's decision time (0.765, 1.521 and 0.512 ns at tt, slow and fast). The decision benches now count an edge that has not decided half a period later as half a period and a wrong decision (commits b238cbb and acf4f62, the note on decisions that do not complete), so the faulted core fails the row at 2.5 ns at slow, which the clean-clone run of be3a05e showed.

## The clean-clone run

The clean-clone `.ci/run` of commit be3a05e (the circuits of 074f6b5 with the repaired decision figures) met every row of both configurations, the drift with the code frozen included (0.83 mV against 1.5 mV, where fb82fe4 gave 1.70 mV), and ended SIGNOFF FAIL only because `signoff/pending` still held that row with nothing failing under it; the row has left the list since. The same run gave overload shifts of 0.069, 0.130 and 0.045 mV at tt, slow and fast and pause shifts of 0.012 to 0.062 mV over the twelve samples, the figures of the runs above within 13 uV. It took 173.3 CPU-minutes (user 10322 s, system 76 s), above the project's 170; the decision-gain stand-in then left `make test`, since the noise bench measures the same ratio on signoff's own netlist now that the preamp outputs carry no neutralizer junction.
