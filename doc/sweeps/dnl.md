# DNL of the trim DAC

Each bit of 2^k units is one stack of fingers, so its weight is drawn with a relative sigma of 0.85 % (the unit sigma from 50 mismatch samples of the whole DAC) over the root of 2^k. The DNL is taken at every magnitude transition m to m + 1 (127 of them, the same for both signs), against the end-point LSB of the draw.

Made by `make sweep-dnl` with 10000 draws, seed 2024 (numpy default_rng), the same draws as the calibration sweep.

| Figure | Value |
|---|---|
| DNL sigma over every transition | 0.021 LSB |
| DNL sigma at the 63 to 64 carry | 0.096 LSB |
| 3 sigma at the 63 to 64 carry | 0.287 LSB |
| worst DNL of all draws | -0.384 LSB (draw 7825, transition 63 to 64) |
| draws with a worst DNL beyond 0.3 LSB | 14 |
| draws with a step below zero (non-monotonic) | 0 |

Every transition of every draw:

| Bin (LSB) | Count |
|---|---|
| -0.5 to -0.45 | 0 |
| -0.45 to -0.4 | 0 |
| -0.4 to -0.35 | 2 |
| -0.35 to -0.3 | 5 |
| -0.3 to -0.25 | 40 |
| -0.25 to -0.2 | 162 |
| -0.2 to -0.15 | 637 |
| -0.15 to -0.1 | 2845 |
| -0.1 to -0.05 | 16974 |
| -0.05 to 0 | 613594 |
| 0 to 0.05 | 615093 |
| 0.05 to 0.1 | 17085 |
| 0.1 to 0.15 | 2673 |
| 0.15 to 0.2 | 706 |
| 0.2 to 0.25 | 154 |
| 0.25 to 0.3 | 23 |
| 0.3 to 0.35 | 6 |
| 0.35 to 0.4 | 1 |
| 0.4 to 0.45 | 0 |
| 0.45 to 0.5 | 0 |

The worst transition of each draw, with its sign:

| Bin (LSB) | Count |
|---|---|
| -0.6 to -0.5 | 0 |
| -0.5 to -0.4 | 0 |
| -0.4 to -0.3 | 7 |
| -0.3 to -0.2 | 197 |
| -0.2 to -0.1 | 1931 |
| -0.1 to 0 | 2891 |
| 0 to 0.1 | 2969 |
| 0.1 to 0.2 | 1828 |
| 0.2 to 0.3 | 170 |
| 0.3 to 0.4 | 7 |
| 0.4 to 0.5 | 0 |
| 0.5 to 0.6 | 0 |
