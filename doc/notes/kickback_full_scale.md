# Kickback with a full-scale input

## What failed

The kickback bench held its sources 0.6 mV apart, so it only ever saw a small input. With the sources moved to 0.6 V and 0.0 V, the same deck on the extracted core of commit f818403 gave 2.12 mV at INP at tt and 1.92 mV at fast, against the specification's 0.6 mV. The kick sat on the pin of the higher input, 0.5 to 1.2 ns after the rising edge, and was the same in every cycle. The bench now steps through 0, +/-1.17 mV, +/-0.3 V and +/-0.6 V and prints the worst of them. On f818403 it gives 2.234 mV at tt after +0.6 V (commit 3a1e900, `signoff sim signoff/vigil.toml kickback --corner tt --samples 0`).

## Cause

The latch decides, EQN falls, and the equalizer M40 closes on preamp outputs that a full-scale input holds about 0.4 V apart. The output on the conducting side (PREN for a positive input) rises by about 0.2 V within 0.1 ns. At full scale that side has no headroom left. The tail follows the high follower output up to 0.58 V, VCAS sat 55 mV under VDDA, so the cascode MC1 had 57 mV across it at tt and 43 mV at fast, and M1 had 80 mV. With both in triode the output step reaches the cascode source and the tail, and M1's whole gate capacitance carries it to SHP (8 mV at tt). The follower's gate capacitance passes about a quarter of that to the pin. With a small input both cascodes are saturated and the outputs barely differ when M40 closes, so the kick stays small.

The opening of the equalizer moves the outputs just as far but only as fast as the preamp's own time constant (about 0.5 ns), and it left about 0.2 mV at the pin. The latch's clock edges also reach the pin through the same triode stack: with M40's gate tied to VDDA in a copy of the core the pin still saw 0.49 mV at tt, 0.54 mV at fast and 0.75 mV at ff 1.08 V 85 C.

## Attempts

Every figure below is the single-ended peak at the pins in mV, after +0.6 V and then +0.3 V, from the kickback deck run by hand with still sources at one level (cycles 15 to 41 ns), on copies of the extracted core of f818403 edited as named, without mismatch. ff_low is ff 1.08 V 85 C. Attempts marked diagnostic used an ideal source and were never candidates.

| Attempt | tt | fast | ff_low | slow |
|---|---|---|---|---|
| as drawn (pull-downs of EQN 0.5/0.3) | 2.13, 0.91 | 1.92, 1.56 | 3.54, 1.91 | 0.37, 0.75 |
| diagnostic: M40's gate on VDDA | 0.49, 0.26 | 0.54, 0.49 | 0.75, 0.47 | 0.14, 0.15 |
| 1. pull-downs 0.5/1 | 1.31, 0.47 | 1.06, 0.83 | 2.02, 0.93 | 0.26, 0.46 |
| 1. pull-downs 0.5/2 | 0.72, 0.24 | 0.52, 0.44 | 0.94, 0.42 | 0.19, 0.25 |
| 1. pull-downs 0.5/3 | 0.44, 0.20 | 0.49, 0.45 | 1.52, 0.63 | 0.25, 0.49 |
| 2. M40 at 4u / 2u | 1.86 / 1.55 after +0.6 V | 1.73 / 1.45 | 3.08 / 2.47 | |
| diagnostic: VCAS forced to VDDA less 0.12 / 0.18 / 0.25 V | 1.47 / 1.30 / 1.25 | 1.23 / 0.97 / 1.11 | 2.19 / 1.47 / 1.19 | |
| diagnostic: VCAS at VDDA less 0.15 V, pull-downs 0.5/2 | 0.40, 0.18 | 0.28, 0.22 | 0.42, 0.29 | 0.19, 0.25 |
| 3. VCAS from a copy of M10 into a replica of MC1 (6/0.25) over rppd 1/260, pull-downs 0.5/2 | 0.40, 0.29 | 0.45, 0.28 | 0.41, 0.33 | 0.19, 0.25 |
| 4. the same with an NMOS diode 1/3 in place of the rppd, pull-downs 0.5/0.3 | 1.31, 0.88 | 1.41, 0.79 | 1.46, 1.16 | 0.37, 0.75 |
| 4. pull-downs 0.5/1.5 | 0.54, 0.32 | 0.60, 0.28 | 0.46, 0.32 | 0.20, 0.32 |
| 4. pull-downs 0.5/2 | 0.40, 0.24 | 0.44, 0.24 | 0.42, 0.30 | 0.19, 0.24 |

