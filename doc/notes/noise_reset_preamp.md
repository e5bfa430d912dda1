# Noise of a reset preamp

The preamp does not run at its settled gain. The equalizer shorts its outputs once the latch has decided and opens them again 0.6 to 0.9 ns after the falling clock edge, so the preamp starts each low phase from zero and has amplified for about 1.8 to 2.1 ns when the latch fires. The noise bench used to refer every part to the input through the DC gain of `.noise`. That is right only when the preamp has settled by the decision, so the bench now measures the gain that the front end has reached there and refers every part through it.

## The estimate

Take the preamp as one pole with DC gain A and time constant tau, released from zero and read x = t / tau later. An input step u gives

    v_signal = A u (1 - e^-x)

A white noise source inside the stage (or at its input, which the pole filters the same way) has a stationary output variance s^2, which is what `.noise` integrates. From zero it builds up as

    var(t) = s^2 (1 - e^-2x)

because the impulse response e^-t/tau squared and integrated from 0 to t gives tau / 2 (1 - e^-2x). Referred to the input,

    sigma_in(x) = s sqrt(1 - e^-2x) / (A (1 - e^-x)) = (s / A) sqrt((1 + e^-x) / (1 - e^-x))

With g = 1 - e^-x, the gain at the decision over the settled gain, the bracket is (2 - g) / g. Every front-end part from `.noise` over the DC gain is therefore multiplied by

    sqrt((2 - g) / g)

which is 1 for g = 1, 1.25 for g = 0.8 and 1.88 for g = 0.44. The latch sees the preamp's output at the decision, so its own input-referred noise is divided by the gain at the decision instead of the settled gain.

As a check, the bench test `test_reset_noise_grows_as_the_single_pole_says` (tests/test_measure.py) runs 20,000 seeded paths of a discrete single pole with white noise from zero for two time constants. Their variance comes out within 3 % of 1 - e^-4, and their input-referred sigma within 2 % of sqrt((2 - g) / g). Before the equalizer was changed, the design review found 2.86 at tt 0.2 ns after the edge against 6.51 settled (g = 0.44), which gives 1.88, the factor of about 1.9 that it estimated for the front end there.

## How the bench measures it

`benches/noise.py` makes these runs, each at the corner it is run at:

| Run | What it gives |
|---|---|
| `.noise` of the front end (shift cell, core, DAC and bias, clock low), differential output at the preamp outputs `xcore.prep` and `xcore.pren` | each group's output rms, the DC gain (`front_end_gain`) |
| trip point by bisection on the offset bench's deck, +/-16 mV in 6 steps (0.5 mV), widened to +/-30 mV if it lies outside | `gain_trip_point_mv` |
| transient of `vigil_comp` with the inputs through 2 kohm alternating +/-2 mV about the trip point, changing at each falling edge, clock through a kit buffer, kit flops on the outputs; PREP - PREN read 0.2 ns after each of six rising edges after two warm-up cycles | `decision_gain` |
| the same deck with the clock held low and each level held for four periods, read at the same point of the last period | `settled_gain` |
| the latch alone (its schematic) with seeded noise at both inputs, a pilot of 96 decisions and then 600 more | the latch's input sigma (`latch_input_sigma_mv`), its standard error and offset |

The preamp output names are the same in the schematic core (the net between `x1` and `x2` of `vigil_core`) and in the extracted core (the labels PREP and PREN), so the bench reads `xdut.xcore.prep` either way. Each gain is the mean over neighbouring reads of the change of the output over the change of the input, so the offset drops out. The measurement fails when a rising edge is missing or extra near its expected time, when the input does not alternate, when the gain is not positive, or when the reads disagree by more than 10 % of their mean. The still run should give the `.noise` DC gain, and at tt it gave 6.5304 against 6.5316.

The bench prints `noise_mv`, the root sum of squares of the referred parts (`part_*_mv`), and beside it `noise_dc_gain_mv`, every part over the DC gain as before. The growth factor is printed as `front_end_growth`. A gain at the decision above the settled gain, which the reads show at tt (6.66 against 6.53), is taken as g = 1, and one more than 10 % above it fails.

### Latch term

