# VIGIL-COMP datasheet

VIGIL-COMP is a clocked comparator macro on IHP SG13G2 (sg13_lv devices only) for a 10-bit, 1.2 Vpp differential SAR ADC at 200 MHz. It resolves half an LSB (0.59 mV) after a power-up calibration that it runs by itself. PMOS source followers lift the 0.3 V input common mode, a resistively loaded NMOS preamp amplifies, and a StrongARM latch with an SR stage decides once a clock. An auxiliary NMOS pair beside the preamp's input pair takes a trim voltage from an 8-bit sign-magnitude DAC whose binary-weighted current sinks are switched between its two outputs and a dump. At power-up the controller `vigil_cal` shorts the inputs to VCM and searches the DAC code with the followers, the preamp and the latch inside the loop, so the offset of every stage is cancelled.

```
 INP ──[series]──┬──►┌────────┐   ┌──────────────┐   ┌────────────┐
 VCM ──[shunt]───┘   │ shift  ├──►│ preamp + aux ├──►│ StrongARM  ├──► OUTP/OUTN ──► flop ──► dec
 INN ──[series]──┬──►│ 2 x SF │   │ rppd + bleed │   │ + SR latch │
 VCM ──[shunt]───┘   └───▲────┘   └──▲───────▲───┘   └─────▲──────┘
                         │           │ DACP/N│             CLK
 IREF 10 uA ──► bias ────┴───────────┴───────┴──── dac ◄── TRIM_S, TRIM_M[6:0], CAL ◄── vigil_cal ◄── dec
                                                                                          ▲
 CLK ──► sg13g2_lgcp_1 (GATE = CAL) ──► CLK_CAL ─────────────────────────────────────────┘
```

The macro is two views. `vigil_comp` is the analog part (four transistor cells and the kit's clock gate), and `vigil_cal` is the synthesisable controller. The preamp, the auxiliary pair and the latch form one drawn cell, `vigil_core`. The shift cell, DAC and bias are schematics.

## Ports

`vigil_comp`:

| Port | Direction | Level | Timing and notes |
|---|---|---|---|
| INP, INN | analog in | common mode 0.3 V, 1.2 Vpp differential full scale | sampled while CLK is high; the input must reach its new level at CLK's falling edge, as every bench applies it (the sources step over 50 ps from the start of the clock source's falling edge, ahead of the kit buffer that drives CLK). An input that moves later in the low phase, for example from a flop that takes the decision on the falling edge, is decided wrong after a full-scale input. The 2 kohm source of the benches is part of the rating |
| VCM | analog in | 0.3 V | input common mode; the inputs are shorted to it while CAL is 1 |
| CLK | in | VDDD | 200 MHz, 50 % duty; the comparator evaluates while CLK is 1 and resets while it is 0. CLK may stand still, low or high, between conversions: after CLK held 20 ns low or 20 ns high the first decision's trip point lies within 0.111 mV of the running one (pause bench, every corner and sample of the run below) |
| OUTP, OUTN | out | VDDA rails | both valid within the decision time after CLK rises (2.0 ns at 0.6 mV overdrive, timed to the later of the two), held by the SR stage until the next evaluation ends; each drives one kit flop |
| CAL | in | VDDD | from `vigil_cal`; 1 shorts the inputs to VCM, holds the DAC in its search state and opens the clock gate |
| TRIM_S | in | VDDD | trim sign from `vigil_cal`; 1 raises the trip point |
| TRIM_M6..TRIM_M0 | in | VDDD | trim magnitude from `vigil_cal`, 0.25 to 0.3 mV a code at the input |
| CLK_CAL | out | VDDD | CLK through the kit's clock gate `sg13g2_lgcp_1`, enabled by CAL; clocks `vigil_cal` |
| IREF | in | 10 uA into the pin | the one bias reference |
| VDDA | supply | 1.08 to 1.32 V | analog supply |
| VDDD | supply | 1.08 to 1.32 V | clock gate and the controller's digital supply |
| VSSA | supply | 0 V | common ground |

