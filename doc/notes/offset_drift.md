# Offset drift over temperature

## What failed

The controller trims the comparator once, and the stretch row offset_drift asks that the trip point stay within 1.5 mV when the temperature moves from 27 C to -40 or 85 C with the code frozen. The drift bench (`signoff sim signoff/vigil.toml drift --corner tt`) gave 8.69 mV on the first drawn core:

| Sample | Code at 27 C | Offset at -40 C | Offset at 85 C |
|---|---|---|---|
| 1 | 42 | +4.32 mV | -8.69 mV |
| 2 | 22 | +2.02 mV | -3.67 mV |
| 3 | 35 | +3.05 mV | -6.14 mV |
| 4 | -7 | -0.95 mV | +1.02 mV |

The drift was close to proportional to the code, about -0.2 mV a code at 85 C and +0.1 mV a code at -40 C, while the trim step at the input hardly moved (0.2747 mV a code at 85 C, range 34.47 mV against 33.40 mV at 27 C, `signoff sim signoff/vigil.toml trim --corner tt --samples 0 --at temp=85`).

## Cause

The equalizer released the preamp outputs too late, so the preamp had only a few hundred ps to amplify before the latch fired, and how far it got depended strongly on temperature.

Most of the offset that the code cancels is the latch's own, referred to the input through the front end's gain at the moment of decision. The trim current enters at the preamp outputs, so its input-referred step does not depend on that gain. When the gain falls at 85 C, the latch's offset at the input grows and the frozen code no longer covers it. The untrimmed trip point without mismatch (`signoff sim signoff/vigil.toml offset --corner tt --samples 2 --at temp=-40,27,85`) scaled by 0.61 and 1.69 from 27 C to -40 and 85 C, and the mismatch samples scaled the same way.

We split that scaling into the latch, the preamp's DC gain and its dynamics:

| Figure | -40 C | 27 C | 85 C |
|---|---|---|---|
| front-end DC gain | 7.73 | 6.53 | 5.60 |
| preamp output level | 0.954 V | 0.944 V | 0.937 V |
| untrimmed trip point, no mismatch | -2.56 mV | -4.20 mV | -7.10 mV |
| latch trip point at its own inputs | -11.66 mV | -12.47 mV | -13.39 mV |
| gain at the decision (ratio of the two trip points) | 4.55 | 2.97 | 1.89 |
| equalizing pulse after the falling clock edge | 1.65 ns | 1.98 ns | 2.18 ns |
| preamp output at the rising edge over the input | 3.84 | 2.19 | 1.13 |

The DC gain and level come from `signoff sim signoff/vigil.toml noise --corner tt --samples 0 --at temp=-40,27,85`. The DC gain falls by 14 % at 85 C because the main pair runs at a fixed 100 uA and its gm/Id falls with temperature (per finger 16.3 at 27 C, 13.9 at 85 C), while the output resistance stays at about 4 kohm. The latch's own trip point moves by only 7 %. It was found by bisection with a DC source in series with the gates of the latch input pair (the four fingers on PREP and PREN in a copy of the extracted core from the noise run above), the follower inputs at zero, and otherwise the offset bench's deck at each temperature. The pulse and the output at the rising edge come from one transient of that deck with 2 mV at the input.

Neither the DC gain nor the latch explains a factor of 1.7. The two delay stages (W/L 0.5/1) drive about 23 fF (DLY1) and 12 fF (CLKD) of wiring in the drawn core, so the equalizing pulse lasted 2 ns at 27 C instead of the 0.7 ns given in the note on recovery after a full-scale input. The preamp outputs were released 0.25 ns before the rising edge at 27 C and just at it at 85 C, with an output time constant of about 1 ns. The gain at the decision was therefore a small fraction of the DC gain, and both the pulse and the time constant grow with temperature.

## Attempts

Every attempt was run at tt with its four mismatch samples (`signoff sim signoff/vigil.toml drift chain decision noise trim kickback --corner tt`). The third meets every row at tt but fails the recovery cycles at the slow corner, so none of them is in the design and the equalizer keeps its first sizes.

| Row (limit) | 1 | 2 | 3 |
|---|---|---|---|
| offset_drift (1.5 mV) | 1.33 mV | 1.14 mV | 1.20 mV |
| resolve_typical (0 wrong) | 2 | 0 | 0 |
| residual_offset (0.5 mV) | 0.15 mV | 0.15 mV | 0.15 mV |
| cal_cycles (160) | 155 | 155 | 155 |
| power (0.8 mW) | 0.790 mW | 0.777 mW | 0.779 mW |
| trim_range (25 mV) | 32.81 mV | 31.85 mV | 30.25 mV |
| trim_step (0.4 mV) | 0.296 mV | 0.300 mV | 0.292 mV |
| decision_time (2 ns) | 0.827 ns | 0.831 ns | 0.831 ns |
| noise (0.35 mV) | 0.177 mV | no value | 0.175 mV |
| kickback (0.6 mV) | 0.077 mV | 0.075 mV | 0.074 mV |

### 1. Shorter equalizing pulse

The delay stages went from L 1u to 0.5u in the schematic and the layout script. The pulse became 0.73, 0.85 and 0.96 ns at -40, 27 and 85 C, and the preamp output at the rising edge 6.04, 4.86 and 3.99 times the input. The drift fell to 0.58, 1.33, 0.61 and 0.14 mV (codes 9, 14, 27 and 2, smaller because the latch now counts for less at the input).

The chain bench then decided two of sample 3's full-scale recovery cycles wrong. A transient of the offset bench's deck with -0.6 V and then +1.17 mV showed why. The 4u equalizer has a time constant of about 0.3 ns on the preamp outputs, so in 0.85 ns it took them from 620 mV apart only to 51 mV, and what was left decayed with the preamp's own 1 ns. At the rising edge the outputs still held 12 mV of the overload, about 2.5 mV at the input.

