# Repairs to the decision, core, controller and reset benches

The decision bench and the core bench find the comparator's trip point by bisection and then alternate the input by 0.6 mV either side of it every cycle, so every evaluation flips both outputs and each rising clock edge gives one delay. The controller bench runs the self-checking testbench of `vigil_cal` around the real-number model, and the reset test reads every output bit of `vigil_cal` for X and Z around reset. The design review (Review of the built specification, finding R17) found ways in which these benches measured less than they claimed or could pass on nothing. This note gives each one, the repair and the run that showed it.

## Decision time of both outputs

The SR stage moves one output first and the other one gate later, and which one leads depends on the sign of the decision. Both benches timed OUTP alone, so on the cycles where OUTN is the later output the decision counted as complete before it was. Both decks now save OUTN as well, and every timed edge takes the later of the two crossings through half the supply. The benches also fail when OUTP and OUTN read the same level before the falling edge, and they print each output's own worst delay (`decision_outp_ns`, `decision_outn_ns`) beside `decision_ns`.

In the runs below the later output follows the first by about 110 ps at tt and 190 ps at slow. Because the input alternates, OUTP is the later output on every second cycle, so the old figure already held one of the two late edges. At tt and slow it was also the slower one, so `decision_ns` equals OUTP's own figure within 0.1 ps. At ss devices with bcs rppd and MIM (`signoff sim signoff/vigil_crossings.toml decision --corner ss_bcs --samples 0`) OUTN's late edge is the slower one, 1.428 ns against 1.424 ns for OUTP.

## Applied overdrive

Both benches took the overdrive from the deck's parameter. They now read INP minus INN from the saved inputs 0.1 ns before every timed rising edge, subtract the trip point, and fail unless every magnitude lies within 5 % of 0.6 mV (0.57 to 0.63 mV). The last bisection interval is about 29 uV, so the trip point itself is known to about 15 uV, well inside that band. The runs print the smallest and largest magnitude as `overdrive_low_mv` and `overdrive_high_mv`.

## Span of the trip search

The decision bench searched within +/-10 mV, and at a corner outside the sign-off set the trip point lay beyond that, so the bench failed with no output crossing. It now searches within +/-60 mV, as the core bench does. To keep its resolution it takes 12 halvings instead of 9, which leaves a last interval of 29 uV (39 uV before) for three more short runs. A trip point outside the span still fails the search.

## Parameters of the controller bench

The controller bench ran the model on typed figures (preamp gain 4.0, noise 0.18 mV), while the model bench measures 6.74, 8.63 and 5.15 for the preamp gain and 0.212, 0.176 and 0.250 mV for the noise at tt, slow and fast. `make logic-params` now runs the model bench at the three corners on the drawn core and writes one parameter file a corner into tests/cases/logic (`tt_params.txt`, `slow_params.txt`, `fast_params.txt`). The writer, `vigil/logic_params.py`, finds and checks the model bench's files with the same reader as the sweeps, fails on a run of the core's schematic, and starts each file with a line that names the make target, the `signoff sim` command and the commit it ran on. The controller bench runs its testbench on each file and prints the total `failures` over the three, with `failures_CORNER` and `checks_CORNER` for each.

| Parameter | tt | slow | fast | typed figures |
|---|---|---|---|---|
| vos_v | 0.059 mV | 0.020 mV | 0.059 mV | 0 |
| lsb_v | -0.482 mV | -0.497 mV | -0.455 mV | 0.481 mV |
| dac_weight_half | 0.485 | 0.490 | 0.484 | 0.485 |
| gm_ratio | 0.551 | 0.524 | 0.578 | -0.5 |
| vc_v | 0.197 V | 0.151 V | 0.242 V | 0.12 V |
| follower_gain | 0.969 | 0.957 | 0.972 | 0.85 |
| preamp_gain | 6.74 | 8.63 | 5.15 | 4.0 |
| decision_gain | 5.40 | 6.50 | 4.50 | 3.4 |
| noise_v | 0.212 mV | 0.176 mV | 0.250 mV | 0.18 mV |
| t0_ns | 0.470 | 0.686 | 0.351 | 0.3 |
| tau_ns | 0.044 | 0.116 | 0.024 | 0.09 |
| vswing_v | 1.2 V | 1.08 V | 1.32 V | 0.6 V |