`vigil_cal`:

| Port | Direction | Notes |
|---|---|---|
| clk | in | CLK_CAL |
| rst_n | in | asynchronous assert, released through a two-flop synchroniser |
| dec | in | the decision, captured from OUTP by a kit flop on the falling edge of CLK, sampled on the rising edge |
| cal | out | 1 from reset until done |
| trim_sign, trim_mag[6:0] | out | the trim code, held after done until the next reset |
| done | out | 1 once the code is final |

## Operating conditions

| Condition | Range |
|---|---|
| VDDA, VDDD | 1.08 to 1.32 V |
| Temperature | -40 to 85 C |
| Process corners of the sign-off | tt 1.2 V 27 C; slow (ss, 1.08 V, -40 C, passives wcs); fast (ff, 1.32 V, 85 C, passives bcs) |
| Clock | 200 MHz |
| Input source | 2 kohm per side, 50 ps edges |
| Load on OUTP and OUTN | one sg13g2_dfrbp_1 each |

## Calibration

After reset is released the controller takes the sign from a majority of 16 decisions with the code at zero. It then tries the magnitude bits from 6 down to 0. Every code change is followed by three discarded decisions, so the DAC settles, and then by 16 counted ones, and a bit is cleared when the majority has flipped (a tie of 8 of 16 counts as flipped). The first counted decision is made on the third rising edge after a code change, 15 ns later, and the DAC's output difference is within 1/4 LSB of its final value 12 ns after its worst code step at every corner and crossing (9.1 ns at slow, the note on DAC settling). Done rises and CAL falls 155 cycles after the release. The half-unit sink of the DAC then joins the active side, which centres the residual offset within half a step, and the clock gate stops CLK_CAL, so the controller draws no clock power while the converter runs.

Edges are counted on CLK_CAL from the release of rst_n.

| Rising edges | Step | Code during the step |
|---|---|---|
| 1 and 2 | reset synchroniser releases | 0 |
| 3 to 21 | sign: 3 discarded decisions, then 16 votes; edge 21 sets TRIM_S and bit 6 | 0 |
| 22 to 40 | bit 6: 3 discarded, 16 votes; edge 40 keeps or clears bit 6 and sets bit 5 | bit 6 on trial |
| 41 to 154 | bits 5 to 0, 19 edges each | one more bit on trial |
| 155 | done rises, CAL falls, the code is final | final |

```
rst_n    ____/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾
edge           1   2   3 ...  21  22 ...  40  41 ... 154 155
step     reset |sync  |  sign    | bit 6    | bits 5..0 |
code     0     0      0        ──X bit 6  ──X  ...      ──X final
CAL      ‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\___________
done     _________________________________________________/‾‾‾‾‾‾‾‾‾‾‾
CLK_CAL  running while CAL is 1 ............................ still after done
```

### Power-up and the reset hold

The DAC's unit sinks put about 42 pF of gate on the DAC's bias line, so the bias needs several microseconds after the supplies come up. Reset must be held, and CLK may stay still, until the bias lines are within 0.1 % of their final values. The chain bench measured 6.4 us at tt, 5.5 us at slow and 7.4 us at fast (`bias_settle_us`, first mismatch sample of each corner, the run below), so reset must be held for at least 10 us after the supplies reach their level, which the chain bench does with 12 us. A reset later in operation needs no such hold, because the bias is already settled, and it restarts the search at once (the gate opens with CAL).

## Results

All figures come from `.ci/run` on a clean clone (2026-12-27, commit 2cf05cb, "Overload bench on a 50 ps maximum step", whose circuit is that of ea1f4b8, "Latch: EQN falls through two rppd in series; kickback row at twelve corners"): `signoff run signoff/vigil_core.toml` and `signoff run signoff/vigil.toml` both ended SIGNOFF PASS, and the kickback row at twelve corners (`make kickback-corners`) was met. Transistor rows run at tt (1.2 V, 27 C), slow (ss, 1.08 V, -40 C, wcs passives) and fast (ff, 1.32 V, 85 C, bcs passives), with four fixed-seed mismatch samples a corner where the row asks for them. In the source column, "extracted core" means the drawn `vigil_core` from its extracted netlist with the shift cell, DAC and bias as schematics (signoff calls these rows "met on the schematic" because those three cells are not drawn).

