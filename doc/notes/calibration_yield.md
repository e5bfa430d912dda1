# Calibration yield at the hot corners

The controller can only trim a part whose untrimmed offset lies within the trim range. With the first drawn core the offset bench gave a mean of -8.3 mV and a sigma of 6.8 mV at fast, and one of eight parts at a hot, low-supply case lay beyond the range. Most of that offset was the latch's own, referred to the input through a preamp that had reached a fifth to a half of its gain at the decision.

`make yield` runs the offset and trim benches with eight mismatch samples at tt, slow, fast and the crossings ss_hot (ss, 1.08 V, 85 C) and ff_low (ff, 1.08 V, 85 C), and writes the report Calibration yield under doc/sweeps. It takes the mean and sigma of the untrimmed trip point and the smallest trim range of the same samples, and asks that the range less the mean's magnitude less 4.5 sigma stay positive. Sample k is the same part in both benches, because every deck places the device under test first (the note on mismatch samples across benches).

The run on commit fa3450f, the equalizer and mirrored latch of the current design but with the equalizer's pull-downs at 1u/0.13 before they were made weak (the note on kickback through the preamp's common mode), gave:

| Case | Mean | Sigma | Smallest trim range | Margin |
|---|---|---|---|---|
| tt | 1.29 mV | 3.04 mV | 32.19 mV | 17.22 mV |
| slow | 0.49 mV | 2.41 mV | 30.79 mV | 19.46 mV |
| fast | 2.41 mV | 4.41 mV | 32.58 mV | 10.33 mV |
| ss_hot | 1.31 mV | 2.97 mV | 33.89 mV | 19.23 mV |
| ff_low | 1.91 mV | 3.67 mV | 30.30 mV | 11.86 mV |

The margin is positive everywhere, the smallest at fast. The pull-downs only set how fast the equalizer closes after a decision, long before the next one, and the run was not repeated on the final commit. Eight samples give the sigma to about 25 % at one standard error, so the margin at fast would still be positive at a sigma 50 % higher. The report names the commit that its run was made on, stamped before the simulations start.
