# Noise at the fast corner

## What failed

The first whole sign-off run on the schematic (`signoff run signoff/vigil.toml`, 2026-12-24) estimated the input-referred noise at 0.311 mV at tt and 0.253 mV at the slow corner, but 0.380 mV at the fast corner, against 0.35 mV.

| Part (mV rms at the input) | tt | slow | fast |
|---|---|---|---|
| followers, their sources and bias | 0.217 | 0.182 | 0.251 |
| preamp with bleed sources | 0.182 | 0.140 | 0.236 |
| auxiliary pair | 0.092 | 0.072 | 0.116 |
| DAC | 0.058 | 0.048 | 0.065 |
| calibration switches | 0.046 | 0.057 | 0.046 |
| latch over the front-end gain | 0.053 | 0.027 | 0.076 |
| front-end gain | 3.72 | 4.95 | 2.58 |

## Cause

The front-end gain falls from 3.7 to 2.6 at the fast corner (hot, low rppd), so every part after the followers counts for more. The bleed sources that set the gain (the design review's first finding) add their own noise, and the followers' 90 uA PMOS current sources are as noisy as the followers themselves.

## Fix

We made three recorded attempts, each run with `signoff sim signoff/vigil.toml noise --corner CORNER --samples 0`.

| Attempt | Change | tt | slow | fast | gain at fast |
|---|---|---|---|---|---|
| first cut | | 0.311 mV | 0.253 mV | 0.380 mV | 2.58 |
| 1 | cascoded main pair, bleed sources 7.5u a finger so they stay saturated at fast, loads 1/26 (drop 0.29 V at tt), latch input pair 4u | | | 0.319 mV | 3.82 |
| 2 | DAC return node lowered by about the load drop, so the auxiliary pair is saturated at fast; transmission-gate series switches | 0.232 mV | 0.188 mV | 0.282 mV | 5.00 |

The cascode removes the main pair's output conductance, and the saturated bleed sources and auxiliary pair remove theirs, so the output resistance at fast rises from about 1.8 to 3.5 kohm. The gain rises with it, and the same resistance lowers the noise bandwidth at the preamp output, so the followers' part falls from 0.251 to 0.181 mV at fast even though it is referred to the input before the gain.

In attempt 1 the auxiliary pair was still in triode at fast (Vds 40 mV under its saturation voltage), because its gates sat at VDDA. Attempt 2 fixes it in the DAC (see the note on DAC settling), and the noise bench's operating point now gives it 204 mV of headroom at fast. The bleed sources keep 23 mV at fast, where the drop is smallest.

The parts after attempt 2 at fast are the followers with their sources 0.181 mV, the preamp 0.176 mV, the auxiliary pair 0.078 mV, the latch 0.067 mV, the DAC 0.062 mV and the switches 0.034 mV.

The latch term is sampled every 50 ps instead of 25 ps, which halves the transient's breakpoints. Each sample keeps the device's white density (sigma scales with the inverse square root of the hold time), and a 50 ps hold still covers the latch's regeneration bandwidth. A run takes 3.7 minutes at one corner.