A slower fall of EQN spreads the same step over a time that the 2 kohm source and the pin capacitance can follow, but on its own it either leaves tt and ff_low over the limit or, at 0.5/3, leaves EQN above half the supply at the falling edge after a small-input decision at slow, so the equalizer never closes there. A narrower M40 hardly helps, since the step is set by the outputs and not by M40's conductance once it is on. Lowering VCAS puts the cascode back in saturation at full scale, and with both changes every case was met, but VCAS cannot move at slow, where M1 keeps only 39 mV over its Vdsat.

What VCAS needs is to follow the cascode's Vgs, which is high at slow and low at fast, and to sit a fixed step above the tail. Attempt 3 does it with a replica of MC1 at a tenth of its current over a resistor, but the resistor is 260 um of rppd, which the core's resistor row cannot hold without a serpentine, and Magic extracts the kit's serpentine rppd wrongly. In attempt 4 an NMOS diode of W/L 1/3 takes its place: its Vgs at 8.1 uA is about 0.55 V at every corner, so the cascode sources sit at 0.61, 0.53 and 0.63 V at tt, slow and fast, without mismatch:

| Figure, small input / +0.6 V | tt | slow | fast | ff_low |
|---|---|---|---|---|
| VCAS, before / now | 1.145 / 1.008 V | 1.023 / 1.023 V | 1.263 / 0.933 V | 1.030 / 0.896 V |
| M1's Vds at a small input, before / now | 0.325 / 0.215 V | 0.149 / 0.148 V | 0.506 / 0.242 V | 0.303 / 0.199 V |
| MC1's Vds at +0.6 V, before / now | 0.057 / 0.169 V | 0.110 / 0.110 V | 0.043 / 0.295 V | 0.036 / 0.115 V |

Slow keeps its bias, and the corners that had room give it to the cascode.

We then drew attempt 4 with pull-downs of 0.5/2. The bench gave 0.411, 0.248 and 0.438 mV at tt, slow and fast, and the crossings 0.417 mV at ff_low, 0.228 mV at ss 1.08 V -40 C with bcs passives and 0.502 mV at ff 1.32 V 85 C with wcs passives, but 0.814 mV at ss 1.08 V 85 C (ss_hot, after +0.3 V; `signoff sim signoff/vigil_crossings.toml kickback --corner ff_low,ss_hot,ss_bcs,ff_wcs --samples 0`). At ss_hot one 0.5/2 pull-down took EQN to half the supply only 2.2 ns after the rising edge, so M40 closed during the precharge, while the cascode there still had only 68 mV at +0.6 V. On copies of that extracted core, worst of +0.6 and +0.3 V:

| Pull-down of EQN | tt | fast | ss_hot | ff_low |
|---|---|---|---|---|
| 0.5/1 | 0.81 | 0.87 | 0.67 | 0.77 |
| 0.5/1.5 | 0.54 | 0.60 | 0.42 | 0.46 |
| 0.5/1.75 | 0.46 | 0.48 | 0.47 | 0.39 |
| 0.5/2 | 0.40 | 0.44 | 0.74 | 0.42 |
| 5. 0.5/0.3 in series with a mirror of IB_PRE, 5u / 7.5u | 0.64 / 0.45 | 0.59 / 0.47 | 0.55 / 0.69 | 0.56 / 0.55 |
| 6. 0.5/0.3 in series with an NMOS of L 1.2 / 1.3 / 1.45 um, gate on VDDA | 0.48 / 0.45 / 0.42 | 0.53 / 0.49 / 0.45 | 0.47 / 0.52 / 0.57 | 0.39 / 0.41 / 0.43 |

A mirror of 2.5u never took EQN to half the supply. The current-limited fall is the same ramp at every corner, but it is linear and spends as long near M40's threshold as the plain device does. Long pull-downs load SP and SN, the inputs of the SR stage: with 0.5/1.75 drawn, the core bench gave 1.571 ns at slow against 1.521 ns before, and the planted fault on the XP spine then left the latch undecided at slow, so its bench stopped instead of failing the row. A device in series below short pull-downs gives the same fall and leaves SP and SN their load: on a copy of that core, 0.5/0.3 over an NMOS of 0.5/1.45 gave 1.520 ns at slow.

## Fix

