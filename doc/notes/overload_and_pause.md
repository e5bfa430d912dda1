# Trip point after an overload or a clock pause

A SAR's second comparison often follows a full-scale input, and its first comparison after sampling follows a pause of the clock. Two benches measure how far the comparator's trip point moves in those two cycles against its trip point with the clock running at a steady input. They answer the design review (Review of the reset preamp, findings R18 and R19), and their rows are the project's own: `overload_shift` (0.2 mV, tt, slow and fast without mismatch) and `pause_shift` (0.15 mV, tt, slow and fast, four mismatch samples).

## The benches

Both benches use the offset bench's front end, placed by `leaves()` in `vigil/bench.py` with the core first, so mismatch sample k is the same part as in the offset bench. The DAC sits in its search state at code 0, the inputs are driven through 2 kohm, and the clock comes through the kit buffer with the kit flops as loads. The input of a cycle is applied from the falling edge that starts its low phase until the falling edge that ends it, with 50 ps ramps. Each decision is read from OUTP and OUTN 1.25 ns after the falling edge that ends its cycle, where the SR stage holds it, as in the offset bench. A read fails when OUTP and OUTN are less than half the supply apart.

| Bench | Reference decision | Decision compared with it | Figures |
|---|---|---|---|
| `overload` | 5th of five cycles at the trial input | the same five cycles with the 4th at +0.3, -0.3, +0.6 or -0.6 V (pins at 0.45/0.15 V and 0.6/0.0 V) | `overload_shift_mv` (largest magnitude), `overload_shift_p300_mv`, `_m300_mv`, `_p600_mv`, `_m600_mv` (signed), `running_trip_mv` |
| `pause` | 16th of sixteen cycles at the trial input | the next decision after CLK held low 20 ns longer (22.5 ns low), or after the 16th cycle held high 20 ns longer | `pause_shift_mv` (larger magnitude), `pause_low_shift_mv`, `pause_high_shift_mv` (signed), `running_trip_mv` |

A shift is the trip point of the case less the reference trip point, so a positive shift means that the comparator then needs more input to decide 1. In the pause bench the input stays at the trial value for the whole run, and every run reads both the 16th decision and the one after the pause, so the running trip point comes from the same runs as the two paused ones.

## Finding a trip point

A trip point lies between the highest input that decided 0 and the lowest that decided 1, and the benches stop when these are 30 uV or less apart and print the midpoint (within 15 uV of the trip point). The searches are in `vigil/trip.py`.

1. A wide search within +/-30 mV on runs of two cycles, which cost about a sixth of a pause run, finds where the reference trip point is to look for.
2. Each trip point of the bench is then searched within +/-2 mV of that point. An end of the window that the search reaches is run, and a decision there on the wrong side fails the bench, so a trip point outside the window is never clipped to its edge.

Bisection alone would need about eight runs of sixteen cycles for each trip point, so the next input is placed from the latch's regeneration instead. Every run also records, for each read cycle, the time from the rising clock edge until the latch nodes XP and XN are half the supply apart. For small inputs this delay follows `delay = offset - tau ln|vin - trip|`, with tau about 48 ps at tt, 26 ps at fast and 0.2 ns at slow. The wide search fits tau and the offset to its own runs. A 0 and a 1 on either side of the trip point then give its estimate from their two delays, and two runs on the same side give it from tau alone. The next run is placed 12 uV past the estimate, on the side that closes the bracket soonest. After two runs that went against the estimate, the next one halves the open range. Only the decisions decide the answer, and the delays only choose where to look. In the sixteen samples of `make pause-spread` the pause bench closed its three trip points in five to eleven pause runs, where bisection within +/-2 mV would take about eight for each.

A run that stops with "timestep too small" is run once more with a maximum step of 0.2 ns instead of 0.5 ns, and a second stop fails the bench. Every run of a bench is listed in `trials.txt` in its run folder (schedule, input, decisions, latch delays and the maximum step), and the benches print `trials` and `retried_runs`.

## Running state

