# Recovery after a full-scale input

## What failed

The chain bench at tt (first version, before the fixes below) counted wrong decisions in every one of its four recovery cycles: a cycle at +300 mV followed by one at -1.17 mV, and the mirror case. All 16 cycles at +/-1.17 mV without a preceding overload were right.

## Cause

With 300 mV at the input the preamp is fully steered and its outputs swing about 0.35 V apart. The gate-drain capacitance of the auxiliary pair couples that swing onto DACP and DACN, whose only path back is the DAC load of 2.5 kohm and 0.6 pF (1.6 ns). A transient of the front end alone showed DACP - DACN kicked by 6.6 mV, still 2.4 mV at the next evaluation, which refers to more than 1 mV at the input. The preamp outputs themselves also still held a few mV of the overload when the clock rose.

## Fix

Two cross-coupled neutralizing devices (half the width of an auxiliary device, drain and source on the opposite output) cancel the auxiliary pair's overlap capacitance for differential swings, and the kick on the DAC fell to 0.8 mV. A PMOS switch in the latch cell now shorts the preamp outputs for about 0.7 ns after each falling clock edge (a two-stage delay and a NAND), so the preamp starts every reset phase from zero. In the same transient the preamp output then reached -4.7 mV of its final -4.2 mV at the rising edge, with the right sign, and the latch decided correctly. The chain bench counts these cycles in wrong_decisions at every corner.

## Full-scale input

The first decision of a conversion can see the whole input range, +/-0.6 V differential (pins at 0.6 and 0.0 V). The chain now follows each of four such cycles with one at 1.17 mV of the opposite sign, next to the four cycles at +/-0.3 V, and counts them in wrong_decisions at every corner (`full_scale_recovery_wrong` shows them alone). On the cells of this note every one was decided right: tt without mismatch, and the first two mismatch samples at slow and at fast (`signoff sim signoff/vigil.toml chain --corner slow --samples 2`, the same at fast), with the schematic netlists.
