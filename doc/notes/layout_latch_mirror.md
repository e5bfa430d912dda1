# The latch drawn as one half and its mirror image

## Design

The latch part of the core layout is drawn as its left half and that half's mirror image about x = 0. The left half is the PREN side: the input device LM7, the cross-coupled devices LM9 and LM11, the precharge devices LM13 and LM15, the inverter that makes SN, the NOR that drives OUTP and the equalizer devices whose gates are on SN. The layout script builds the right half by renaming every net through a mirror table (PREP and PREN, DIP and DIN, XP and XN, SP and SN, OUTP and OUTN, and the inner nodes of the NOR and of the equalizer stacks) and drawing, for each left device, the device of the same size whose nets are the mirrored ones. A single-finger device on the right has its drain and source swapped, so the two halves are mirror images down to the diffusions. The clock buffer (LM1 to LM4, each on the axis or split into two mirrored units), the tail LM5 and EQN sit on the axis.

In a latch channel, a track of a half's net is drawn on the left and its mirror net's track at the same height on the right, and every latch spine has its mirror image. No net of one half reaches a spine or track in the other half, with three exceptions that the circuit forces:

| Pair | Why it crosses | Channel |
|---|---|---|
| XP, XN | the cross-coupled gates | between the cross-coupled and precharge rows |
| OUTP, OUTN | the SR stage's cross-coupling | gates of the SR and equalizer rows |
| EQX, EQY | the node between the two devices of an equalizer stack | above the SR and equalizer rows |

Each of these pairs runs on two full-width tracks in one channel. The equalizer stacks are split across the axis (M29 and M30 with their gates on SN on the left, M31 and M28 on the right), so that SP and SN stay in their own halves and only the stack nodes cross. Two crossing tracks lie at different heights, so they can't be exact mirror images. Each pair is therefore placed between tracks that are alike above and below: XP and XN between two CLKB tracks with supply tracks in between, OUTP and OUTN and EQX and EQY between supply tracks.

The equalizer of the latch schematic is drawn as it stands there: the two PMOS stacks (2u each) and the two NMOS pull-downs (1u) in the SR rows, and the switch M40 as one 8u finger in the load row of the preamp, where the 4u switch was before. EQN reaches it on a spine on the axis. The device table gives each device once, so a size change is one line in the table, and a new pair of devices needs one letter in a latch row.

Two helpers check the result. `layout/symmetry.py` lists the couplings of the extracted core that differ from their mirror image, and every latch device whose mirror image is missing or has other diffusion areas. `make latch-trip` runs the offset bench at tt, slow and fast without mismatch and then finds the latch's own trip point in each run folder, with a DC source in series with the gates of the latch input pair (followers at zero, otherwise the offset bench's deck), and prints both with their ratio, the gain at the decision.

## Results

The figures before the redraw come from the previous core and the previous latch schematic (delay stages and NAND), because the old layout no longer matches the new schematic. The latch trip point and offset come from `make latch-trip` (for the first column the same two steps by hand on the previous schematic), decision time from `signoff sim signoff/vigil_core.toml core --corner tt,slow,fast` and, for the second attempt, from `signoff run signoff/vigil_core.toml`. XP and XN are the totals from `layout/symmetry.py`. Every figure is on the extracted core, without mismatch.

| Figure | Before | Attempt 1 | Attempt 2 |
|---|---|---|---|
| Latch trip point at its inputs, tt / slow / fast | -12.47 / -6.18 / -20.21 mV | +1.83 / +1.01 / +2.71 mV | +0.44 / +0.26 / +0.48 mV |
| Offset bench, tt / slow / fast (0.3 mV aim) | -4.20 / -2.04 / -7.22 mV | +0.31 / +0.16 / +0.57 mV | +0.073 / +0.044 / +0.103 mV |
| Gain at the decision, tt / slow / fast | 2.97 / 3.04 / 2.80 | 5.94 / 6.24 / 4.74 | 6.0 / 6.0 / 4.67 |
| Core decision time, tt / slow / fast | | 0.70 / 1.34 / 0.47 ns | 0.73 / 1.40 / 0.50 ns |
| XP / XN | 28 / 27 fF | 13.85 / 13.81 fF | 14.83 / 14.83 fF |

