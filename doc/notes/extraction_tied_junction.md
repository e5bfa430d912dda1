# Junction of the neutralizers in the extracted core

## What failed

The front end's gain 0.2 ns after the rising edge reached 0.787 of its settled gain at slow on the drawn core (6.49 against 8.26, noise bench in the clean-clone run of commit f9ae14d), against the aim of 0.8. The note on equalizer timing records the attempts on M41 and the series PMOS. At slow the ratio stayed near 0.78 whatever the release time, because the preamp outputs settle with a time constant of about 1 ns there.

## Cause

The extracted netlist that signoff simulates gives one finger of each neutralizer (M13 and M14, gate on DACP or DACN, drain and source both on a preamp output) a source junction of 38.07 pm² with 268.9 um of perimeter. The other finger of the same device gets none, and every other finger on those nets gets the strip that it draws (1.7 pm² at an end, 0.95 pm² for half of an inner strip, at W = 5 um).

The 38.07 pm² is not diffusion. We extracted the flattened GDS with Magic by hand (`extract all` on a flattened copy, with the kit's Magic tech) and read the `.ext` file. The node of each preamp output carries 38.0736 um² and 268.94 um in the Metal1 resistance class, and these are exactly the area and perimeter on the neutralizer finger. The same holds for a PMOS dummy with drain and source on VDDA, which is booked with the 45.44 um² of Metal1 on VDDA. So wherever a finger's drain and source are one net, the extraction puts that net's whole Metal1 on the finger as n+ junction. On a supply this is harmless. On each preamp output it adds roughly as much junction as all the drains on that net together, and the settling time constant grows with it.

The neutralizer cannot be drawn without that tie, because its overlap must sit on the far output and nowhere else. We did not redraw the preamp around the tool's booking. The figure stands in `signoff/pending` with a reason that starts with `tool:`.

## Stand-in check

`make decision-gain` runs in CI. It takes signoff's extracted netlist and writes a copy in which every booked terminal of a finger tied to one signal net gets the strip that the finger draws (`layout/junction.py`). The end strip and inner half are read from the untied devices of the same model and width, so the finger's four terminals add up to the device's 5.3 pm². The gain bench (`benches/gain.py`, the noise bench's trip point and gain transients) then runs on that copy at tt, slow and fast through `signoff/vigil_junction.toml`, and `benches/gain_check.py` fails when a corner is below 0.8.

| Figure, drawn core | tt | slow | fast |
|---|---|---|---|
| settled gain | 6.530 | 8.256 | 5.003 |
| decision gain, signoff's netlist (run of f9ae14d) | 5.39 | 6.49 | 4.50 |
| ratio, signoff's netlist | 0.83 | 0.79 | 0.90 |
| decision gain, junctions as drawn | 5.640 | 6.866 | 4.691 |
| ratio, junctions as drawn | 0.864 | 0.832 | 0.938 |

The figures with the junctions as drawn come from `make decision-gain` in the clean-clone `.ci/run` of commit 0d063b3, which has the circuits and layout of f9ae14d and gave the same sign-off table. The noise bench run by hand on the same copy at slow (`signoff sim` of that configuration with the noise bench in place of the gain bench, on the tree before commit 7d0f91f) gave 0.180 mV against 0.177 mV on signoff's netlist, and its decision gain agreed with the gain bench's to four digits. Every other bench still runs on signoff's netlist, so their figures carry the extra junction and err on the slow side.

## Neutralizers turned over

The neutralizers now have their gate on the far preamp output and their drain and source on DACP or DACN (the note on the memory of the front end). Their overlap to the output is what it was, but the tied net is now the DAC line, so the extraction books the Metal1 of DACP (5.25 pm2 and 40.7 um in the first extraction) on one finger instead of 38 pm2 on the output. The DAC line carries the filter's MIM capacitor, so that junction costs little there. With the lower load of the same change, the gain at the decision on signoff's own netlist is now within 2 % of the settled gain at every corner, so the aim of 0.8 no longer depends on the stand-in, and the item has left `signoff/pending`. `make decision-gain` still runs the stand-in on the tied fingers of DACP and DACN.
