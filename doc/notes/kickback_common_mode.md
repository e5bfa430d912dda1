# Kickback through the preamp's common mode

## What failed

The first sign-off run on the schematic gave a single-ended kickback of 5.2 mV at the fast corner and 4.6 mV at tt against 0.6 mV, with only 0.1 mV of it differential (`signoff sim signoff/vigil.toml kickback --corner tt --samples 0` repeats the tt figure of 4.575 mV).

## Cause

The kick is common mode. When the clock rises, the latch tail pulls the sources of its input pair down, and their Cgs drags both preamp outputs with it. The precharge and the output equalizer push them back up when the clock falls. The review measured about 113 mV of common-mode swing at the preamp outputs at tt. The main pair's Cgd carried about 9 mV of it to SHP and SHN, and the followers' Cgs carried half of that to the pins. Equal coupling on both sides cancels nothing here, because both sides move together.

## Fix

We attacked both ends of the path, in three recorded steps. The figures are single-ended peaks at the pins through 2 kohm, schematic, no mismatch.

| Step | Change | tt | slow | fast |
|---|---|---|---|---|
| first cut | | 4.575 mV | 2.755 mV | 5.159 mV |
| 1 | NMOS cascodes 40/0.25 on the main pair, gate VCAS from IB_PRE through rppd, MOS decoupling of 100 um2 (20/5) | 0.302 mV | | 0.470 mV |
| 2 | cascodes 60/0.25, decoupling 80/5, latch input pair 8u to 4u | 0.128 mV | 0.065 mV | 0.187 mV |
| 3 | transmission-gate series switches in the shift cell (more capacitance on the follower gates) and the DAC return lowered | 0.089 mV | 0.047 mV | 0.138 mV |

The cascode isolates the main pair's drains from the preamp outputs, so the main pair's Cgd now sees a node that moves a few mV instead of the full swing. A transient at fast showed that VCAS itself moved 1.35 mV with the small decoupling device and dragged the cascode sources with it. A four times larger device brought the pin figure at fast from 0.35 to 0.31 mV in that transient. Halving the latch input pair halves the charge it pulls out of the preamp outputs, and the common-mode swing there fell from about 62 to 36 mV peak to peak.

After step 3 the kickback bench prints these common-mode swings (peak from the median, window 15 to 41 ns):

| Node | tt | slow | fast |
|---|---|---|---|
| preamp outputs | 31.0 mV | 21.5 mV | 39.2 mV |
| SHP and SHN | 0.27 mV | 0.16 mV | 0.42 mV |
| pins, single-ended | 0.089 mV | 0.047 mV | 0.138 mV |

The decision bench gives 0.86 ns at slow with the smaller latch pair (0.79 ns before), against 2.0 ns.

## Runs

`signoff sim signoff/vigil.toml kickback --corner CORNER --samples 0` for each corner and step, and `signoff sim signoff/vigil.toml decision --corner slow --samples 0`. Steps 1 and 2 were first screened with copies of the kickback deck on candidate netlists, and the table gives the sign-off figures where they were run.

The layout must keep this. The preamp outputs need the same shielding on both sides from XP, XN, DIP, DIN and the clock, and VCAS needs its decoupling device close to the cascodes.

## The equalizer's closing edge

The equalizer that closes on the latch's decision (the note on equalizer timing) brought the kick back. `.ci/run` on a clean clone of commit fa3450f failed the kickback row at fast with 0.669 mV (0.302 mV at tt, 0.509 mV at slow), every other row met. The common-mode swing of the preamp outputs was 45.6 mV at fast and that of SHP and SHN 1.52 mV, against 39.2 and 0.42 mV above.

Two things had changed. The NMOS pull-downs of EQN (M38, M39, 1u/0.13) drop M40's gate by the full supply within a few tens of ps after the SR stage flips, and M40's overlap and channel charge come out of both preamp outputs at once. The series PMOS of the shift cell had gone from 36u to 10u to let the pins return sooner from a full-scale input, which also took capacitance off the follower gates. We reran the bench's deck from that run's folder by hand at fast, with its extracted netlist edited in a copy:

| Change in the copy | Kickback at fast | Preamp common mode |
|---|---|---|
| none (the failed run) | 0.669 mV | 45.6 mV |
| series PMOS back at 36u | 0.511 mV | 45.5 mV |
| M40 at 4u | 0.692 mV | 38.3 mV |
| pull-downs 0.5/0.13 | 0.389 mV | 40.2 mV |
| pull-downs 0.5/0.2 | 0.329 mV | 38.5 mV |
| pull-downs 0.3/0.13 | 0.245 mV | 34.9 mV |
| pull-downs 0.5/0.3 | 0.265 mV | |
| pull-downs 0.5/0.4 | 0.239 mV | |

The edge matters more than the charge. A narrower M40 takes less charge out of the outputs but gives the same peak at the pins, while a slower fall of EQN spreads the same charge over a time that the 2 kohm source and the pin capacitance can follow. The pull-downs became W/L 0.5/0.3 (a 0.3u device leaves its Metal1 pads below the kit's minimum area). A full-scale input later needed a slower fall still, which now comes from M42 in series with them (the note on kickback with a full-scale input). The recovery deck of the note on equalizer timing, on the same edited netlist, gave the same gains at the decision and every recovery cycle right at tt, slow and fast, because EQN still falls long before the falling clock edge.
