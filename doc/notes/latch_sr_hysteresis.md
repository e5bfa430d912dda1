# Latch memory from the SR stage

## What failed

The first StrongARM drove a NAND SR latch straight from its regenerating nodes XP and XN. In a front-end transient at tt (followers and core with ideal bias currents, input alternating +/-0.6 mV each cycle, preamp output +/-2.2 mV) XP fell first in every cycle and OUTP stayed high whatever the sign of the input.

## Cause

The gate capacitance that the NAND inputs present depends on the state the SR latch holds, so XP and XN carried unequal loads that followed the previous decision. During regeneration a few fF of imbalance on these nodes is worth more than the 2 mV at the latch input.

## Fix

XP and XN now drive one small inverter each (equal, state-independent loads), and the inverters set a NOR SR latch. The same transient then resolved +/-0.6 mV in every cycle, and the decision bench at tt gives 0.43 ns with no wrong decision.
