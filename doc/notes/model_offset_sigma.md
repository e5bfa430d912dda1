# Untrimmed offset sigma of the model at every corner

The model draws its untrimmed offset with a sigma that the offset sweep derives from device mismatch (the sweep report "Untrimmed offset of the model"). The design review (finding R20) found that this figure had been compared with the transistors only at tt and on the schematic core. `make offset-sigma` now makes the comparison on the drawn core at tt, slow and fast, with 32 mismatch samples a corner, and writes the report "Untrimmed offset sigma: model against the drawn core".

Attempts on the 20 % bound, each below: (1) the derivation redone at each corner's own conditions with the simulated latch weights (section Fix), (2) each sample split into its front end and its latch (section The parts checked one at a time), and, after the rerun on the new front end, (3) 96 parts a corner instead of 32 (section More samples of the same core).

## What failed

The offset bench gave these figures over 32 samples on the drawn core (`signoff sim signoff/vigil.toml offset --corner tt,slow,fast --samples 32 -j 2 --out build/offset_sigma/run`, commit fb82fe4). The old derivation is the sweep code of the same commit, run on the model bench's parameters of the same front end (`signoff sim signoff/vigil.toml model --corner tt,slow,fast --samples 0 -j 2 --out build/offset_sigma/model`).

| Corner | Transistors, 32 samples (mV) | 95 % interval (mV) | Old derivation (mV) | Ratio |
|---|---|---|---|---|
| tt | 2.57 | 2.06 to 3.42 | 2.90 | 1.13 |
| slow | 2.04 | 1.63 to 2.71 | 2.69 | 1.32 |
| fast | 3.86 | 3.09 to 5.13 | 3.17 | 0.82 |

The old derivation's latch part (input pair and both cross pairs) was 1.88, 1.56 and 2.26 mV at tt, slow and fast. It came within 20 % of the plain figure at tt and fast only by chance, as the split below shows. The 32 parts are the same at every corner, and their trip points at fast follow those at tt closely (slope 1.42, correlation 0.95). The offset at fast is therefore the same mismatch weighed more heavily, not a new source.

## Cause

The old derivation ran its kit runs and its operating point only at tt and let them serve every corner. It referred the latch input pair through `decision_gain` and gave the two cross-coupled pairs a reasoned weight of 0.35 against the input pair. It also placed each device of the core as one instance, where the layout draws most of them as single-finger instances, each with its own width and length errors.

