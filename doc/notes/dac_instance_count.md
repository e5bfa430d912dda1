# DAC instance count and bench CPU time

## What failed

With every DAC unit built from four devices in series, vigil_dac held 568 transistors. The decision bench took 2 minutes of CPU for 63 ns at tt, and the first chain run at tt took 18 minutes, against the 10 minutes we allow a chain run at one corner.

## Cause

The long-channel unit devices dominate the device count, and ngspice evaluates every PSP instance at every time point whether it switches or not. A second cost was the time step: with `tran 5p`, ngspice never stepped further than 5 ps, even while nothing moved.

## Fix

Each unit is two W/L 2/10 devices in series (the same gate area and aspect as the four 1/10 devices, and L stays within the model's 10 um), which halves the DAC to 350 instances. A single 1/40 device was tried first and dropped, because the kit's models are only valid up to L = 10 um. The benches now give the step and maximum step explicitly (`tran 100p ... 0 1n` in the chain, 20 ps in the decision and kickback decks), so time steps follow the circuit's own activity.

## Runs

`signoff sim signoff/vigil.toml decision --corner tt` before the change, and the chain bench at tt with `--samples 0`. The CPU times after the change are in the README.
