# CI time

## What failed

A clean clone of the first cut needed 280 CPU-minutes for `.ci/run` (36 minutes on eight cores), about 140 minutes on the two cores that CI may get against its 120. By bench, summed over every run: chain 148 min (12 runs), trim 62 (12), offset 25 (11), drift 24 (4), noise 17 (3), decision 3 and kickback 1.5.

## Where the time went

Each heavy bench was run once at tt with `--samples 0` under `/usr/bin/time -v` (`signoff sim signoff/vigil.toml BENCH --corner tt --samples 0`, pinned to one core, three such runs at once on a busy machine). The user times were chain 683 s, trim 210 s, offset 104 s and drift 304 s.

| Bench | Finding |
|---|---|
| chain | 61,777 time points at 11 ms each. The 12 us with CLK still took 12,064 points (a fifth of the run) because the 1 ns maximum step bounded every one of them. The 257 clock cycles took 194 points each, 50 in the first 250 ps after each clock edge (steps near 5 ps while the latch regenerates) and as many after the falling edge. |
| chain, DAC | A 300 ns run from the operating point took 2.57 ms a Newton iteration with the whole chain and 0.70 ms with the DAC replaced by resistors and current sources (a measurement only). The DAC's 342 of the cells' 417 MOS devices cost 73 % of every point. Device evaluation is 93 % of the analysis time, so the matrix solver makes no difference. |
| trim | All 255 operating points failed their direct solution (up to 100 iterations) and then went through dynamic gmin stepping, 0.83 s a code. |
| offset, drift | Each bisection point was a transient of three evaluations with the 50 ps output step as its maximum step (835 points). |

## Fix

Coverage is kept in every case: the same corners, samples, codes and checked cycles, and every settling time still measured.

| Bench | Change | CPU at tt, before and after |
|---|---|---|
| chain | The first mismatch sample of each corner (and a run without mismatch) keeps the full power-up and prints `bias_settle_us`. The other samples start from the operating point with reset held and the bias settled, and the clock starts after 0.1 us. That run fails when ngspice falls back to a transient operating point, and prints `bias_drift_ppm`, the largest movement of any bias line over the second half of the still period or between the operating point and the clock start. The maximum step is 5 ns, which bounds only the still period. The ramps step by 0.1 mV (17 cycles each way, still crossing the trip point both ways), so the stimulus has 68 cycles with the new full-scale recovery cycles (92 before). reltol is ngspice's default 1e-3 (it was 3e-4), which gave the same decisions, trip points, code and power within 0.01 % at tt with a third fewer points. | 683 s, now 434 s from the operating point (30,980 points); 428 s a run at slow and 438 s at fast |
| trim | The direct solution is skipped (`noopiter`), so every code goes straight to the gmin stepping that each of them needed anyway. A code that fails is retried alone with ngspice's default steps and its neighbours' null as `.nodeset`. Range, step and slope agree with the old bench to five digits. Two faster starts were tried and dropped. Source stepping alone (`gminsteps=0`) took 97 s at tt, but at slow one mismatch sample ran for more than ten minutes without an end. A DC sweep of the code in quarter steps, each point starting from the last, took 364 s at tt, because 269 of its 1017 points still fell back to gmin stepping. | 210 s, now 161 s; at slow two mismatch samples took 232 s and 400 s, with the range and step of the first cut (28.74 mV, 0.325 mV) |
| offset | Two evaluations a point (the second follows a decision at the same input, as the third did) and a 0.5 ns maximum step. | 104 s, now 77 s, same trip point |
| drift | As offset, and each temperature's bisection starts within +/-4 mV (8 steps, 0.03 mV) and widens to +/-30 mV when the trip point lies outside. | 304 s, now 188 s |

The decision bench now finds its trip point first, which adds 11 short transients (99 s at tt).

The offset, drift and decision benches keep the global reltol of 1e-4. At 1e-3 the offset bench took 50 s instead of 77 s, but its trip point moved from 0.015 to 0.044 mV (one bisection step) and the decision bench's from -0.098 to -0.176 mV. The chain reads its trip points on a 0.1 mV grid, where the looser tolerance changed nothing, so only the chain takes it. A numerical error of that size (about 0.05 mV) stays small against the 0.5 mV limit of the residual offset.

## Estimate

