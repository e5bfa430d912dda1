# Recovery after a full-scale input

## What failed

The chain bench at tt (first version, before the fixes below) counted wrong decisions in every one of its four recovery cycles: a cycle at +300 mV followed by one at -1.17 mV, and the mirror case. All 16 cycles at +/-1.17 mV without a preceding overload were right.

## Cause

With 300 mV at the input the preamp is fully steered and its outputs swing about 0.35 V apart. The gate-drain capacitance of the auxiliary pair couples that swing onto DACP and DACN, whose only path back is the DAC load of 2.5 kohm and 0.6 pF (1.6 ns). A transient of the front end alone showed DACP - DACN kicked by 6.6 mV, still 2.4 mV at the next evaluation, which refers to more than 1 mV at the input. The preamp outputs themselves also still held a few mV of the overload when the clock rose.

## Fix

Two cross-coupled neutralizing devices (half the width of an auxiliary device, drain and source on the opposite output) cancel the auxiliary pair's overlap capacitance for differential swings, and the kick on the DAC fell to 0.8 mV. A PMOS switch in the latch cell shorted the preamp outputs for about 0.7 ns after each falling clock edge (a two-stage delay and a NAND), so the preamp started every reset phase from zero. That pulse has since been replaced by an equalizer that closes on the latch's decision and opens 0.6 to 0.9 ns after the falling edge (see the note on equalizer timing and recovery from a full-scale input). In the same transient the preamp output then reached -4.7 mV of its final -4.2 mV at the rising edge, with the right sign, and the latch decided correctly. The chain bench counts these cycles in wrong_decisions at every corner.

## Full-scale input

The first decision of a conversion can see the whole input range, +/-0.6 V differential (pins at 0.6 and 0.0 V). The chain now follows each of four such cycles with one at 1.17 mV of the opposite sign, next to the four cycles at +/-0.3 V, and counts them in wrong_decisions at every corner (`full_scale_recovery_wrong` shows them alone). On the cells before the transmission-gate switches below, every one was decided right: tt without mismatch, and the first two mismatch samples at slow and at fast (`signoff sim signoff/vigil.toml chain --corner slow --samples 2`, the same at fast), with the schematic netlists.

## Series switches at full scale

The first decision of a conversion can see a pin at 0.6 V. The series switch in vigil_shift was an NMOS (W/L 10/0.13) with its gate at VDDA, so at slow (1.08 V, -40 C) it had a Vgs of only 0.48 V against a threshold near 0.55 V with its back bias, and a DC check of that device alone gave 86 kohm at 0.6 V. Each series switch is now a transmission gate, the NMOS in parallel with a PMOS (W/L 36/0.13, gate on CAL, n-well at VDDA). The same check gives these on-resistances at 0.6 V:

| Device at 0.6 V | tt | slow | fast |
|---|---|---|---|
| NMOS 10/0.13, gate at VDDA | 0.72 kohm | 86 kohm | 0.21 kohm |
| PMOS 10/0.13, gate at ground, n-well at VDDA | 1.9 kohm | 7.0 kohm | 1.0 kohm |

The 36 um PMOS therefore passes 0.6 V at slow with about 2 kohm, the same as the signal source, while the NMOS still carries the lower half of the range. The extra capacitance on the follower gates also lowered the kickback at every corner (see the note on kickback through the preamp's common mode). The chain bench's recovery cycles at +/-0.6 V check the whole path.

The series PMOS is now 10u (7.0 kohm at 0.6 V at slow in the table above). With the equalizer that opens shortly after the falling edge, the pins' return through 2 kohm decides how early it may open, and the 36u device's capacitance held the overload at the follower gates too long at tt and fast (the note on equalizer timing, section on the drawn core). A full-scale level reaches the follower gate more slowly through 7 kohm, but that decision has hundreds of mV of overdrive, and the chain bench's full-scale cycles check it at every corner.
