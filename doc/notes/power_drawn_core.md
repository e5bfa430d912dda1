# Power of the drawn core

## What failed

With the extracted core in the chain, supply power at tt rose from 0.729 mW on the schematic to 0.777 mW without mismatch, and to 0.758 to 0.792 mW over the four tt samples (`signoff sim signoff/vigil.toml chain --corner tt`). The row is met, but with 8 uW to spare against 0.8 mW, and above the 0.7 mW we aimed for.

## Cause

We split the macro's VDDA current by block in a copy of the kickback deck at tt (clock running, CAL low, code 0, extracted core), with a 0 V source in each block's supply, averaged over 20 ns:

| Block | Current | Of it, switching |
|---|---|---|
| vigil_core (preamp, auxiliary pair, latch) | 401 uA | 68 uA |
| vigil_shift (two followers) | 184 uA | |
| vigil_bias | 22.5 uA | |
| vigil_dac | 22.5 uA | |
| reference IREF | 10 uA | |
| all of VDDA | 640 uA (0.768 mW) | |

The switching part of the core is the difference between the transient average and the operating point (333 uA). 68 uA at 200 MHz and 1.2 V is about 280 fF switched rail to rail each cycle, in the latch, its clock inverters, the SR stage and the equalizer with their wiring.

## Fix

None yet. The static part is set by noise and trim range (main tail 200 uA, auxiliary tail 100 uA, followers about 92 uA each), so the next step is the latch's switched capacitance: shorter clock and SR wiring in the layout and smaller clock inverters in the latch.
