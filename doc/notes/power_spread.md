# Power over mismatch

The macro's supply power at tt is set almost entirely by static currents: the preamp's two tails (200 uA and 100 uA), the two follower current sources of the shift cell (90 uA each), the bias cell and the DAC. Each of these is a mirror of a small diode. A mirror's output carries the mismatch of its diode multiplied by the ratio, so a single small diode in front of a 20x mirror moves the whole tail current with it.

## What failed

The power row held 0.745 to 0.764 mW over CI's four tt samples, and the design review's finding R15 added eight more samples at 0.741 to 0.798 mW, a sigma of 17 uW over twelve. That is within the specification's 0.8 mW, but about one part in twenty would exceed it. The project now asks for 0.72 mW or less in every tt sample (the power_margin row in `signoff/vigil.toml`, and twelve samples recorded by `make power-spread`).

The followers' current could not be cut, so the bias cell now feeds the preamp's tails less (below).

## Cause of the spread

We split VDDA by block on the kickback deck (clock running, CAL low, code 0, extracted core) with a 0 V source in each block's supply, averaged over 20 ns. To see which devices move the total, a hand copy of that deck set `mm_ok=0` on every kit device outside one group, so only that group kept its mismatch, and ran 30 seeds at tt for each group, on commit abebd96. The deck itself is now the `power_split` bench of `signoff/vigil_power.toml`, run by `make power-split` outside CI.

| Mismatch kept in | Sigma of VDDA current |
|---|---|
| every device | 7.9 uA (608 to 638 uA) |
| core mirror diodes (M7, M8 and the single-finger copies M9, M10, M15) | 8.4 uA |
| every other core device | 2.3 uA |
| shift cell diode M11 | 4.9 uA |
| every other shift cell device | 1.1 uA |
| bias cell | 3.1 uA |

The diodes dominate. The kit draws mismatch once per device instance, with a threshold sigma of 3.9 mV um / sqrt(WL) for sg13_lv_nmos and 2.2 mV um / sqrt(WL) for sg13_lv_pmos. The extracted core has one instance per finger, so the 20 fingers of each tail average their own draws, while the one 2.5/1 finger of M7 (sigma about 2.5 mV) sets the ratio alone, about 3.5 % of the tail. The shift cell's diode M11 (2.5/0.5 PMOS, one finger) does the same to the 180 uA of the followers.

Note that the sigma of the chain's power_mw over samples is larger than this deck's, because the chain also sees each part's trim code and decisions.

## What we tried

Each diode was given more fingers of its output's own unit (same W, L and current per finger), with the bias outputs scaled to match: M7 and M8 in two fingers (IB_PRE 20 uA, IB_AUX 10 uA), M11 in two or four fingers (IB_SHIFT 10 or 20 uA). That costs 15 to 30 uA, and the plan was to take it, and more, back from the followers.

| Step | Change | Figures | Run |
|---|---|---|---|
| 1 | followers at 50 uA, M11 in four fingers, IB_SHIFT 20 uA | decision time 0.742 / 1.407 / 0.501 ns, noise 0.221 / 0.183 / 0.253 mV, kickback 0.232 / 0.136 / 0.318 mV (tt / slow / fast) | `signoff sim signoff/vigil.toml kickback decision noise --corner tt,slow,fast --samples 0` on the shift and bias change alone |
| 2 | step 1, and M7 and M8 in two fingers | VDDA 572.0 uA mean, sigma 5.0 uA, 559 to 581 uA over 30 seeds (about 0.70 mW at worst); the short rows held (below) | the hand split deck, 30 seeds at tt; the benches on commit 44e0826 |
| 3 | step 2 in the chain | wrong decisions after the +/-0.6 V cycles in every fast sample (4 to 7 wrong) and in two slow samples of four | `signoff sim signoff/vigil.toml chain --corner slow,fast` on commit 44e0826 |
| 4 | followers at 60 uA | fast sample 2 still 4 wrong, slow sample 1 0 wrong | benches/chain.py by hand on step 3's run folders, the shift cell edited in their cells.spice |
| 5 | followers at 80 uA | fast samples 2 and 4 and slow sample 1 0 wrong | as step 4 |
| 6 | followers at 80 uA, M11 in two fingers, IB_SHIFT 10 uA | fast sample 1 one wrong after +/-0.6 V, the seven other samples 0 wrong | `signoff sim signoff/vigil.toml chain --corner slow,fast` on commit 04d4b6c |
| 7 | followers back at 90 uA | fast 0 wrong in four samples, slow 0 wrong in three, and slow sample 4 stopped with a timestep too small at 0.72 us, during calibration; tt power 0.760 to 0.789 mW over CI's four samples | the same on commit e90392e, and `make power-spread` on it, stopped after CI's four |

Step 2 passed every short row at the three corners on commit 44e0826: decision time 0.741 / 1.406 / 0.501 ns, noise 0.221 / 0.183 / 0.253 mV, kickback 0.203 / 0.124 / 0.285 mV, systematic offset 0.044 mV, trim range at least 30.91 mV and trim step at most 0.314 mV over four samples a corner, drift 0.33 to 0.95 mV over four tt samples, and gain at the decision 0.860 / 0.829 / 0.934 of the settled gain (`make decision-gain`). The drawn core with two-finger diodes passed `signoff run signoff/vigil_core.toml` (DRC, LVS, decision time 1.403 ns at slow).

