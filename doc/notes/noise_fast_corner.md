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

Not fixed yet. This is the first recorded attempt on the row; the noise row stays on the pending list with its best figure. The candidates are a longer, lower-gm follower current source and more preamp gain at the fast corner (a load that tracks the bleed current).