The drawn core passes DRC and LVS in both attempts, and `signoff run signoff/vigil_core.toml` ended SIGNOFF PASS on the second, with both planted faults caught. Its area is 9158 um².

### Attempt 1: the crossing pair beside CLKB

The first mirrored core put XP and XN on full-width tracks between supply tracks, with a single CLKB track below them. The latch's trip point fell from -12.47 to +1.83 mV at tt, and the offset bench gave 0.31 mV at tt and 0.57 mV at fast, just above the aim.

`layout/symmetry.py` showed every latch coupling within a few aF of its mirror image except CLKB to XP (1.964 fF) against CLKB to XN (1.919 fF): the XN track lay nearer the CLKB track. To find what the trip point hangs on, we removed groups of capacitors from a copy of the extracted core and ran the trip search at tt again:

| Capacitors removed | Latch trip point |
|---|---|
| none | +1.83 mV |
| every capacitor of the core | -0.03 mV |
| every one that touches CLK, CLKN or CLKB | +0.17 mV |
| every one that touches DIP, DIN or the tail | +1.92 mV |
| every one that touches SP or SN | +1.85 mV |
| every one that touches OUTP, OUTN or the NOR nodes | +1.85 mV |
| every one that touches the equalizer nodes and EQN | +1.49 mV |

So 45 aF of clock coupling set about 1.7 mV at the latch's inputs, because CLKB rises by the full supply while XP and XN are still balanced.

### Attempt 2: clock tracks on both sides

The channel now holds CLKB, XP, XN and CLKB again, with supply tracks between, so each node sees one CLKB track at one pitch and the other at three pitches. The OUTP and OUTN tracks and the EQX and EQY tracks got supply tracks on both sides. CLKB to XP and XN now differ by 4 aF, and every other latch coupling by less. The latch's trip point is +0.44, +0.26 and +0.48 mV at tt, slow and fast, and the offset bench gives at most 0.10 mV.

Of what is left at tt, removing the clock capacitors takes it from 0.44 to 0.26 mV, and removing those of the equalizer nodes changes nothing. We stopped there, because the offset bench is now at a third of its aim.

## Planted faults

Both planted faults had to be rewritten for the new script, and one had to change. The tail at a tenth of its width (0.4 um in two fingers, in the schematic and the layout table) gave 1.88 ns at slow on the mirrored core, inside the 2.0 ns limit (`signoff sim signoff/vigil_core.toml core --corner slow` on a patched copy), so it would no longer be caught. The patch then typed the tail as one 0.2 um finger, which gave 1.36, 2.45 and 0.95 ns at tt, slow and fast. The slow figure lies close to the 2.5 ns at which the core bench no longer sees a decision, so a faster or slower core can move this fault out of the window.

The layout slip now types the XN spine as -81 um instead of -1.8 um, and the mirror rule moves XP's spine with it. XP and XN then carry about 47 fF, and the core bench gave 1.06, 2.13 and 0.71 ns. A spine at -18 um (the decimal point lost) gave only 1.70 ns at slow, and -45 um 1.97 ns, both on the core bench's deck with the patched extracted core swapped in.

## Drift

The drift bench on the second attempt (`signoff sim signoff/vigil.toml drift --corner tt`, four mismatch samples) gave at most 0.77 mV against the 1.5 mV aim:

| Sample | Code at 27 C | Offset at -40 C | Offset at 85 C |
|---|---|---|---|
| 1 | 11 | +0.42 mV | -0.58 mV |
| 2 | -9 | +0.05 mV | +0.36 mV |
| 3 | -14 | -0.17 mV | +0.39 mV |
| 4 | -17 | -0.61 mV | +0.77 mV |

The offset and drift benches also depend on the equalizer's timing, so these figures hold for the equalizer as drawn here (the NOR of SP and SN with the 8u switch). The slow and fast corners of the drift bench were not run.

## The core with M41

The equalizer's delay device M41 (PMOS, W/L 0.5/1, one finger, gate on VSSA) is drawn as LM41 on the axis of the precharge row, between LM11 and its mirror image LM10. Its drain is EQN and its source EQR, the new common output of the two NOR stacks (the drains of LM29 on the left and LM31 on the right). EQR is an axis net like EQN. It has one full-width track in the channel below the precharge row, symmetric about the axis, and needs no spine, because LM29, LM31 and LM41 all reach that channel. The EQN and EQR tracks lie above the CLKB track of that channel, so that LM41's stubs coming down do not meet those of the clock buffer LM3 coming up at the same x.