The latch alone is driven through 2.7 kohm (the preamp's output resistance) from two PWL sources, each carrying the cycle's level and the seeded noise of one input device. The noise samples are drawn with numpy from the run's seed, every 50 ps in a window from 0.3 ns before to 1.2 ns after each rising edge, with sigma equal to the device's `.noise` density over the root of twice the step. Outside the window the latch is precharged or has decided, so the noise there would only cost time points. The kit flops on the SR stage's outputs are replaced by their D-pin capacitance (1.55 fF), because they took two thirds of every time point and are loaded only after the decision.

The inputs alternate in sign every cycle. The pilot spreads them over +/-0.1 to +/-0.5 mV. A probit fit by maximum likelihood, P(1 | v) = Phi((v - vos) / sigma), gives a first sigma and offset, and the main run sits at 1, 1.5 and 2 sigmas about that offset, where one decision tells most about sigma. The final fit takes every decision of both runs, and its standard error comes from the inverse Fisher information. Near 1.5 sigma a decision carries about 0.5 / sigma^2 of information on sigma, so 5 % takes about 800 decisions. At 0.18 CPU-seconds a decision that would be about 2.4 CPU-minutes a corner, so the bench makes 696 (two warm-up cycles of each run are not counted) and prints the standard error beside the sigma (`latch_input_sigma_error_mv`, and `latch_part_error_mv` at the input). That leaves 5.4 to 5.7 % of sigma at the three corners, where the two points of about 100 decisions before left about 18 %.

## What it leaves out

- The switch's kT/C at release. The equalizer's noise is held on the output capacitance when it opens and then decays as e^-x while the preamp's own noise builds. At g close to 1 it has gone by the decision, but at g = 0.44 it would add about (kT/C) e^-2x at the output.
- Flicker noise. The factor treats every part as white. Noise well below the preamp's bandwidth passes like the signal, so its factor is 1 and the estimate overstates it.
- A second pole. The followers' pole makes the early response S-shaped. The signal is measured, so g is right, but the noise's build-up is taken from the single-pole law.
- The latch's own dynamics against the preamp's. The latch term uses the gain 0.2 ns after the edge, where the latch is integrating, and treats the preamp's output as still during that time.
- The drawn latch. The latch term comes from the latch's schematic with the wire loads of the core, because the extracted core is flat.
- Correlation between decisions. The probit fit takes every decision as independent, which holds for the white noise because the equalizer resets the preamp and the precharge resets the latch each cycle.

## Results

On the schematic core (a local copy of `signoff/vigil.toml` without the drawn core's `[[cell]]` block, because the layout did not yet match the latch whose equalizer closes on the decision), `signoff sim signoff/vigil_schematic.toml noise --corner tt --samples 0` and `signoff sim signoff/vigil_schematic.toml noise --corner slow,fast --samples 0 -j 2` printed:

| Figure | tt | slow | fast |
|---|---|---|---|
| noise_mv | 0.235 | 0.204 | 0.282 |
| noise_dc_gain_mv | 0.235 | 0.192 | 0.283 |
| decision_gain | 6.66 | 7.74 | 5.27 |
| settled_gain | 6.53 | 8.26 | 5.00 |
| front_end_gain (`.noise`) | 6.53 | 8.26 | 5.00 |
| g | 1.02 | 0.94 | 1.05 |
| front_end_growth | 1 | 1.065 | 1 |
| latch input sigma | 0.215 mV | 0.222 mV | 0.266 mV |
| its standard error | 0.012 mV (5.6 %) | 0.013 mV (5.7 %) | 0.014 mV (5.4 %) |
| latch part at the input | 0.032 mV | 0.029 mV | 0.050 mV |
| latch decisions | 696 | 696 | 696 |

At the two hot crossings of the note on crossings, `signoff sim signoff/vigil_crossings_schematic.toml noise --corner ss_hot,ff_low --samples 0 -j 2` (the crossings configuration on the same local copy) gave:

| Figure | ss_hot | ff_low |
|---|---|---|
| noise_mv | 0.280 | 0.279 |
| noise_dc_gain_mv | 0.266 | 0.279 |
| decision_gain | 5.76 | 5.28 |
| settled_gain | 6.07 | 5.16 |
| front_end_growth | 1.053 | 1 |
| latch input sigma | 0.316 +/- 0.018 mV | 0.246 +/- 0.014 mV |

With the preamp amplifying for the whole low phase, it reaches 94 % or more of its settled gain 0.2 ns after the edge at every case, so the estimate moves from the DC figure by 6 % at slow, 5 % at ss_hot and not at all at tt, fast and ff_low. At tt, fast and ff_low the gain 0.2 ns after the edge is 2 %, 5 % and 2 % above the settled gain. We have not traced this. The latch has started to integrate by then, and its input pair's gate-drain capacitance kicks the preamp outputs in the direction of the decision, which would look like extra gain.

The model bench measures the same two gains about its own trip point and refers its `noise_v` the same way, with its latch term still estimated from the input device's density over the regeneration time constant. In `signoff sim signoff/vigil_schematic.toml model --corner tt,slow,fast --samples 0` it gave 0.239, 0.204 and 0.296 mV.

## CPU time

User time of `signoff sim signoff/vigil_schematic.toml noise --corner tt --samples 0` under `/usr/bin/time`, with up to two other runs of ours and other users' runs on the machine:

| Bench | tt |
|---|---|
| before this change (two latch runs of 100 decisions, flops on the latch) | 214 s |
| 96 + 300 latch decisions | 104 s |
| 96 + 600 latch decisions, as committed | 173 s |

The trip search takes about 18 s and the two gain runs about 14 s. The latch decisions cost 0.18 s each now, against 0.95 s before, because the flops are gone and the noise samples sit only near the rising edge. A run at slow and one at fast, side by side, took 355 s together. The model bench's two gain runs add about 14 s a corner to it. On the drawn core of commit f9ae14d, `signoff sim signoff/vigil.toml noise --corner tt --samples 0` took 178 s of user time.

## On the drawn core

The drawn core's wiring slows the preamp outputs and opens the equalizer later than the schematic (the note on equalizer timing), so there g moves well away from 1. The clean-clone run of commit f9ae14d gave:

| Figure | tt | slow | fast |
|---|---|---|---|
| noise_mv | 0.210 | 0.177 | 0.239 |
| noise_dc_gain_mv | 0.176 | 0.142 | 0.216 |
| decision_gain | 5.39 | 6.49 | 4.50 |
| settled_gain | 6.53 | 8.26 | 5.00 |
| front_end_growth | 1.19 | 1.24 | 1.11 |
| latch input sigma | 0.215 +/- 0.012 mV | 0.221 +/- 0.013 mV | 0.267 +/- 0.015 mV |

The estimate for a reset preamp is 11 to 25 % above the DC figure and holds the 0.35 mV limit at every corner, the worst being 0.239 mV at fast.