On the schematic, with 12 chain, 12 trim, 11 offset, 4 drift and 3 decision runs and the other benches as before, `.ci/run` needs about 190 CPU-minutes: chain 90, trim 48, noise 17, offset 14, drift 13, decision 5 and the rest 3. That is well below the first cut's 280 but above the 100 that would leave room for the extracted core. The chain is nearly half of it, and three quarters of each of its points is the DAC, so the next saving is in the DAC's device count rather than in the bench.

## Trim hang at slow

The first CI run with the drawn core failed trim_range and trim_step: at slow, mismatch sample 3, the trim command had not finished after 30 minutes. Code 35 failed dynamic gmin, true gmin and source stepping, and ngspice then started its transient operating point, which did not end with the bench servo in the loop. A first fix, eight codes a deck seeded with the last null, moved the hang to sample 2. The deck now turns the transient fallback off (`optran ... 0 1u 0`, a step size of zero), so such a code fails at once, and clears the plots after each code (`destroy all`), so a failed code prints no null from the code before it. The retry then solves it alone from its neighbours' null. At slow the four samples gave the same ranges as before, with three codes retried in sample 3 (`signoff sim signoff/vigil.toml trim --corner slow`, 527 s of CPU for the four), and at tt the run takes 89 s with the same figures.

With every cut above, the DAC's stack a bit and the drawn core, `.ci/run` on a clean clone took 124.5 CPU-minutes (user 7423 s, system 47 s) and 17.9 minutes on eight cores, both sign-off runs included.

With the model bench at three corners, the controller's bench, reset test and flow, and the two new planted faults (the crossed auxiliary inputs rerun the model bench at every corner), `.ci/run` on a clean clone of commit "Datasheet wording" took 172.6 CPU-minutes (user 10279 s, system 77 s) and 26.3 minutes on eight cores. A run of the model bench takes about 1.5 CPU-minutes and one of the flow about 1.6. An earlier clean-clone run of nearly the same code as the 124.5-minute one took 161.5 CPU-minutes, so the figure moves by about a quarter between runs on this machine with what else it is doing, and the margin to 200 CPU-minutes is smaller than it looks. The next clean-clone run, after the model bench's core was driven through the shift cell and DAC, took 158.3 CPU-minutes (user 9426 s, system 73 s) and about 24 minutes.

After the preamp's reset was moved to the latch's decision, the latch redrawn as mirror halves and the noise bench's latch term fitted over about 700 decisions (0.18 CPU-seconds each, with kit capacitors for the flops' D pins in that deck), the clean-clone run of commit f9ae14d took 118.5 CPU-minutes (user 7054 s, system 56 s) and about 21 minutes on eight cores, with another job of ours on two of the cores. The noise bench takes 178 s of user time at tt.
A second clean-clone run, of commit 6737923, gave the same figures in 120.8 CPU-minutes (user 7188 s, system 60 s).
The decision-gain stand-in (the gain bench at three corners on the amended copy of the extracted core, about 0.8 CPU-minutes a corner) joined `make test` in commit 0d063b3, whose clean-clone run took 126.3 CPU-minutes (user 7513 s, system 68 s) and about 20 minutes on eight cores.

With the overload bench at three corners and the pause bench on four samples at each (16 running cycles before each pause), the clean-clone run of commit be3a05e took 173.3 CPU-minutes (user 10322 s, system 76 s) and about 31 minutes on eight cores with nothing else running, above the project's 170. From the start and end of each run folder, with eight single-threaded runs sharing eight cores, the chain took 52.8 minutes for its twelve runs, the pause bench 28.3, the trim bench 26.6, noise 9.6, offset 8.9, drift 7.5, overload 6.4, the model bench 5.9 and the decision bench 4.0. Under that load a run seems to take about half as long again as alone: the trim bench took about 130 s a sample, where the run alone at tt in the section above took 89 s on an earlier core. The decision-gain stand-in (about 3 CPU-minutes, with its own extraction) then left `make test`: it stood in for a tool item that closed when the neutralizers' tied net moved from the preamp outputs to the DAC lines, and the noise bench measures the same ratio on signoff's netlist.