The model bench gives lsb_v and gm_ratio the opposite signs to the typed figures. Only their product sets the direction of the trim, and it is negative in both. The typed figures stay in `tests/cases/logic/typical_params.txt`, because `make sweeps SWEEP_SOURCE=case` runs the sweeps on them and the tests of the sweeps' parameter reader use them.

## Runs that checked nothing

The controller bench and the reset test read their count lines, but a run that printed `checks = 0` or `reads = 0` passed with no failures. Both now fail when that count is zero, missing or garbled, and the controller bench also fails when it reports more failures than checks. The reset test now prints its `reads` as well.

## Runs

Every figure is without mismatch, on the extracted core with the other leaves from their schematics. The decision runs came from `signoff sim signoff/vigil.toml decision --corner tt,slow --samples 0 -j 2`, the core run from `signoff sim signoff/vigil_core.toml core --corner tt` and the controller bench from `signoff sim signoff/vigil.toml logic reset --corner tt -j 1`, all on commit c452134. The ss run and the reset test's count of reads (`make reset-test`) are from commit a66a8c8, which changes only the reset test's printout. The last clean-clone sign-off run gave 1.411 ns for the decision bench and 1.408 ns for the core bench at slow, and 0.499 and 0.498 ns at fast. Its figures at tt are not recorded, and the note on the mirrored latch gives 0.74 ns for the core bench there. At slow the new figure is 2 ps above that run's. OUTP's own late edge is the worst there, so the difference comes from the new trip search and not from OUTN.

| Figure | tt | slow | ss with bcs rppd and MIM |
|---|---|---|---|
| decision bench, decision_ns | 0.740 ns | 1.413 ns | 1.428 ns |
| decision bench, OUTP alone | 0.740 ns | 1.413 ns | 1.424 ns |
| decision bench, OUTN alone | 0.740 ns | 1.399 ns | 1.428 ns |
| decision bench, applied overdrive | 0.599 to 0.601 mV | 0.598 to 0.602 mV | 0.598 to 0.602 mV |
| decision bench, trip point | -0.073 mV | -0.103 mV | -0.044 mV |
| decision bench, wrong decisions | 0 | 0 | 0 |
| core bench, decision_ns | 0.736 ns | | |
| core bench, applied overdrive | 0.599 to 0.601 mV | | |

The controller bench made 3426 checks on each corner's file with no failure. With the planted fault of the sign-1 tie applied to a copy of the controller, the bench's own run by hand counted 8 failures on each file, 24 in all. The reset test made 1426 reads and found no unknown output.

## Decisions that do not complete

With the preamp of lower gain (the note on the memory of the front end), the planted layout fault that lengthens the latch's XP and XN spines made the core bench stop at slow instead of failing its row. The first clean-clone run of commit b238cbb stopped with no output crossing within half a period, and after that repair it stopped because OUTP and OUTN agreed at a read, so signoff saw no value and the fault check failed. The latch with the fault had simply not decided within the evaluation at some edges. The decision figures now count such an edge (no crossing within half a period, or both outputs at one level at the read) as half a period in `decision_ns`, which is a lower bound on its delay, and as a wrong decision, and print their number as `late_decisions`. A run in which the outputs agree at every read still stops the bench, because that is a broken deck rather than a slow latch. Tests in tests/test_measure.py cover a late edge and a stuck read at the first and at a later timed edge.

In the clean-clone run of commit acf4f62 the fault check of `signoff run signoff/vigil_core.toml` then gave the faulted core 1.278, 2.5 and 0.841 ns at tt, slow and fast, with ten late decisions at slow and none elsewhere, so the row went from pass to fail. The core without the fault gave 1.521 ns at slow in the same run.