The weights of the latch pairs were simulated on the extracted core at each corner (a DC source in series with the gates of each side of a pair, +/-10 mV, and the offset bench's bisection each way). The input pair's weight agrees with one over `decision_gain` within 5 % at every corner. The NMOS cross pair's weight is not a fixed fraction of it:

| Corner | Input pair | NMOS cross pair | PMOS cross pair | 1 / decision_gain |
|---|---|---|---|---|
| tt | 0.212 | 0.141 | 0.018 | 0.209 |
| slow | 0.173 | 0.073 | 0.003 | 0.173 |
| fast | 0.264 | 0.238 | 0.049 | 0.251 |

The NMOS cross pair is worth 0.67 of the input pair at tt, 0.42 at slow and 0.90 at fast, against the reasoned 0.35. At fast the cross pair (10.9 mV at its gates) becomes the largest part of the budget, which is what the old derivation missed there.

## Fix

The derivation in vigil/sweeps.py now does the following at each corner:

- runs the operating point, the pairs and the load resistors at the corner's own process, temperature and supply, read from the model bench's header of that corner,
- places each pair of the core as the extracted netlist of the model run has it (for example the main pair as eight instances of 5/0.5 a side), and checks that the instances add up to the schematic's device,
- weights the three latch pairs by their simulated weights instead of `decision_gain` and the reasoned 0.35.

The latch's bias for its kit runs is still reasoned, and the PMOS cross pair's gate sits 0.65 V below the corner's supply. For these small devices the threshold term is most of the gate figure, so the bias matters little. The derivation has no factor fitted to the transistors.

`make offset-sigma OFFSET_SIGMA_RUN=keep` on commit e73cb86 then gave the table below, and the same target on commit 5cbb0bd, which wrote the committed report, gave the same figures.

| Corner | Transistors (mV) | New derivation (mV) | Ratio | Result |
|---|---|---|---|---|
| tt | 2.57 | 3.10 | 1.21 | miss |
| slow | 2.04 | 2.57 | 1.26 | miss |
| fast | 3.86 | 4.04 | 1.05 | pass |

## The parts checked one at a time

The 32 samples leave the transistors' sigma uncertain by about 12 % (one sigma), so we split each sample into its front end and its latch. `benches/front_end_null.py` places the four leaves first, as the offset bench does, so sample k draws the same parts as the offset bench's sample k. A servo on the inputs then holds the preamp outputs equal with the clock low, which gives the front end's offset without the latch in one operating point a sample. We ran it on the header and cells of the offset run for seeds 1 to 200 at each corner (`python3 benches/front_end_null.py build/offset_sigma/run CORNER 1 200 2`, commit 80c9965). The trip point less the front end's null, over the 32 samples of the offset run, is the latch's part.

| Corner | Front end, 200 samples (mV) | Model's front-end part (mV) | Latch part, 32 samples (mV) | Model's latch part (mV) |
|---|---|---|---|---|
| tt | 2.06 | 2.19 | 2.43 | 2.20 |
| slow | 1.98 | 2.09 | 1.69 | 1.49 |
| fast | 2.21 | 2.35 | 3.71 | 3.29 |

The model's front-end part (followers, their current sources, main and auxiliary pairs, bleed sources and loads) is 6 % above the front end's own spread at every corner, and its latch part is 9 to 12 % below the latch part of the 32 samples, which are the same parts at every corner and so count as one draw. Neither part is off by more than its sampling leaves open.

The 32 samples are low at tt and slow for two reasons. Their front end spreads by 1.73 mV at tt against 2.06 mV over 200 samples, and in these 32 parts the front end and the latch happen to lean against each other (correlation -0.27 at tt, -0.33 at slow, -0.15 at fast), although they are drawn from different devices. Adding the front end's variance over 200 samples to the latch part's over 32 gives 3.19, 2.61 and 4.32 mV at tt, slow and fast, and the model's sigma is 0.97, 0.99 and 0.94 of these. The old derivation was 0.91, 1.03 and 0.73 of them, and its latch part 0.77, 0.92 and 0.61 of the latch part of the samples.

So the plain comparison of the report still misses at tt and slow, and we did not move the model towards it. `make offset-sigma` now runs the nulls too (200 a corner after the offset run) and gives the split estimate beside the plain comparison, which alone decides its pass or miss. A comparison that sets the model against the split estimate, or one with more transient samples, would settle it. With 96 samples a corner the plain figure would keep about 7 % of sampling error, at about 300 CPU-minutes.

## Systematic offset

The mean of the 32 samples is 0.29 +/- 0.45, 0.32 +/- 0.36 and 0.20 +/- 0.68 mV at tt, slow and fast (standard error). Without mismatch the offset bench gives 0.044, 0.073 and 0.044 mV, and the model's `vos_v` is 0.059, 0.059 and 0.020 mV. The means agree with both within their standard error, and the drawn core's own systematic offset is too small to show in the sigma.

## Runs

| Run | CPU time |
|---|---|
| offset bench, 32 samples at tt, slow and fast (commit fb82fe4) | 102.9 min (user 6102 s, system 72 s) |
| `make offset-sigma OFFSET_SIGMA_RUN=keep`: model bench at three corners, latch weights and kit runs (commit e73cb86) | 31.7 min |
| front-end nulls, 600 operating points (commit 80c9965) | about 16 min (7.9 min on two jobs) |
| old derivation on the same model run (kit runs only) | 0.3 min |
| `make sweep-offset SWEEP_JOBS=2`, which wrote the sweep report (commit 5cbb0bd) | 30.9 min |
| `make offset-sigma OFFSET_SIGMA_RUN=keep`, which wrote the comparison report (commit 5cbb0bd) | 31.2 min |

The offset run was made before the derivation changed. Between its commit and the report's only the sweep code, its tests, the report writer, the null script and the Makefile differ, so the transistors' figures stand. The calibration sweep now derives its sigma in the same way, so `make sweeps` runs the latch weights twice (about 20 CPU-minutes each). Its report, "Calibration sweep on the model", has not been regenerated.

## On the preamp that settles within its window

The preamp's loads were cut to 0.4 of their resistance and the bias lines decoupled (the note on the memory of the front end), so the front end's gain fell from about 5.9 to 3.2 at tt and the latch's offset reaches the input through less gain. `make offset-sigma OFFSET_SIGMA_JOBS=3` on a checkout of commit a6eb826 ran the offset bench with 32 samples a corner; its null step stopped at slow sample 139, whose operating point failed every stepping method, and `benches/front_end_null.py` now retries such a sample with ngspice's default steps (commit 97c2b65, which solved it in one second). The nulls were then run again by the target's own command and `make offset-sigma OFFSET_SIGMA_JOBS=3 OFFSET_SIGMA_RUN=keep` on commit 61a22ec wrote the committed report:

| Corner | Transistors, 32 samples (mV) | Model (mV) | Ratio | Front end, 200 nulls (mV) | Model's front-end part (mV) | Latch part, 32 samples (mV) | Model's latch part (mV) | Model / split estimate |
|---|---|---|---|---|---|---|---|---|
| tt | 3.23 | 4.07 | 1.26 | 2.18 | 2.21 | 3.11 | 3.42 | 1.07 |
| slow | 2.51 | 3.15 | 1.25 | 2.06 | 2.10 | 2.01 | 2.35 | 1.10 |
| fast | 4.69 | 5.55 | 1.18 | 2.38 | 2.37 | 4.80 | 5.02 | 1.04 |

The model's front-end and latch parts are the root sum of squares of the report's budget rows (followers, their current sources, main and auxiliary pairs, bleed sources and loads; the three latch pairs). The plain comparison misses 20 % at tt and slow again, by about as much as before. The front end agrees within 2 % at every corner. The latch part of the 32 samples lies 4 to 15 % under the model's, and in these parts the front end and the latch again lean against each other (correlation -0.30, -0.23 and -0.29), although they are drawn from different devices. The plain figure lies 12 to 15 % under the split estimate, which takes the front end over 200 nulls and adds the two parts as independent.

### More samples of the same core

To see whether the 32 parts are a low draw, the offset bench ran 64 more parts a corner on the same checkout of 61a22ec, drawn with signoff's second seed (`signoff sim signoff/vigil.toml offset --corner tt,slow,fast --samples 64 --seed 1 -j 7 --out build/sigma_seed1`, ngspice seeds 10001 to 10064), and `benches/front_end_null.py build/offset_sigma/run CORNER 10001 10064 8` gave their nulls with the same seeds. The pooling below was computed by a short script outside the repository from the bench outputs (offset_mv of each sample folder and the null lines); `make offset-sigma` does not make it.

| Corner | Transistors, 96 samples (mV) | 64 new samples alone (mV) | Model (mV) | Model / 96 samples | Front end, 264 nulls (mV) | Latch part, 96 samples (mV) | Model's latch part (mV) | Correlation, 96 samples |
|---|---|---|---|---|---|---|---|---|
| tt | 4.14 | 4.56 | 4.07 | 0.98 | 2.22 | 3.41 | 3.42 | 0.03 |
| slow | 3.25 | 3.57 | 3.15 | 0.97 | 2.11 | 2.35 | 2.35 | 0.04 |
| fast | 5.64 | 6.10 | 5.55 | 0.98 | 2.40 | 5.00 | 5.02 | 0.04 |

Over 96 parts the model is within 3 % of the drawn core at every corner, its front-end and latch parts agree with the parts of the samples within 2 %, and the two parts no longer correlate. The first 32 parts were a low draw, low at every corner because they are the same parts. With 96 samples the 95 % interval of the transistors' sigma is about -12 % to +17 % of the figure, so the agreement is also well inside what the sampling leaves open. The 32-sample comparison of `make offset-sigma` is the check that the design review asked for, and it stays in `signoff/pending` as missed at tt and slow (1.26 and 1.25), with this comparison beside it. The model was not changed.

Runs, on a checkout of 61a22ec while other jobs shared the machine: the 64-sample offset run (192 runs, about 20 minutes on seven jobs) and 192 nulls (about a minute on eight jobs).