The equalizer's pull-down described here, M42, has since given way to two resistors (the last section, on the high supply and cold). VCAS now comes from M17 (PMOS 7.5/1, a copy of M10, 8.1 uA) into the replica M15 (NMOS 6/0.25, gate and drain on VCAS, source on VR) over the diode M16 (NMOS 1/3). R3 is gone, and M17 carries the 8.1 uA that M15 sank through R3 before, so power does not change. M38 and M39 stay W/L 0.5/0.3, their sources now meet at EQS, and M42 (NMOS 1/2.9, gate on VDDA) tied EQS to VSSA, drawn as two devices of 0.5/2.9 in parallel, one in each half of the latch. The core shrank from 16487 to 16210 um², because the resistor row lost R3's 20 um body.

M42 was first drawn on the latch's axis beside the clock buffer. The axis of that row then held two units, so the clock buffer moved about 1 um off the axis, and its CLKB stubs came 59 aF nearer XN than XP (2.331 against 2.271 fF, from the extracted netlist). The offset bench without mismatch then gave -0.513, -0.220 and -1.040 mV at tt, slow and fast, against 0.015, 0.044 and -0.015 mV before, and the core's decision time at slow was 1.567 ns (the clean-clone run of commit 46e5a63, which passed every binding row but missed the stretch row on the systematic offset). Two halves of 0.25/1.3, one in each half of the latch, gave back the mirror image (XP and XN both 15.223 fF), the offset bench's 0.015, 0.044 and -0.015 mV and 1.525 ns at slow, but a 0.25 um device leaves its Metal1 pads under the kit's minimum area and spacing (M1.d and M1.b in signoff's DRC). Halves of 0.5/2.6 passed DRC but fell faster than the 0.5/1.3 device (0.471, 0.267 and 0.529 mV at tt, slow and fast, 0.597 mV at ff 1.32 V 85 C wcs), so the halves are 0.5/2.9.

## M42 between EQN and the pull-downs, and back

The clean-clone run of commit 3fd37ac (M42 as above) met every row that it could judge, but two of its twelve chain runs stopped with "Timestep too small" (ngspice: "cause unrecorded", time step 6.25e-21 s), at slow sample 3 (746 ns) and fast sample 4 (640 ns), during calibration. M42 was then moved between EQN and the pull-downs, where M41 sits on the pull-up side, and both decks ran to the end by hand. That place cost the pause row, and M42 is back below the pull-downs:

| Commit or copy | M41 | M42 | Pause shift, worst of 12 samples (limit 0.15 mV) | Kickback, worst at tt, slow, fast / ss hot (limit 0.6 mV) |
|---|---|---|---|---|
| 3fd37ac (clean-clone run) | 0.5/0.3 | 1/2.9 below | 0.082 mV, tt sample 1, held low | 0.463 mV / 0.509 mV |
| 2723fce (clean-clone run) | 0.5/0.3 | 1/2.6 between | 0.209 mV, tt sample 2, held low; 2 of 12 over | 0.492 mV / 0.480 mV |
| working copy | 0.8/0.3 | 1/2.6 between | 0.161 mV, slow sample 2, held high | 0.437 mV / 0.647 mV |
| working copy | 0.9/0.3 | 1/2.6 between | 0.152 mV at tt sample 2 (tt samples 1 and 2 only) | |
| working copy | 0.8/0.3 | 1/2.4 between | 0.162 mV, slow sample 2, held high | 0.468 mV / 0.537 mV |

Between EQN and the pull-downs, M42's channel (2.6 um² of gate) sits on EQN while EQN rises, so the equalizer let go about 0.25 ns later at tt, the preamp reached less of its settled gain at the decision (0.913 against 0.948 of it at tt without mismatch, in a hand run), and the first decision after CLK held low moved with every sample. A wider M41 gave that time back at tt but opened the equalizer before the outputs had been shorted for long enough at slow, so the first decision after CLK held high moved instead, and at ss hot the shorter closing kicked the pins harder (0.647 mV after +0.3 V). Below the pull-downs, EQN first shares its charge with EQS, which M42 holds at VSSA, so it drops quickly towards M40's threshold and then falls slowly through it, and EQN's rise sees no part of M42.

The kickback figures of the working copies come from `signoff sim signoff/vigil.toml kickback --samples 0` and from copies of the extracted kickback deck of `make crossings` with M41 and M42 edited, which reproduced the bench's 0.6465 mV at ss hot to four digits; the pause figures from `signoff sim signoff/vigil.toml pause`.

A finer step clears the stop. The stopped deck of slow sample 3 stopped again at 746 ns when rerun unchanged, and at 696 ns with the trapezoidal method, but ran to the end with a maximum step of 1 ns. The chain bench now runs a deck that stops with "Timestep too small" once more with a 1 ns maximum step, prints `retried_runs`, and fails if the second run stops too. The 5 ns step bounds only the still period, so the retry costs one run.

## Figures of that fix

The clean-clone run of commit 87bdaa5 (`.ci/run`, both sign-off runs SIGNOFF PASS) gave the kickback 0.412, 0.243 and 0.463 mV at tt, slow and fast, with inputs of +0.6, +0.3 and -0.6 V, against 2.234 mV at tt before, and 0.157, 0.096 and 0.222 mV at +/-1.17 mV. The rows nearest their limits, and those the change could move: the noise at fast 0.331 mV (0.327 mV before), the decision time at slow 1.532 ns (1.523 ns), power at most 0.699 mW at tt (0.693 mW; the new devices draw other mismatch samples, and the nominal power-split figure is 0.689 mW against 0.690 mW), the chain with no wrong decision after +/-0.3 V and +/-0.6 V in either order at any corner, the overload shift 0.141 mV (0.130 mV) and the pause shift 0.082 mV (0.062 mV). Two of the twelve chain runs took the retry. `make crossings` on commit f110d0b, the same circuit, gave 0.403, 0.509, 0.212 and 0.534 mV at ff low, ss hot, ss bcs and ff wcs (the note on crossings).

## At the high supply and cold

The kickback row holds at every corner within 1.08 to 1.32 V and -40 to 85 C, and the sign-off corners pair the high supply with 85 C only. Run at each process with both supply ends and both temperature ends, the kickback bench on the extracted core of commit 260cac3 gave 0.702 mV at ff 1.32 V -40 C and 0.651 mV at tt 1.32 V -40 C, both after -0.6 V (`signoff sim signoff/vigil_crossings.toml kickback --samples 0 --corner ...`; every other case stayed under 0.6 mV, the nearest 0.543 mV at ss 1.32 V -40 C). The kick sat on the pin of the higher input about 0.2 ns after EQN crossed half the supply, as before: M42 set the fall of EQN, and with its gate on VDDA it conducted most with the high supply at cold. EQN fell from 80 % to 20 % of the supply in 0.80 ns at ff 1.32 V -40 C and 0.82 ns at tt 1.32 V -40 C, against 1.40 ns at fast and 1.22 ns at tt. The row `kickback_supply_temp` of `signoff/vigil_crossings.toml` now judges the bench at those twelve corners, and `make kickback-corners`, which CI runs, covers the ten that the sign-off does not.

### Attempts

Worst kickback in mV over the corners run, on copies of the extracted core of 260cac3 with M42's two halves edited or replaced, from the kickback deck of those runs (the copy without change gave the bench's figures to five digits). Fall is EQN from 80 % to 20 % of the supply at ff 1.32 V -40 C, in the cycle after +0.6 V.

