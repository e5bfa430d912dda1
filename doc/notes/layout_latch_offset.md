# Offset of the first drawn core

## What failed

On the first extracted core the core bench could not find a trip point: at tt the comparator decided 1 at every input from -30 mV to +30 mV (`signoff sim signoff/vigil_core.toml core --corner tt`, search record in bisect.txt). The schematic's trip point is -0.10 mV.

## Cause

Every net ran on a Metal3 track across the whole row to spines at the sides, so the regenerating nodes XP and XN carried 54 and 49 fF and the integrating nodes DIP and DIN 34 and 35 fF, against 3 fF estimated in the schematic. A few fF of difference between the two sides of the StrongARM is worth millivolts. Adding balancing capacitors to the extracted netlist showed about 1.3 mV at the input for each fF of imbalance on DIP or XP, and almost nothing for the preamp outputs.

## Fix

Each attempt was run with the same bench at tt, and the trip point is the figure.

| Change | XP / XN (fF) | DIP / DIN (fF) | Trip point (mV) |
| --- | --- | --- | --- |
| tracks to side spines | 54 / 49 | 34 / 35 | below -30 |
| spines over the rows, tracks as short as their terminals | 18 / 17 | 16 / 13 | -8.0 |
| supply shields beside each pair net, equal track extents for the two nets of a pair | 32 / 31 | 21 / 20 | +2.2 |
| pair tracks alternated between channels, mirrored logic rows, clock spines moved out | 31 / 32 | 21 / 20 | +5.4 |
| outer units of the cross-coupled pair swapped against the input pair (cascoded core) | 31 / 31 | 21 / 21 | +0.2 |

The third and fourth steps balanced the totals but not the couplings: DIP saw the VSSA dummies next to its outer units and DIN saw the tail device in the middle of its row. Putting DIN's devices at the ends of the cross-coupled row, so that each side meets the dummies in one of the two rows, brought the trip point to 0.2 mV.