### 2. Shorter pulse and a wider equalizer

M40 went to 8u in two 4u fingers, which brought the switch's time constant to about 0.18 ns. The same recovery transient, against a static input at the same code, left 21 mV at release and 4 mV at the rising edge, and every chain cycle was decided right. The drift was 0.70, 1.14, 0.61 and 0.67 mV (codes 16, 28, 21 and -5).

The noise bench gave no value. Its schematic latch, fed with -0.15 mV, decided 1 in every cycle, so the fit had nothing to work with. With two fingers one output takes both outer diffusions and the other the shared one, and the extraction gives PREN 2.72 pm2 of M40's diffusion against 1.52 pm2 on PREP.

### 3. One finger

M40 is now one 8u finger, so both outputs see the same diffusion, and the noise bench is back to 0.175 mV. The drift is 0.86, 1.20, 1.02 and 0.95 mV (codes 4, 11, 31 and -1), every row at tt holds its limit, and the chain decides every cycle right. The pulse is 0.71, 0.85 and 0.91 ns, and the preamp output at the rising edge is 5.94, 4.76 and 3.88 times the input. The untrimmed trip point without mismatch is now -1.89, -2.50 and -3.27 mV (`signoff sim signoff/vigil.toml offset --corner tt --samples 0 --at temp=-40,27,85`), so the systematic offset at 27 C also fell from 4.20 mV, though it still misses its stretch row.

The drift no longer follows the code. Samples 1 and 4 (codes 4 and -1) drift as much as sample 3 (code 31), and at small codes what is left is about the 0.77 mV by which the systematic offset grows at 85 C.

At the slow corner the chain bench then counted 6, 7, 8 and 8 wrong decisions, every one in the recovery cycles after +/-0.3 V and +/-0.6 V (`signoff sim signoff/vigil.toml chain decision kickback noise --corner slow,fast`). The fast corner decided every cycle right, and decision time (1.63 ns at slow), noise (0.216 mV at fast) and kickback (0.117 mV at fast) held their limits. The recovery transient (the offset bench's deck with -0.6 V and then +1.17 mV) at slow, with the first sample's header of that run and code 0, shows the cause:

| Equalizer | Pulse | Preamp outputs 1 ns after the input step | At the rising edge, against the static case |
|---|---|---|---|
| L 1u stages, 4u switch (first core) | 2.0 ns, up to the rising edge | 366 mV | 1.4 mV against 1.1 mV |
| L 0.5u stages, 8u switch (attempt 3) | 1.0 ns | 291 mV | -31.9 mV against -5.0 mV |
| the same with a 16u switch (extracted netlist edited) | 1.0 ns | 286 mV | -29.1 mV against -4.9 mV |

At slow the preamp outputs come together with a time constant of about 0.6 ns, and doubling the switch changes little, so it is the front end recovering from the overload, not the switch, that sets the pace. The first core only recovers because its pulse lasts the whole low phase at slow. A short pulse can therefore only be taken together with something that makes the front end recover from an overload within about 1 ns at slow, such as a clamp on the preamp outputs (not tried).

## Next step, estimated: loads with a temperature coefficient

What is left after attempt 3 is mostly the DC gain's 14 % fall at 85 C and its 18 % rise at -40 C. An rsil load (TC1 +3100 ppm/K against +170 ppm/K for rppd) raises the output resistance as gm/Id falls. We tried it on the extracted netlist of attempt 1 with the two load lines changed to rsil W/L 0.5/500 (same level at 27 C), running the drift bench script by hand with the four sample headers of that attempt's signoff run. The gains and margins come from operating points of the first core's extracted netlist with the same edits, at tt and at the fast corner (ff, 1.32 V, 85 C, bcs).

| Load | DC gain -40 / 27 / 85 C | Level -40 / 85 C | MC1 and bleed margin at fast | Drift, samples 1 to 4 |
|---|---|---|---|---|
| rppd 1/26 (attempt 1) | 7.73 / 6.53 / 5.60 | 0.954 / 0.937 V | 39 / 23 mV | 0.58, 1.33, 0.61, 0.14 mV |
| rsil 0.5/500 | 6.35 / 6.53 / 6.39 | 0.994 / 0.901 V | 20 / 44 mV | 0.30, 0.64, 0.11, 0.80 mV |
| rppd 1/13 in series with rsil 0.5/250 | 7.12 / 6.57 / 6.05 | 0.972 / 0.917 V | 28 / 34 mV | 0.14, 0.98, 0.17, 0.42 mV |

The gain then holds within 3 %, but the load drop now follows the resistor, so the preamp level moves by 90 mV over temperature and the cascode's margin at fast halves. Sample 4 got worse, which we put down to the latch's offset moving with its input level (not checked). Each load would be a 500 (or 250) um rsil body that the layout script cannot draw today, so this was not taken. It builds on the short pulse, so it shares the recovery problem at slow, and the rsil body adds capacitance at the preamp outputs.

## Resolution

Two later changes removed the cause instead of trading against it. The equalizer now closes on the latch's decision and opens shortly after the falling edge, once the front end is back from a full-scale input (the note on equalizer timing), so the preamp reaches 0.79 to 0.90 of its settled gain by the decision. The latch is drawn as one half and its mirror image (the note on the latch drawn as one half and its mirror image), and trips within 0.35 mV of zero at its own inputs instead of -12.5 mV. The clean-clone run of commit f9ae14d gave a drift of 1.39 mV worst over the four tt samples (codes 0, -8, 13 and -11) and a systematic offset of 0.044 to 0.073 mV, both within their stretch limits. The recovery cycles after +/-0.3 V and +/-0.6 V were decided right at every corner and sample.
