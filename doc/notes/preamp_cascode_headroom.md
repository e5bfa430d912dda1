# Cascode headroom in the preamp

The preamp now stacks, from the bottom, the tail (M5), the main pair (M1, M2), the cascodes (MC1, MC2) and the rppd loads with their PMOS bleed sources. The main pair's common source sits near 0.38 V at every corner, because it follows the follower outputs (0.69 to 0.85 V) down by one NMOS Vgs. Everything above it has to fit under VDDA.

## Where the bias has to sit

At slow (1.08 V, -40 C) the supply is short. The tail node is at 0.376 V and the cascode needs a Vgs of 0.49 V, so VCAS must be at least 1.01 V for M1 to keep any margin over its 0.114 V saturation voltage. At fast (1.32 V, 85 C) the cascode's Vgs is only 0.35 V, so a VCAS that high pushes the cascode sources up towards the outputs. We found no simple bias that is both near VDDA at slow and about 0.3 V below it at fast, and a gate at VDDA itself leaves the cascode in triode at fast.

VCAS is therefore VDDA less 10 uA (a copy of IB_PRE in M15) times a 1/20 rppd, about 65 mV at every corner, and a 400 um2 NMOS decouples it. Widening or shortening the cascode moves margin between the two corners but does not add to it. The sum of M1's margin at slow and MC1's at fast stayed between 38 and 49 mV over the five sizes we tried, and 60/0.25 with the longer rppd gave the best kickback at fast.

That bias left the cascode in triode at full scale at tt and fast, and the step of the equalizer reached the pins. VCAS now follows the cascode's Vgs, with a replica of MC1 over an NMOS diode, which keeps slow where it was and moves the other corners' spare margin to the cascode (the note on kickback with a full-scale input).

## Operating point

The noise bench prints Vds less Vdsat of every preamp device. With the DAC return lowered:

| Device | tt | slow | fast |
|---|---|---|---|
| main pair M1 | 182 mV | 26 mV | 345 mV |
| cascode MC1 | 109 mV | 193 mV | 39 mV |
| bleed source M11 | 66 mV | 114 mV | 23 mV |
| auxiliary pair M3 | 277 mV | 352 mV | 204 mV |
| main tail M5 | 216 mV | 235 mV | 189 mV |
| auxiliary tail M6 | 382 mV | 230 mV | 539 mV |
| follower source in vigil_shift (M9) | 223 mV | 319 mV | 132 mV |

The load drop is 0.26 V at tt, 0.27 V at slow and 0.24 V at fast, about the same as the first cut's 0.25 V. The design review asked for a larger drop so that the bleed sources saturate at fast, but with the cascode in place the drop cannot grow: at fast the cascode's Vds is VCAS's 65 mV plus its 0.35 V Vgs less the drop, so every 10 mV of drop comes out of its 39 mV, and VCAS cannot move further from VDDA without taking M1's 26 mV at slow. We therefore lowered the bleed sources' saturation voltage instead (7.5u fingers instead of 2.5u, 0.22 V at fast against 0.31 V), which leaves them 23 mV at fast. A larger drop would need a bias that tracks the cascode's Vgs over temperature, or a supply above 1.08 V at slow.

## Runs

`signoff sim signoff/vigil.toml noise --corner CORNER --samples 0` at tt, slow and fast prints the table's figures as `headroom_xcore_x1_*_mv`.