| Row | Limit | Worst | Where | Range | Source | Status |
|---|---|---|---|---|---|---|
| Wrong decisions at +/-1.17 mV after calibration, tt | 0 | 0 | every sample | 0 | extracted core, controller under d_cosim | met |
| Wrong decisions at +/-1.17 mV, and after +/-0.3 V and +/-0.6 V with a small input of either sign, every corner | 0 | 0 | every sample | 0 | extracted core, controller under d_cosim | met |
| Residual offset after calibration | 0.5 mV | 0.15 mV | tt sample 1 | 0.05 to 0.15 mV | extracted core, controller under d_cosim | met |
| Clock cycles from reset release to done | 160 | 155 | every sample | 155 | extracted core, controller under d_cosim | met |
| Supply power, 1.2 V, 200 MHz (VDDA and VDDD) | 0.8 mW | 0.689 mW | tt sample 2 | 0.682 to 0.689 mW | extracted core | met |
| Supply power, project bound (power_margin) | 0.72 mW | 0.689 mW | tt sample 2 | 0.682 to 0.689 mW | extracted core | met |
| DAC settling at each search step's first counted decision (dac_unsettled) | 0.25 LSB | 0.041 LSB | slow sample 1 | 0.006 to 0.041 LSB | extracted core, controller under d_cosim | met |
| Trim range at the input, each sign | 25 mV min | 32.38 mV | slow sample 3 | 32.38 to 37.80 mV | extracted core | met |
| Largest trim step at the input | 0.4 mV | 0.338 mV | slow sample 1 | 0.303 to 0.338 mV | extracted core | met |
| Decision time at 0.6 mV overdrive, later of OUTP and OUTN | 2.0 ns | 1.524 ns | slow | 0.516 to 1.524 ns | extracted core | met |
| Decision time of the drawn core alone | 2.0 ns | 1.530 ns | slow | 0.514 to 1.530 ns | extracted core | met |
| Input-referred noise (estimate) | 0.35 mV | 0.330 mV | fast | 0.222 to 0.330 mV | extracted core, `.noise`, gains from transients and a seeded latch transient | met |
| Kickback at the input through 2 kohm, single-ended peak, worst over inputs of 0, +/-1.17 mV, +/-0.3 V and +/-0.6 V, at tt, slow and fast | 0.6 mV | 0.448 mV | fast, input +0.6 V | 0.324 to 0.448 mV | extracted core | met |
| The same at each process with both ends of the supply and of the temperature (twelve corners, `make kickback-corners` and the sign-off's slow and fast) | 0.6 mV | 0.472 mV | ss 1.08 V 85 C, input +0.6 V | 0.278 to 0.472 mV | extracted core | met |
| Trip point in the cycle after +/-0.3 V or +/-0.6 V, less the running one, with the input moved at CLK's falling edge (project row) | 0.2 mV | 0.162 mV | slow, after +0.6 V | 0.065 to 0.162 mV | extracted core, no mismatch, 50 ps maximum step | met |
| First decision after CLK held 20 ns low or high, less the running one (project row) | 0.15 mV | 0.111 mV | fast sample 4, held low | 0.016 to 0.111 mV | extracted core, 0.5 ns maximum step | met |
| Model trim step against the transistors | 10 % | 0.35 % | slow | 0.25 to 0.35 % | model and extracted core | met |
| Controller bench at tt, slow and fast, failed checks | 0 | 0 | | 3426 checks a corner | model and RTL in Icarus | met |
| Unknown outputs in the reset test | 0 | 0 | | | RTL in Icarus | met |
| Routing violations of the controller | 0 | 0 | | | OpenROAD flow | met |
| Setup slack, slow / fast | 0 ns min | 0.492 / 1.349 ns | | | OpenROAD flow, 5 % derate | met |
| Hold slack, slow / fast | 0 ns min | 0.300 / 0.126 ns | | | OpenROAD flow, 5 % derate | met |
| Offset at -40 and 85 C, code frozen at 27 C (stretch) | 1.5 mV | 0.73 mV | tt sample 4 | 0.14 to 0.73 mV | extracted core | met |
| Systematic offset before trim (stretch) | 0.3 mV | 0.015 mV | every corner | 0.015 mV | extracted core | met |
| Untrimmed offset, sigma of 8 samples (reported) | | 2.58 mV | tt | | extracted core | reported |

The overload figures by input with the input moved at CLK's falling edge, in mV, trip point in the cycle right after the input less the running trip point (overload bench, no mismatch, 50 ps maximum step, same run; halving the step moved no figure by more than 17 uV, `--at max_step_ps=25`). An input that moves later in the low phase leaves a larger shift:

| After | +0.3 V | -0.3 V | +0.6 V | -0.6 V |
|---|---|---|---|---|
| tt | +0.065 | -0.061 | +0.054 | -0.055 |
| slow | +0.114 | -0.058 | +0.162 | -0.109 |
| fast | +0.021 | -0.020 | -0.071 | +0.057 |

The kickback by input, single-ended peak at the pins in mV, the larger of INP and INN over the last two cycles at each differential input held still (kickback bench, no mismatch, same run; the last three rows from `make kickback-corners` in it, where the note on crossings gives all twelve corners):

| Input | 0 | +1.17 mV | -1.17 mV | +0.3 V | -0.3 V | +0.6 V | -0.6 V |
|---|---|---|---|---|---|---|---|
| tt | 0.157 | 0.156 | 0.156 | 0.202 | 0.201 | 0.414 | 0.415 |
| slow | 0.094 | 0.097 | 0.096 | 0.323 | 0.324 | 0.204 | 0.205 |
| fast | 0.221 | 0.220 | 0.220 | 0.260 | 0.271 | 0.448 | 0.446 |
| ss 1.08 V 85 C | 0.103 | 0.105 | 0.104 | 0.409 | 0.405 | 0.472 | 0.469 |
| ff 1.32 V -40 C | 0.226 | 0.226 | 0.226 | 0.332 | 0.350 | 0.402 | 0.409 |
| tt 1.32 V -40 C | 0.192 | 0.193 | 0.193 | 0.237 | 0.251 | 0.399 | 0.405 |

The front end's gain at the decision, 0.2 ns after the rising edge, against its gain with the clock still (noise bench, same run):

| Figure | tt | slow | fast |
|---|---|---|---|
| Gain at the decision (`decision_gain`) | 3.08 | 3.92 | 2.57 |
| Settled gain (`settled_gain`) | 3.17 | 3.99 | 2.54 |
| Ratio | 0.97 | 0.98 | 1.01 |
| Noise, estimate for a reset preamp | 0.277 mV | 0.222 mV | 0.330 mV |
| Noise, every part over the DC gain | 0.269 mV | 0.218 mV | 0.331 mV |
| Latch's own noise at its inputs, referred to the input | 0.070 mV | 0.057 mV | 0.105 mV |

The model's parameters in the same run, each from its block alone at the corner (the core's trip point and delays with the shift cell and DAC driving it):