The comparator takes several cycles after the operating point to reach its running state, because the clocked tails pull the bias lines IB_PRE and IB_AUX by 1 to 2.5 mV, and these settle with a time constant of about one and a half cycles. We saw this in a copy of the pause bench's deck with 20 or 24 running cycles at one input, which saved the bias lines and the preamp outputs (by hand, on the deck of commit efd0f91).

| IB_PRE (mV) at the rising edge of cycle | 1 | 2 | 4 | 8 | 16 |
|---|---|---|---|---|---|
| tt, mismatch sample 4, 3.80 mV | 378.67 | 380.09 | 380.86 | 381.04 | 381.04 |
| slow, no mismatch, 0.066 mV | 446.37 | 447.37 | 447.57 | 447.60 | 447.58 |
| fast, no mismatch, 0 mV | 315.41 | 316.76 | 317.72 | 317.96 | 317.97 |

Without mismatch the bias lines hardly move the trip point, and at tt the preamp output 0.2 ns after the rising edge stayed within 3 uV from the second cycle on (the same hand deck at 0.044 mV). With mismatch they move it by tens of microvolts, and by 0.15 mV in tt sample 4 between the second and the sixteenth decision. The offset bench reads its second decision, and the note on the offset bench's cycle count gives its figures at 2 and 16 cycles. By the eighth cycle IB_PRE is within about 0.01 mV of its final value at all three corners, so the pause bench's sixteen cycles are in the running state.

At slow, the deck of 20 cycles at the trip point stopped with a timestep too small at 3.69 ns (node PREN) on the 0.5 ns maximum step and ran on 0.2 ns.

## Overload memory

The overload bench on commit 6b39bf9, without mismatch (`signoff sim signoff/vigil.toml overload --corner tt,slow,fast --samples 0 -j 1`, and `signoff sim signoff/vigil_crossings.toml overload --samples 0 --corner ff_cold -j 1` as in `make crossings`):

| Corner | Running trip point | after +0.3 V | after -0.3 V | after +0.6 V | after -0.6 V | overload_shift_mv | Runs |
|---|---|---|---|---|---|---|---|
| tt | 0.056 mV | +0.292 mV | -0.318 mV | -0.042 mV | -0.058 mV | 0.318 | 24 |
| slow | 0.071 mV | +0.356 mV | -0.365 mV | +0.494 mV | -0.524 mV | 0.524 | 26 |
| fast | 0.034 mV | +0.197 mV | -0.182 mV | -0.356 mV | +0.225 mV | 0.356 | 21 |
| ff 1.32 V -40 C | 0.027 mV | -0.152 mV | +0.133 mV | -0.585 mV | +0.508 mV | 0.585 | 26 |

Every corner misses the row's 0.2 mV, and the row is in `signoff/pending`. After +/-0.3 V at tt, slow and fast, and after +/-0.6 V at slow, the trip point moves the same way as the overload, so the comparator then leans toward the opposite decision. After +/-0.6 V at fast and at ff 1.32 V -40 C it moves the other way, so the comparator leans toward the overload's own sign. These are the signs that the design review found with its hand deck. That deck stopped with a timestep too small after -0.6 V at ff 1.32 V -40 C, and here no run needed the finer step at any corner (`retried_runs` 0).

## Clock pause

`make pause-spread` on commit 6b39bf9 ran the pause bench at tt on eight samples and at slow and fast on four, and its report is the note "Trip point after a clock pause, over mismatch samples". Nine of the sixteen samples exceed 0.15 mV, all through the shift after the low pause, which reaches -1.024 mV at tt, -0.880 mV at slow and -1.108 mV at fast. After the high pause the largest shift is 0.196, 0.153 and 0.327 mV. Without mismatch at tt the shifts are -0.068 mV (low) and +0.002 mV (high). The row is in `signoff/pending`.

Most low-pause shifts are negative and grow with the part's offset, as the design review expected (finding R19). After 22.5 ns with the clock low the preamp reaches its settled gain, so a latch offset of the part is referred to less input than while running. In tt sample 4 the preamp output 0.2 ns after the rising edge is about 24 mV at the running trip point (24.5 mV at 3.80 mV in the hand deck of the table above), so that part's latch needs about 24 mV at its own inputs.

