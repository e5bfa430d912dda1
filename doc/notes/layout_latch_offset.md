# Offset of the first drawn core

## What failed

On the first extracted core the core bench could not find a trip point: at tt the comparator decided 1 at every input from -30 mV to +30 mV (`signoff sim signoff/vigil_core.toml core --corner tt`, search record in bisect.txt). The schematic's trip point is -0.10 mV.

## Cause

Every net ran on a Metal3 track across the whole row to spines at the sides, so the regenerating nodes XP and XN carried 54 and 49 fF and the integrating nodes DIP and DIN 34 and 35 fF, against 3 fF estimated in the schematic. A few fF of difference between the two sides of the StrongARM is worth millivolts. Adding balancing capacitors to the extracted netlist showed about 1.3 mV at the input for each fF of imbalance on DIP or XP, and almost nothing for the preamp outputs.

## Fix

Each attempt was run with the same bench at tt (the later ones with a shorter search of the same deck), and the trip point is the figure.

| Change | XP / XN (fF) | DIP / DIN (fF) | Trip point (mV) |
| --- | --- | --- | --- |
| tracks to side spines | 54 / 49 | 34 / 35 | below -30 |
| spines over the rows, tracks as short as their terminals | 18 / 17 | 16 / 13 | -8.0 |
| supply shields beside each pair net, equal track extents for the two nets of a pair | 32 / 31 | 21 / 20 | +2.2 |
| pair tracks alternated between channels, mirrored logic rows, clock spines moved out | 31 / 32 | 21 / 20 | +5.4 |
| outer units of the cross-coupled pair swapped against the input pair (cascoded core) | 31 / 31 | 21 / 21 | +0.2 |
| empty slots instead of shields beside the latch pairs, for speed | 22 / 22 | 14 / 13 | +9.7 |
| pairs on the tracks nearest their row, between supply tracks | 27 / 27 | 18 / 18 | -2.7 |
| supply track between XP and XN as well | 28 / 27 | 19 / 18 | -3.9 |

The third and fourth steps balanced the totals but not the couplings: DIP saw the VSSA dummies next to its outer units and DIN saw the tail device in the middle of its row. Putting DIN's devices at the ends of the cross-coupled row, so that each side meets the dummies in one of the two rows, brought the trip point to 0.2 mV. The later steps traded some of that back for decision time at the slow corner (see the note on the core's decision time at slow). What is left comes from couplings of a few tenths of a fF each, mostly XP to DIP and to the latch tail and XN to CLKB, which are worth more than their size because the clock edge and the tail move while the latch decides.

The offset bench calls a systematic offset above 0.3 mV a miss of its stretch row, so that row stays open on the drawn core. Calibration removes the offset in the chain.
