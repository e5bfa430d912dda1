# DAC instance count and bench CPU time

## What failed

With every DAC unit built from four devices in series, vigil_dac held 568 transistors. The decision bench took 2 minutes of CPU for 63 ns at tt, and the first chain run at tt took 18 minutes, against the 10 minutes we allow a chain run at one corner.

## Cause

The long-channel unit devices dominate the device count, and ngspice evaluates every PSP instance at every time point whether it switches or not. A second cost was the time step: with `tran 5p`, ngspice never stepped further than 5 ps, even while nothing moved.

## Fix

Each unit is two W/L 2/10 devices in series (the same gate area and aspect as the four 1/10 devices, and L stays within the model's 10 um), which halves the DAC to 350 instances. A single 1/40 device was tried first and dropped, because the kit's models are only valid up to L = 10 um. The benches now give the step and maximum step explicitly (`tran 100p ... 0 1n` in the chain, 20 ps in the decision and kickback decks), so time steps follow the circuit's own activity.

## Runs

`signoff sim signoff/vigil.toml decision --corner tt` before the change, and the chain bench at tt with `--samples 0`. The CPU times after the change are in the README.

## Second step: one stack a bit

The note on CI time found that the DAC's 342 unit devices still cost 73 % of every time point of the chain. Every unit of a bit shares its gate, its source and its bit node with the others, so the only thing the separate instances bought was one mismatch draw each. The kit's model draws the threshold and mobility spread of a device with a sigma divided by the root of its whole gate area, and its width error once per instance, so one stack of 2^k fingers has the same threshold spread as 2^k separate units and a smaller width error. Each bit is now one such stack (two devices of 2^k fingers of 2/10 in series), and so is the 15-unit reference. vigil_dac has 86 devices instead of 354.

| Run | One instance a unit | One stack a bit |
|---|---|---|
| `ngspice -b dac_dc.sp` (typical): LSB, full scale, half unit | 0.443948 mV, 56.3814 mV, 0.480804 LSB | 0.443947 mV, 56.3812 mV, 0.480805 LSB |
| the same, CPU | 110 s | 25 s |
| `ngspice -b dac_mc.sp` (50 seeds): unit sigma, mid-scale DNL sigma | 0.98 %, 0.123 LSB | 0.85 %, 0.112 LSB |
| the same, CPU | 124 s | 29 s |
| `signoff sim signoff/vigil.toml chain --corner tt --samples 0`, CPU | 442 s | 170 s |
| `signoff sim signoff/vigil.toml trim --corner tt --samples 0`, CPU | 161 s | 60 s |

The block runs compare the two forms of the DAC before its return node was lowered (350 and 82 devices). The chain and trim times before the change are those of the note on CI time, on that same DAC, and the times after it are on the DAC with the lowered return node (86 devices). The two mismatch figures agree within the spread of 50 samples (about 10 % on a sigma). The chain gave the same decisions, residual offset (0.15 mV), code and power (0.729 mW) as before, and the trim bench the same range (33.404 mV) and largest step (0.274 mV).