| Pull-down of EQS | ff 1.32 V -40 C | tt 1.32 V -40 C | fast | tt | ss 1.08 V 85 C | slow | Worst | Fall at ff 1.32 V -40 C |
|---|---|---|---|---|---|---|---|---|
| M42 as drawn, 0.5/2.9 halves, gate on VDDA | 0.702 | 0.651 | 0.463 | 0.412 | 0.509 | 0.243 | 0.702 | 0.80 ns |
| 1. halves as mirrors of M16 (gate on VR), 0.6/3 each | 0.885 | 0.670 | 0.771 | 0.564 | 0.345 | 0.152 | 0.885 | EQN stays above 0.56 V |
| 1. the same, 1/3 each | 0.487 | 0.571 | 0.509 | 0.590 | 0.771 | 0.251 | 0.771 | 2.02 ns |
| 1. the same, 2/3 each | 0.655 | 0.627 | 0.758 | 0.640 | 0.561 | 0.223 | 0.758 | 0.82 ns |
| 2. an ideal 15 kohm resistor | 0.418 | 0.400 | 0.455 | 0.416 | 0.494 | 0.344 | 0.494 | 1.42 ns |
| 2. an ideal 25 kohm resistor | 0.491 | 0.582 | 0.530 | 0.694 | 0.861 | 0.402 | 0.861 | 1.77 ns |
| 3. rppd 0.5/20 | 0.550 | 0.476 | 0.613 | 0.430 | 0.463 | 0.239 | 0.613 | 0.96 ns |
| 3. rppd 0.5/24 | 0.470 | 0.409 | 0.509 | 0.393 | 0.446 | 0.295 | 0.509 | 1.12 ns |
| 3. rppd 0.5/26.5 | 0.430 | 0.395 | 0.457 | 0.401 | 0.495 | 0.337 | 0.495 | 1.20 ns |
| 3. rppd 0.5/29 | 0.416 | 0.400 | 0.445 | 0.415 | 0.535 | 0.374 | 0.535 | 1.30 ns |

