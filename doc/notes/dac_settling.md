# DAC settling tail

## What failed

The first version used NMOS sign switches (W/L 20/0.13, gate at VDDA) and W/L 0.3/0.5 bit switches. After the +63 to +64 step, DACP needed 31.6 ns to settle within 1/4 LSB, and it was still drifting by 0.2 mV (half an LSB) between 16 ns and 96 ns after the step. The full-scale step took 27.4 ns.

## Cause

An NMOS sign switch drops a full gate-source voltage, so the bus sat at 0.73 V at full scale. The bit switches that route to the bus were then in triode and their bit nodes sat near 0.72 V, while the bits routed to the dump (drain at VDDA) sat near 0.82 V. Every toggled bit moved its node by about 0.1 V. The unit stacks answer such a drain step through their internal nodes, which charge with only 167 nA, so the unit current crept for tens of nanoseconds.

Long bit switches (W/L 0.15/8) were tried next to raise their gate-source voltage above the sign switch's. This made things worse, because the larger gate charge stretched the break-before-make gap of the drivers. The bit 6 node collapsed to 0.19 V during the step, DACP glitched by 60 mV and settling took 50 ns.

## Fix

The sign switches are now PMOS devices (W/L 4/0.13) driven to ground, so they work in triode and drop only 11 mV at full scale. The bus stays near VDDA, every bit switch is saturated whether it routes to the bus or to the dump, and a bit node moves by about 4 mV at most. The bit switches are short again (W/L 0.3/0.13 per unit current).

## Run

dac_dc.sp at the typical corner now gives 13.9 ns for the full-scale step and 4.1 ns for the +63 to +64 step. The corner decks give 15.9 ns (dac_ss.sp) and 12.0 ns (dac_ff.sp) for the full-scale step.