## CPU time

User time under `/usr/bin/time`, with three to five such jobs sharing the machine.

| Bench | Runs | CPU |
|---|---|---|
| overload, tt without mismatch | one (commit 766f3cf, the same runs as on 6b39bf9) | 164 s |
| overload, tt, slow and fast without mismatch | three | 588 s |
| overload, ff 1.32 V -40 C | one | 217 s |
| pause, tt without mismatch | one (commit 62bf90c) | 153 s |
| pause, tt, four samples | four (commit efd0f91, the same runs as on 6b39bf9) | 1023 s, 256 s a sample |
| pause with `--at running=8`, tt, four samples | four (commit 16466b4) | 591 s, 148 s a sample |

A pause run of sixteen cycles costs about 21 s, a run of the overload bench's five cycles about 6 s, and a wide-search run of two cycles about 3.5 s at tt. A mismatch sample of the pause bench takes 13 to 20 runs, six to ten of them in the wide search. In CI the two rows add 3 overload runs and 12 pause runs, about 10 and 50 CPU-minutes.

With eight running cycles instead of sixteen (`--at running=8`), the same samples gave the same shifts within the search's resolution, at most 17 uV apart against 30 uV for a difference of two trip points, for 58 % of the CPU at tt. The slow and fast samples took 1393 s of CPU for the eight (`signoff sim signoff/vigil.toml pause --corner slow,fast --samples 4 -j 3 --at running=8`, commit 16466b4).

| Sample | Running trip, 16 / 8 cycles | Low pause shift, 16 / 8 | High pause shift, 16 / 8 |
|---|---|---|---|
| tt 1 | 0.0149 / 0.0036 mV | -0.0024 / +0.0038 mV | -0.0888 / -0.0788 mV |
| tt 2 | 2.2301 / 2.2156 mV | -0.1169 / -0.1033 mV | +0.0157 / +0.0328 mV |
| tt 3 | -3.7516 / -3.7504 mV | +0.0737 / +0.0694 mV | +0.0894 / +0.0881 mV |
| tt 4 | 3.7595 / 3.7511 mV | -1.0244 / -1.0164 mV | -0.1963 / -0.1898 mV |
| slow 1 | -1.0879 / -1.0893 mV | +0.1513 / +0.1531 mV | -0.0486 / -0.0477 mV |
| slow 2 | 2.3284 / 2.3285 mV | -0.1811 / -0.1812 mV | +0.0095 / +0.0095 mV |
| slow 3 | -3.1923 / -3.1925 mV | -0.0020 / -0.0033 mV | +0.0685 / +0.0698 mV |
| slow 4 | 1.0234 / 1.0127 mV | -0.8802 / -0.8705 mV | -0.1534 / -0.1399 mV |
| fast 1 | 1.6108 / 1.6247 mV | -0.1323 / -0.1429 mV | -0.1332 / -0.1484 mV |
| fast 2 | 1.6967 / 1.6967 mV | -0.0323 / -0.0321 mV | +0.0441 / +0.0446 mV |
| fast 3 | -4.4514 / -4.4495 mV | +0.1194 / +0.1185 mV | +0.0942 / +0.0929 mV |
| fast 4 | 7.2830 / 7.2700 mV | -1.1084 / -1.0993 mV | -0.3269 / -0.3205 mV |

The sixteen-cycle figures come from `make pause-spread` (tt samples 1 to 4 gave the same figures in the four-sample run above). CI keeps sixteen cycles, which the design review asked for. Eight would bring the pause row's CI cost from about 50 to about 33 CPU-minutes.

## On the preamp that settles within its window

The figures above are of the front end before its loads were cut. On the circuits of commit 074f6b5, in the clean-clone run of commit be3a05e, the overload bench gave 0.069, 0.130 and 0.045 mV at tt, slow and fast and the pause bench 0.012 to 0.062 mV over its twelve samples; `make pause-spread` on commit a6eb826 gave at most 0.087 mV over sixteen samples (tt sample 8, held low), and the report Trip point after a clock pause, over mismatch samples, holds every sample. The note on the memory of the front end gives the attempts.
