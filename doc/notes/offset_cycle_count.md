# The offset bench's cycle count

The offset bench finds the untrimmed trip point by bisection on short transients at a still input and reads the second decision of each, 7.5 ns after the operating point. The first decision starts from the latch state of the operating point, so it is never read. The design review (Review of the reset preamp, finding R19) asked whether the second decision is already the running one. The number of cycles is now a parameter of the deck (`cycles` of `deck()` in `benches/offset.py`, 2 by default), and `signoff sim ... offset --at cycles=16` runs the bench at another count. CI still runs 2.

## What we found

The trip point moves between the second and the sixteenth decision by up to 0.15 mV in the four CI samples at tt, so the second decision is not yet the running one. Without mismatch the two agree.

| tt | 2 cycles | 16 cycles | 16 less 2 | Running trip point of the pause bench (16 cycles) |
|---|---|---|---|---|
| no mismatch | 0.0439 mV | 0.0439 mV | 0 | 0.0570 mV |
| sample 1 | 0.0732 mV | 0.0146 mV | -0.059 mV | 0.0149 mV |
| sample 2 | 2.2119 mV | 2.2119 mV | 0 | 2.2301 mV |
| sample 3 | -3.7940 mV | -3.7354 mV | +0.059 mV | -3.7516 mV |
| sample 4 | 3.9111 mV | 3.7647 mV | -0.146 mV | 3.7595 mV |

The offset bench's bisection ends on a 29 uV interval, so each figure is within 15 uV of its trip point and the differences above are two and five intervals. The pause bench finds its running trip point to within 15 uV by another search (the note on the trip point after an overload or a clock pause), and it agrees with the offset bench at 16 cycles within 18 uV.

## Cause

The clocked tails pull the bias lines IB_PRE and IB_AUX by 1 to 2.5 mV from their operating point, and the lines settle with a time constant of about one and a half cycles, within 0.01 mV by the eighth cycle at tt, slow and fast (the table in the note on the trip point after an overload or a clock pause). Without mismatch this hardly moves the trip point. With mismatch the tails' current sets how the pairs' offsets and the latch's own offset reach the input, so a part's trip point follows the bias lines until they settle.

## Cost, and what was not changed

At tt without mismatch the bench takes 48 s of CPU at 2 cycles and 288 s at 16, and with mismatch 62 s and 333 s a run (user time of the runs below over their run count). The offset bench runs eleven times in CI (three corners without mismatch and eight tt samples), and the drift bench's four runs use the same deck for every decision. Reading the sixteenth decision in both would add about 100 CPU-minutes to CI, and reading the eighth about half of that, against the 45 that CI has left. The count used in CI is left at 2 until that is decided.

The figures most affected are the untrimmed sigma, whose samples move by tenths of a millivolt against a sigma of about 3 mV, and the drift with the code frozen, whose worst figure (1.39 mV against 1.5 mV) has less margin than the shift. The systematic offset is measured without mismatch and does not move.

## Runs

- `signoff sim signoff/vigil.toml offset --corner tt --samples 4` (2 cycles, 310 s of CPU for its five runs) and the same with `-j 1 --at cycles=16` (1666 s), on commit 16466b4.
- `signoff sim signoff/vigil.toml offset --corner tt --samples 0`, with and without `--at cycles=16`, on commits fb82fe4 and 6b2da5d (the bench's figure path is the same on both).
- `signoff sim signoff/vigil.toml pause --corner tt --samples 4 -j 2` on commit efd0f91 for the pause bench's running trip points, and `--samples 0` on commit 62bf90c for the one without mismatch.

## On the preamp that settles within its window

The same comparison on commit a6eb826, whose preamp settles with about 0.5 ns and whose tail bias lines carry MOS capacitors (the note on the memory of the front end), meets the project's aim of 0.05 mV:

| tt | 2 cycles | 16 cycles | 16 less 2 |
|---|---|---|---|
| no mismatch | 0.0146 mV | 0.0146 mV | 0 |
| sample 1 | -1.0400 mV | -1.0400 mV | 0 |
| sample 2 | 4.5557 mV | 4.5557 mV | 0 |
| sample 3 | -2.6807 mV | -2.6514 mV | +0.029 mV |
| sample 4 | -2.4756 mV | -2.4756 mV | 0 |

The one difference is a single interval of the bisection (29 uV). The pause bench's running trip points in the clean-clone run of be3a05e, which has the same circuits, agree with the 2-cycle figures within 13 uV (-1.0337, 4.5500, -2.6680 and -2.4712 mV for samples 1 to 4). CI keeps 2 cycles, since the second decision is now the running one within the bench's resolution.

Runs: `signoff sim signoff/vigil.toml offset --corner tt --samples 4 -j 1 --out build/cycles/c2` and the same with `-j 2 --at cycles=16 --out build/cycles/c16`, on a checkout of a6eb826 without changes, while other jobs shared the machine.
