# Mismatch samples across benches

The kit's mismatch models draw `agauss` for each device instance as ngspice expands the netlist, all from the one `.option seed` that signoff writes for a sample. Which numbers a device gets therefore depends on how many devices were expanded before it. When the clock buffer or the flops come first in one deck and last in another, sample k is a different part in each bench, and the offset of sample k from the offset bench says nothing about the code that the chain found for sample k.

Every deck now places the device under test first. The top level `cells/vigil_comp.spice` places the core first, then the shift cell, the DAC and the bias, and the benches that place the leaves one by one (`leaves()` in `vigil/bench.py`, and the core bench) use the same order. In the committed decks (chain, decision, kickback, core) and in the decks that the benches' Python writes (offset, drift, trim, noise, model), the device under test comes before the clock buffer, the flops and the sources. In the model bench's block decks the block under test comes first and the bias copy after it.

## Check

The chain bench calibrates sample k with the controller, and the offset bench finds the untrimmed trip point of sample k at code 0. If both see the same part, the code times the trim step must cancel the trip point to within about one step. On the schematic core at tt:

| Sample | Untrimmed trip point (offset bench) | Code (chain) | Trim step (trim bench, same sample) | Trip point plus code times step | Residual after calibration (chain) |
|---|---|---|---|---|---|
| 1 | +1.538 mV | -5 | 0.2728 mV | +0.174 mV (0.64 step) | 0.05 mV |
| 2 | -1.714 mV | +6 | 0.2748 mV | -0.065 mV (0.24 step) | 0.05 mV |

A positive code raises the trip point, so a positive offset takes a negative code. What is left after the code lies within a step. Once CAL falls, the DAC's half unit joins the side of the code's sign and moves the trip point by about 0.14 mV that way, which leaves +0.04 and +0.07 mV. The chain reads its residual on a 0.1 mV grid and gave 0.05 mV for both. Two samples are few, but a different part in each bench would give codes unrelated to the trip points, whose spread at tt is 1.5 mV (about five steps).

The runs were

    signoff sim signoff/vigil_schematic.toml offset --corner tt --samples 8 -j 1
    signoff sim signoff/vigil_schematic.toml chain --corner tt --samples 2 -j 2
    signoff sim signoff/vigil_schematic.toml trim --corner tt --samples 2 -j 1

where `signoff/vigil_schematic.toml` is a local copy of `signoff/vigil.toml` without the drawn core's `[[cell]]` block, because the layout did not yet match the latch with the equalizer that closes on the decision. The offset bench gave a sigma of 1.48 mV over its eight samples (trip points from -2.59 to +1.54 mV) and 0.015 mV without mismatch. Those runs were made before the equalizer gained its delay device M41. One more device in the latch gives every device after it other draws, so these are not the parts of later runs, and 1.48 mV was a low draw: 96 samples of the schematic core with M41 gave 2.76 mV (the note on the model's agreement with the transistors, section Untrimmed offset).