| Parameter | tt | slow | fast |
|---|---|---|---|
| Trim step, model / front end (mV a code) | 0.2901 / 0.2892 | 0.2842 / 0.2833 | 0.2879 / 0.2872 |
| Offset at code 0 (`vos_v`) | 0.02 mV | 0.02 mV | -0.02 mV |
| DAC output per unit (`lsb_v`) | -0.484 mV | -0.500 mV | -0.456 mV |
| Auxiliary to main gm ratio | 0.583 | 0.548 | 0.615 |
| Compression voltage (`vc_v`) | 0.197 V | 0.146 V | 0.248 V |
| Follower gain | 0.969 | 0.957 | 0.972 |
| Preamp gain | 3.27 | 4.17 | 2.61 |
| Gain at the decision (`decision_gain`) | 3.08 | 3.92 | 2.57 |
| Noise (`noise_v`) | 0.281 mV | 0.217 mV | 0.355 mV |
| t0, tau (fitted at 1, 3 and 15 mV) | 0.460, 0.047 ns | 0.553, 0.149 ns | 0.352, 0.024 ns |
| Delay at 0.6 mV, model / core (check) | 0.763 / 0.767 ns | 1.465 / 1.526 ns | 0.513 / 0.514 ns |

The signs are kept: the DAC's output per unit is negative and the gm ratio positive, so a positive code raises the trip point. Crossing the auxiliary inputs at the top level reverses the front end's step while the blocks keep theirs, which the planted fault shows as an error of about 200 %.