Every attempt also ran at ss 1.32 V -40 C and ff 1.08 V 85 C, and the rppd at the five other corners of the row as well; the worst column covers them all. A current mirror gives the same linear ramp at every corner, so it either closes M40 too fast or leaves EQN near M40's threshold into the precharge, as the mirror of IB_PRE did before. A transistor with its gate on VDDA works in triode as a resistor whose value falls with the supply and at cold; a resistor gives the same exponential fall, quick at first and slow through M40's threshold, with a time constant that neither the supply nor the temperature sets. rppd moves 10 % over its process corners and 170 ppm/K, rhigh 25 % and -2300 ppm/K, which would have slowed EQN most at slow. Between 20 and 29 um the kick moves from fast, where EQN falls fastest, to ss 1.08 V 85 C, where M40 closes latest; 26.5 um lies between.

### Fix

EQS reaches VSSA through REQ1 and REQ2, rppd 0.5/13.25 each in series (about 13.8 kohm), drawn beside R1 and R2 in the resistor row, one on each side; EQS runs from the latch's bottom channel up a spine 22.5 um left of the axis, clear of the latch's tracks. M42 is gone, and its slot in the latch's bottom row is left empty, so every other device keeps its place. The resistor row grew by 2.65 um and its two channels by a track each, so the core grew from 16210 to 16657 um². The latch's mirrored nets keep equal capacitances in the extracted netlist (XP and XN 15.223 fF, SP and SN 9.310 fF; `layout/symmetry.py`). The preamp outputs do not: EQS, whose track runs on the left of the channel below the resistor row, couples 38 aF to PREN and 1 aF to PREP in the extracted netlist of the clean-clone run of commit 4a8c3ad. EQS moves only while M40 shorts the outputs and is back at VSSA before the next decision, and the offset bench without mismatch gives 0.015 mV at every corner in that run, so the layout was not redrawn for it; a track on both sides of the axis would remove it.

On the drawn core EQN falls from 80 % to 20 % of the supply in 1.34 ns at ff 1.32 V -40 C and 1.48 ns at tt 1.32 V -40 C, against 0.80 and 0.82 ns with M42, and in 1.48, 1.54 and 1.67 ns at fast, tt and slow; the slowest is 1.73 ns at ss 1.32 V 85 C and 1.70 ns at ss 1.08 V 85 C, where M42 took 1.70 ns too (the kickback decks of `signoff sim signoff/vigil_crossings.toml kickback --samples 0` on the circuit of commit ea1f4b8, rerun with EQN saved, cycle after +0.6 V).

### Figures

The clean-clone run of commit 2cf05cb (`.ci/run`, both sign-off runs SIGNOFF PASS, the circuit of ea1f4b8) gave the kickback 0.415, 0.324 and 0.448 mV at tt, slow and fast, with inputs of -0.6, -0.3 and +0.6 V, and `make kickback-corners` in the same run at most 0.472 mV, at ss 1.08 V 85 C after +0.6 V; 0.409 mV at ff 1.32 V -40 C and 0.405 mV at tt 1.32 V -40 C (the note on crossings gives all twelve corners). The rows that the change could move, in that run: the noise at fast 0.330 mV (0.331 mV before), the decision time at slow 1.524 ns (1.532 ns) and of the core alone 1.530 ns (1.526 ns), power at most 0.689 mW at tt, the chain with no wrong decision after +/-0.3 V and +/-0.6 V in either order at any corner and no retry, the overload shift 0.162 mV at slow after +0.6 V on the bench's new 50 ps step (the circuit before gave 0.141 mV on the 0.5 ns step), the pause shift 0.111 mV at fast sample 4 held low (0.082 mV before, at tt sample 1; the pause bench keeps its 0.5 ns step, on which this figure is an open item) and the systematic offset 0.015 mV at every corner (0.044 mV at slow before). The change alters the extracted core's device list, and with it the parts that each fixed-seed mismatch sample draws, so the figures over samples moved too: the untrimmed sigma over eight tt samples is 2.58 mV against 4.94 mV. `make crossings` on the same commit gave 0.404, 0.472, 0.201 and 0.513 mV at ff low, ss hot, ss bcs and ff wcs, and the noise at ff low stayed 0.334 mV.

