# Power of the drawn core

## What failed

With the extracted core in the chain, supply power at tt rose from 0.729 mW on the schematic to 0.777 mW without mismatch, and to 0.758 to 0.792 mW over the four tt samples (`signoff sim signoff/vigil.toml chain --corner tt`). The row is met, but with 8 uW to spare against 0.8 mW, and above the 0.7 mW we aimed for.

## Cause

We split the macro's supply current by block with the `power_split` bench, a copy of the kickback deck at tt (clock running, CAL low, code 0, extracted core) with a 0 V source in each block's supply, averaged over 20 ns. The figures below come from `signoff sim signoff/vigil_power.toml power_split --corner tt --samples 0` (`make power-split`) on commit 5c4a4a5, whose circuits are those of abebd96:

| Block | Supply | Current | Of it, switching |
|---|---|---|---|
| vigil_core (preamp, auxiliary pair, latch) | VDDA | 383.4 uA | 50.2 uA |
| vigil_shift (two followers and their diode) | VDDA | 183.9 uA | |
| vigil_bias | VDDA | 22.5 uA | |
| vigil_dac | VDDA | 22.5 uA | |
| reference IREF | VDDA | 10 uA | |
| clock gate | VDDD | 2.5 uA | |
| all | | 624.8 uA (0.750 mW) | |

The switching part of the core is the difference between this average and the same deck with CLK held low. 50 uA at 200 MHz and 1.2 V is about 210 fF switched rail to rail each cycle, in the latch, its clock inverters, the SR stage and the equalizer with their wiring. The previous version of this table, measured on an earlier revision, gave 401 uA for the core with 68 uA switching.

## Fix

The bias cell now feeds the preamp's tails less: main tail 163 uA and auxiliary tail 88 uA instead of 200 and 100 uA, with the bleed sources scaled alike so the loads keep 36 uA a side (attempt E in the note on power over mismatch, which gives the attempts and the rows they were checked against). The followers keep their 90 uA, which their recovery from a full-scale input needs. `make power-split` on commit 45f5adc gives:

| Block | Supply | Current | Of it, switching |
|---|---|---|---|
| vigil_core (preamp, auxiliary pair, latch) | VDDA | 333.0 uA | 50.4 uA |
| vigil_shift (two followers and their diode) | VDDA | 183.9 uA | |
| vigil_dac | VDDA | 22.6 uA | |
| vigil_bias | VDDA | 20.1 uA | |
| reference IREF | VDDA | 10 uA | |
| clock gate | VDDD | 2.45 uA | |
| all | | 572.1 uA (0.687 mW) | |

The chain's twelve tt samples on the same commit gave 0.686 to 0.707 mW (`make power-spread`). The latch's switched capacitance is unchanged and is the next place to look if power must fall further.
