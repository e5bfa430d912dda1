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

# Lowered return node

## What failed

The auxiliary pair's gates sat at VDDA less the code voltage, so its Vds was its own Vgs less the preamp's load drop, and it ran in triode at fast (40 mV under its saturation voltage, gds 0.15 mS). We moved the DAC's loads and its dump onto one return node RET, fed from VDDA through an rppd that carries all 127.5 units whatever the code, so RET sits about 0.27 V under VDDA at tt and tracks the load drop. The bit-switch drivers were supplied from RET, and the sign switches got their n-well on RET.

The first version settled DACP within 1/4 LSB only 72 to 94 ns after each step at tt, ss and ff. RET fell by 75 mV at ss when the code changed and took tens of ns to come back through the 12.8 kohm return, and it dragged DACP, DACN and every bit node with it. Two things drew charge from RET: the drivers charging the switch gates, and the filter capacitors, which returned to VSSA, so every step moved current between RET's resistor and the capacitors.

## Fix

The filter capacitors now return to RET, so a code step moves charge only between DACP or DACN and RET, and the current in the return resistor stays constant. The return resistor is split in two equal halves. The drivers are supplied from the tap DRIVE, halfway down, with a 300 um2 MOS decoupling device, and RET has a 1 pF MIM capacitor. The bit nodes then sit at DRIVE less a switch Vgs, 0.36 V at slow instead of 0.25 V with the drivers on RET, and every bit switch keeps its bus and dump above its bit node.

The decoupling on DRIVE is a compromise. The drivers' gate charge makes DRIVE dip, and the bit nodes and the unit currents follow it until it recovers through the return resistor. With 200 um2 the dip was large and the +63 to +64 step took 20.7 ns at fast. With 600 um2 the dip was small but slow to recover, and the full-scale step took 20.7 ns at slow. 300 um2 gives 11 to 18 ns everywhere. The loads were later lengthened from 1/9.4 to 1/10.4 for trim range (see the note on crossings), with the filter capacitors shrunk to 19x19 um to keep the time constant, and the table is from that version.

The trim acts through DACN less DACP, so the bench now judges the difference and prints DACP alone as well. DACP alone still drifts for about 95 ns with RET, in common mode, and the auxiliary pair's tail current source rejects that.

| Figure at full code | tt (dac_dc.sp) | slow (dac_ss.sp) | ff, 1.08 V, 85 C (dac_ff_low.sp) | fast (dac_ff.sp) |
|---|---|---|---|---|
| dump (RET) | 0.921 V | 0.790 V | 0.823 V | 1.054 V |
| bus | 0.840 V | 0.676 V | 0.748 V | 0.984 V |
| bit node, bit 6 on | 0.573 V | 0.361 V | 0.568 V | 0.781 V |
| bit node, bit 0 off | 0.578 V | 0.366 V | 0.574 V | 0.787 V |
| LSB | 0.481 mV | 0.499 mV | 0.441 mV | 0.452 mV |
| settling of DACN - DACP to 1/4 LSB, worst step | 13.7 ns | 17.8 ns | 11.7 ns | 11.5 ns |
| settling of DACP alone, worst step | 95.3 ns | 95.2 ns | 94.5 ns | 95.2 ns |

The controller counts its first vote 19 ns after a code change, so the DAC settles in time at all four.

## Run

`ngspice -b dac_dc.sp` (and dac_ss.sp, dac_ff_low.sp, dac_ff.sp) in benches/blocks after `make build/netlist/vigil_dac.spice`, with a .spiceinit that loads the kit's OSDI models and puts the kit's model folder on the source path.