The followers are what stopped it. After a full-scale input the follower whose gate was at 0 V comes back up only on its current source, which charges its own output and the preamp's input gates (the note on equalizer timing describes the same slew). Below 90 uA it is still low in some parts when the latch decides on the next small input. With the followers at 90 uA the wider diodes only add their 20 uA, and the chain's four tt samples rose to 0.760 to 0.789 mW, closer to the specification's 0.8 mW than before. We therefore put every circuit back as it was on abebd96 (commit 5c4a4a5).

## Cutting the tails from the bias cell

The followers cannot give current back, so the cut has to come from the preamp. Its tails, bleed sources and cascode bias are all mirrors in the drawn core of two bias lines, IB_PRE (main tail, bleed and VCAS) and IB_AUX (auxiliary tail), and these come from the PMOS mirror of the bias cell, which is a schematic. We gave that mirror a finer unit (0.625 uA at W/L 4/8, eight units for the 5 uA reference) and chose the number of units for each line, so no drawn device changed. The bleed follows IB_PRE, so cutting the main tail alone leaves the loads their current, while cutting the auxiliary tail takes it from the loads and squeezes the bleed's headroom at fast. Every figure below is at tt unless named, without mismatch except the chain's four tt samples, on the DAC with the smaller filter (commit 40a440f) and the bias lines edited in a copy of the tree.

| Attempt | IB_PRE, IB_AUX (main, auxiliary tail) | Chain power, tt samples 1 to 4 | Fast: noise, gain at the decision over settled, bleed and cascode headroom | Slow: trim range, 4 samples (nominal) | Outcome |
|---|---|---|---|---|---|
| A | 8.75, 3.75 uA (175, 75 uA) | 0.700, 0.686, 0.683, 0.689 mW | 0.243 mV, 3.78 / 3.98, bleed -23 mV (triode), cascode 78 mV | 26.8 to 29.2 mV | the bleed in triode at fast and 1.8 mV of trim range to spare |
| B | 7.5, 5 uA (150, 100 uA) | 0.699, 0.683, 0.681, 0.686 mW | 0.266 mV, 3.96 / 4.57, bleed 54 mV, cascode 4 mV | not run (fast nominal 40.6 mV, step 0.327 mV) | the cascode at the edge of saturation at fast |
| E | 8.125, 4.375 uA (163, 88 uA) | 0.700, 0.685, 0.683, 0.688 mW | 0.255 mV, 3.99 / 4.48, bleed 12 mV, cascode 44 mV | (33.8 mV, step 0.286 mV) | taken |

Attempt E keeps 36 uA a side in the loads (40 uA before), so the bleed keeps about the headroom it had (16 mV at fast before) and the cascodes keep theirs (45 mV before). The trim range grows a little, because the main pair loses more gm than the auxiliary pair. The gain at the decision over the settled gain on the stand-in copy of `make decision-gain` is 0.854, 0.814 and 0.930 at tt, slow and fast, against 0.8. Decision time at slow was 1.433 ns in attempt A and the noise at slow 0.189 mV in attempt E (`signoff sim signoff/vigil.toml noise decision trim --corner fast,slow --samples 0` and `chain --corner tt` in the copies of the tree).

The cut is about 57 uA: 37 uA of main tail, 12 uA of auxiliary tail and the copies of IB_PRE in the core. The diodes still set the spread, because no drawn device changed.

## Twelve samples of the design

`make power-spread` on commit 5c4a4a5 (circuits of abebd96) gave 0.744 to 0.767 mW over CI's four samples and eight of seed 1, mean 0.755 mW and sigma 8.0 uW, with no wrong decision in any of them. CI's four repeat the 0.745 to 0.764 mW of the last clean-clone run. Every sample was above the bound of 0.72 mW. The review does not name the seed of its eight samples, so its 0.798 mW is not among these.

`make power-spread` on commit 45f5adc (attempt E, with the DAC's dummy bus) gave 0.686 to 0.707 mW over the same twelve samples, mean 0.695 mW and sigma 5.4 uW, so every sample meets the bound, the worst by 13 uW. The report it writes, Power over mismatch samples, lists each figure. The sigma fell from 8.0 to 5.4 uW although no drawn diode changed: the bias cell's PMOS mirror now has eight units in its reference and seven to thirteen in each output, where it had one to four units of twice the current before, so its own share of the spread averages down. The chain at slow and fast on the same commit (`signoff sim signoff/vigil.toml chain --corner slow,fast --samples 4 -j 3`) made no wrong decision in any sample, the cycles after +/-0.3 V and +/-0.6 V included, with dac_unsettled_lsb 0.023 to 0.050 at slow and 0.016 to 0.023 at fast.

## Current of each block

`make power-split` on commit 45f5adc (tt, no mismatch, clock running, code 0) gives the core 333 uA of VDDA (50.4 uA of it switching), the shift cell 183.9 uA, the DAC 22.6 uA, the bias cell 20.1 uA and the 10 uA reference, 569.7 uA of VDDA in all, and the clock gate 2.45 uA of VDDD: 0.687 mW. The bias lines measure 8.16 uA (IB_PRE), 4.40 uA (IB_AUX), 5.03 uA (IB_SHIFT) and 2.52 uA (IB_DAC). The note on power of the drawn core has the split before the cut.