A single finger on the axis puts EQN's diffusion on the left and EQR's on the right, as M40 does with the preamp outputs. XP and XN couple to EQN and to EQR with differences of about 25 aF in opposite directions, and their totals differ by 8 aF. Both EQN and EQR have risen well before the latch decides, so these couplings load XP and XN without kicking them. The totals rose by 0.55 fF, and DIP and DIN by 0.31 fF, because the precharge row is wider now, which moves its devices outward and lengthens the tracks next to them.

| Figure | Attempt 2 | With M41 |
|---|---|---|
| Latch trip point at its inputs, tt / slow / fast | +0.44 / +0.26 / +0.48 mV | +0.19 / +0.05 / +0.15 mV |
| Offset bench, tt / slow / fast | +0.073 / +0.044 / +0.103 mV | +0.044 / +0.015 / +0.044 mV |
| Core decision time, tt / slow / fast | 0.73 / 1.40 / 0.50 ns | 0.75 / 1.45 / 0.51 ns |
| XP / XN | 14.83 / 14.83 fF | 15.39 / 15.38 fF |
| Area | 9158 um² | 9194 um² |

The trip point and offset come from `make latch-trip`, the decision time and area from `signoff run signoff/vigil_core.toml`, which ended SIGNOFF PASS with DRC clean, LVS matched and both planted faults caught, and XP and XN from `layout/symmetry.py` on the extracted core. Every figure is without mismatch. The offset bench's figures are now one to three steps of 0.0146 mV, its resolution, so the gain at the decision that `make latch-trip` prints (4.2, 3.3 and 3.3) says little.

The tail fault at one 0.2 um finger no longer gave a decision within half a period at slow on this core, so the sign-off run could not judge it. `signoff sim signoff/vigil_core.toml core --corner slow` on patched copies gave 2.44, 2.36 and 2.27 ns for one finger of 0.22, 0.25 and 0.28 um (at 0.3 um the layout script stops on a stub clash). The patch now types 0.28 um, which gave 1.25, 2.27 and 0.88 ns at tt, slow and fast, so slow sits near the middle of the window between the 2.0 ns limit and about 2.5 ns. The layout slip gave 1.09, 2.21 and 0.73 ns in the fault check of the sign-off run.

The drift bench with M41 (`signoff sim signoff/vigil.toml drift --corner tt`, four mismatch samples) gave at most 1.23 mV against the 1.5 mV aim:

| Sample | Code at 27 C | Offset at -40 C | Offset at 85 C |
|---|---|---|---|
| 1 | 13 | -0.20 mV | +0.20 mV |
| 2 | -15 | -0.73 mV | +0.89 mV |
| 3 | 9 | +0.33 mV | -0.11 mV |
| 4 | -12 | -0.86 mV | +1.23 mV |

These are not the same four parts as in the run before. LM41 is one more device in the extracted netlist, and the extraction orders the devices differently, so each device takes another of the seeded mismatch draws (sample 3 moved from code -14 to +9). The two runs therefore do not show whether M41 itself changed the drift. The slow and fast corners of the drift bench were not run.

## Final sizes

The drawn wiring of EQN (about 30 fF) opened the equalizer too late with M41 at W/L 0.5/1, and the sharp fall of EQN through 1u pull-downs kicked the pins at fast (the notes on equalizer timing and on kickback through the preamp's common mode). LM41 is now W/L 0.5/0.3 and LM38 and LM39 W/L 0.5/0.3, in the same slots, with no other change to the script. The clean-clone run of commit f9ae14d gave:

| Figure | tt | slow | fast |
|---|---|---|---|
| Latch trip point at its inputs (`make latch-trip`, on the same commit) | +0.34 mV | +0.24 mV | +0.28 mV |
| Systematic offset, offset bench | 0.073 mV | 0.044 mV | 0.073 mV |
| Core decision time | 0.74 ns | 1.41 ns | 0.50 ns |
| Drift with the code frozen at 27 C, four samples | 1.39 mV worst | not run | not run |

Both planted faults were caught in that run, and the core covers 9194 um².