The clean-clone run of commit 92cedae, without the stand-in and with the same benches, took 172.7 CPU-minutes (user 10286 s, system 74 s) and about 26 minutes on eight cores with nothing else running, so the stand-in's three minutes are within the spread between runs. That is 2.7 minutes over the project's 170 and under its 200. No further cut was made. The samples, corners and cycle counts of the pause bench, and the locked sample counts of the other rows, set most of the time; the places left to look are the pause bench's search (five runs of 21 cycles a sample) and the trim bench's 255 operating points a sample, each solved by gmin stepping from the start. The clean-clone run of commit a965dd7, with the same benches and decks, gave the same tables in 174.8 CPU-minutes (user 10414 s, system 76 s), about 26 minutes on eight cores with nothing else running. A third, of commit 34d30a1 (notes only beyond a965dd7), gave the same tables in 180.4 CPU-minutes (user 10746 s, system 76 s) and about 27 minutes, so the same code has now taken 172.7 to 180.4 CPU-minutes on this machine, over 170 in every run.

## The full-scale kickback fix

The clean-clone run of commit 87bdaa5 took 287.4 CPU-minutes (user 17121 s, system 124 s) and about 41 minutes on eight cores with nothing else running, against the project's 200. The earlier runs of that work took 264 to 279 CPU-minutes on this machine (commits 46e5a63, 3fd37ac and 2723fce), and the run that CI made of commit 2723fce took 335.2 CPU-minutes. From the start and end of each run folder of the 87bdaa5 run, with eight single-threaded runs sharing eight cores, the chain took 88 minutes for its twelve runs (two of them twice), the pause bench 51, the trim bench 49, offset 13, noise 12, the model bench 11, overload 11, drift 10 and the decision bench 6.

Two causes were measured, each by running the code of f818403 (before the fix, last clean-clone run 180.4 CPU-minutes) and of the fix side by side at tt without mismatch, `signoff sim signoff/vigil.toml BENCH --corner tt --samples 0`, user seconds:

| Bench | f818403 now | the fix now (a working copy with M42 between EQN and the pull-downs) | f818403 as recorded above |
|---|---|---|---|
| trim | 164 | 199 | 89 |
| offset | 88 | 95 | 77 |
| pause, tt samples 1 and 2 | 490 | 544 | |

The machine ran the same code of f818403 between 1.1 and 1.8 times slower than when the figures above were recorded, and the fix adds 8 to 21 % on top. In the trim bench each code's operating point now needs about 326 Newton iterations instead of 212, because the diode M16 at the foot of the VCAS stack slows gmin stepping (with a resistor in its place a copy needed 214; gmin, rshunt and nodeset options did not help). The chain took 450 s at tt against 421 s, and its retry on a 1 ns step added one run at slow sample 3 and one at fast sample 4. The kickback bench's seven levels add about 0.6 CPU-minutes a corner. No cut was made in this work; the time stays over the project's 200 CPU-minutes and is an open item. A second clean-clone run, of commit ec1295d (documents only beyond 87bdaa5), gave the same tables in 325.7 CPU-minutes (user 19406 s, system 136 s) and about 47 minutes on eight cores with nothing else running, so the same code has taken 287 to 326 CPU-minutes here. The load of eight runs at once does not explain it: the offset bench at tt without mismatch (`signoff sim signoff/vigil.toml offset --corner tt --samples 0`, commit c4f7605) took 77.5 s of user time alone, 77 to 85 s as one of four at once and 67 to 82 s as one of eight. So a machine with two cores would need about half the CPU figure, 145 to 165 minutes, past CI's 120. No run on two cores was made, and no cut that saves that much without fewer samples, corners or cycles was found in this work.

## The equalizer's resistors and the overload step

The clean-clone run of commit 2cf05cb took 346.0 CPU-minutes (user 20613 s, system 149 s), against 322.0 for 260cac3. Two parts are new. `make kickback-corners` runs the kickback bench at ten more corners, about 86 s each (14.4 minutes from the start and end of its run folders). The overload bench on its 50 ps step took 13.3 minutes for its three runs, against 11 on the 0.5 ns step; the step costs about 1.5 times the time of a transient, and each run now needs 19 to 23 trials. The run shared the machine for most of its 66 minutes with `make crossings` (four jobs) and thirteen kickback decks run by hand, so its wall time and the bench sums from its run folders (chain 143, trim 73, pause 61 minutes) are not comparable with the earlier runs; the chain needed no retry. A second clean-clone run, of commit 18a7dfe (documents only beyond 2cf05cb), with nothing else running, gave the same tables in 334.4 CPU-minutes (user 19927 s, system 137 s) and 55 minutes on eight cores. The time stays over the project's 200 CPU-minutes and is an open item, and the same cuts are still the places to look: the trim bench's operating points with M16, the chain's samples that start from the operating point, and the pause bench's search.