### Supply current of each block

`make power-split` on commit 2cf05cb, at tt without mismatch, with the clock running, CAL low, code 0 and no input (the first level of the kickback deck, with a 0 V source in each block's supply, averaged over 20 ns):

| Block | Supply | Current |
|---|---|---|
| `vigil_core` (preamp main tail 163 uA, auxiliary tail 88 uA, latch and equalizer) | VDDA | 332.8 uA |
| `vigil_shift` (two followers at about 90 uA and their diode) | VDDA | 183.9 uA |
| `vigil_dac` | VDDA | 22.6 uA |
| `vigil_bias` | VDDA | 20.1 uA |
| IREF | VDDA | 10 uA |
| clock gate | VDDD | 2.46 uA |
| all | | 571.9 uA, 0.686 mW |

The bench also prints the core's current with the clock held low, and the difference as `core_switching_ua`, but that split is not resolved: with the clock still, the SR stage starts from its balanced operating point, where both NOR gates conduct, and falls to one side at a time that any change to the netlist moves. Its current steps from 306.8 to 280.2 uA before 5 ns on this commit and between 15 and 25 ns on the circuit of 260cac3, inside the 20 ns window, so `core_switching_ua`, 52.6 uA on this commit against 37.2 uA before, follows that time rather than the switching. The running figures above hold the SR stage decided in every cycle.

Over twelve tt mismatch samples (`make power-spread` on commit 45f5adc, before the preamp's loads changed) the chain's power lay between 0.686 and 0.707 mW, with a sigma of 5.4 uW; the four samples of the run above lie between 0.668 and 0.699 mW.

### Calibration statistics on the model

`make sweep-calibration` calibrates 10,000 mismatch draws at each corner on the model with the controller, on the parameters of the model bench of commit a6eb826, before the full-scale kickback fix (seeds and method in the report Calibration sweep on the model, under doc/sweeps). Without noise no draw ended above 0.5 mV. With each corner's noise the residual sigma was 0.123, 0.108 and 0.136 mV at tt, slow and fast, and the worst 0.45, 0.37 and 0.52 mV: three draws of 10,000 at fast ended just above 0.5 mV (0.501 to 0.518 mV), none of them without noise. Noisy votes left 25 %, 19 % and 30 % of the draws one step from the noise-free code (ten draws at fast two steps), and every search took 155 cycles. The DAC's DNL at the mid-scale carry has a sigma of 0.096 LSB (worst -0.38 LSB of 10,000 draws, none non-monotonic, commit d663b92). The untrimmed offset derived from device mismatch, with every matched pair run alone on the kit's mismatch models and the latch pairs weighted as simulated on the drawn core, is 4.07, 3.15 and 5.55 mV at tt, slow and fast (the report Untrimmed offset of the model, commit 61a22ec), against 4.14, 3.25 and 5.64 mV over 96 samples of the drawn core (the note on the model's offset sigma). Over the 32 samples of `make offset-sigma` alone the drawn core gives 3.23, 2.51 and 4.69 mV, so that comparison misses 20 % at tt and slow and stays in `signoff/pending`.

## Curves

The plots are drawn by `make plots` (the script `doc/plots.py`) from the bench folders of the sign-off run that the results table names.

The trim transfer is the DC null input of the front end at each signed code (trim bench, first mismatch sample of each corner) beside the model with that corner's parameters, both less their value at code 0, in the search state. The lower panel gives the step of each code.

![trim transfer](trim_transfer.png)

The decision time is the delay from the CLK edge to the later of OUTP and OUTN. The points are the extracted core driven by the shift cell and DAC (model bench, worst of both signs at each overdrive) and the whole front end at 0.6 mV (decision bench), and the lines are the model, fitted at 1, 3 and 15 mV. The dotted line is the 2.0 ns limit.

![decision time against overdrive](decision_time.png)

The noise parts are the noise bench's estimate at each corner, referred to the input. ngspice has no periodic noise analysis, so the front end comes from `.noise` at the preamp outputs, referred through the settled gain and grown by sqrt((2 - g) / g) for a preamp released from zero that has reached a fraction g of its settled gain at the decision, and the latch comes from a seeded transient of its input devices, referred through the gain at the decision (the note on the noise of a reset preamp).

![noise parts](noise_parts.png)

The drawn core (`vigil_core`, Magic, the kit's device generators) and the routed controller (`vigil_cal`, the stock OpenROAD flow):

![vigil_core layout](vigil_core_layout.png) ![vigil_cal routed](vigil_cal_routed.png)

## Open items and margins

Every binding row of the specification, both stretch rows and the project's rows are met. One item stays open in `signoff/pending`: the model's untrimmed sigma is 1.26, 1.25 and 1.18 times the drawn core's over the 32 samples of `make offset-sigma`, against the project's 20 %, while over 96 samples it is 0.98, 0.97 and 0.98 of it (above). The model's calibration sweep at fast put three draws of 10,000 just above 0.5 mV with noise (above): the residual row holds on every sample of the chain, but the model's noise at fast (0.351 mV in the sweep's parameters, 0.355 mV in the run above, against a trim step of 0.285 mV) moves the code by a step in 30 % of the draws, where the earlier front end's 0.268 mV moved it in 23 %.

The noise at fast is the thinnest margin: 0.330 mV against 0.35 mV. The preamp's load resistors were cut to about 0.4 of their former value so that it settles within its window (the note on the memory of the front end), and its wider bandwidth and lower gain cost that noise: loads of rppd 1/9 instead of 1/10.6 gave 0.348 mV there. Power meets the specification's 0.8 mW with 111 uW of margin and the project's 0.72 mW with 31 uW (0.689 mW, tt sample 2), the decision time at slow with 0.48 ns, the kickback with 0.13 mV over the twelve corners of the supply and temperature ends (0.472 mV at ss 1.08 V 85 C, input +0.6 V) and with 0.15 mV at fast (input +0.6 V), the trim range at slow with 7.4 mV, the DAC's settling at the first counted decision with 0.21 LSB, the overload shift with 0.038 mV (slow, after +0.6 V, with the input moved at CLK's falling edge, on the overload bench's 50 ps step), the pause shift with 0.039 mV and the drift with the code frozen with 0.77 mV. Between the sign-off corners, `make crossings` on commit 2cf05cb gave the kickback 0.513 mV at ff 1.32 V 85 C with wcs passives (input -0.6 V), the noise 0.334 mV at ff 1.08 V 85 C and the overload shift 0.009 mV at ff 1.32 V -40 C (the note on crossings).

The pause bench runs on the trip search's 0.5 ns maximum step, which is too coarse for the overload bench. With `--at max_step_ps=50`, its worst fast sample (4, held low) gave 0.062 mV against 0.111 mV on 0.5 ns, and slow sample 4 stopped with decisions that were not monotonic near its trip point (latch delays of 2.0 to 2.6 ns there); the pause figures above are those of the 0.5 ns step, and its step is an open item. The power-split bench's figure for the core's switching current is not resolved (the supply current of each block, above).

## Stability and start-up

No block has a feedback amplifier or a self-biased loop (every bias line is a mirror of the 10 uA reference, and the only loop, the calibration search, is digital and ends), so no stability or start-up row applies.
