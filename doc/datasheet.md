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
| INP, INN | analog in | common mode 0.3 V, 1.2 Vpp differential full scale | sampled while CLK is high; the 2 kohm source of the benches is part of the rating |
| VCM | analog in | 0.3 V | input common mode; the inputs are shorted to it while CAL is 1 |
| CLK | in | VDDD | 200 MHz, 50 % duty; the comparator evaluates while CLK is 1 and resets while it is 0 |
| OUTP, OUTN | out | VDDA rails | valid within the decision time after CLK rises (2.0 ns at 0.6 mV overdrive), held by the SR stage until the next evaluation ends; each drives one kit flop |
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

After reset is released the controller takes the sign from a majority of 16 decisions with the code at zero. It then tries the magnitude bits from 6 down to 0. Every code change is followed by three discarded decisions, so the DAC settles, and then by 16 counted ones, and a bit is cleared when the majority has flipped (a tie of 8 of 16 counts as flipped). Done rises and CAL falls 155 cycles after the release. The half-unit sink of the DAC then joins the active side, which centres the residual offset within half a step, and the clock gate stops CLK_CAL, so the controller draws no clock power while the converter runs.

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

The DAC's unit sinks put about 42 pF of gate on the DAC's bias line, so the bias needs several microseconds after the supplies come up. Reset must be held, and CLK may stay still, until the bias lines are within 0.1 % of their final values. The chain bench measured 6.1 us at tt, 5.2 us at slow and 7.1 us at fast (`bias_settle_us`, first mismatch sample of each corner, the run below), so reset must be held for at least 10 us after the supplies reach their level, which the chain bench does with 12 us. A reset later in operation needs no such hold, because the bias is already settled, and it restarts the search at once (the gate opens with CAL).

## Results

All figures come from `.ci/run` on a clean clone (2026-12-25, commit "Model bench: the core's trip point and delays with the shift cell and DAC driving it through 2 kohm, not ideal sources; code sources shared in vigil/bench.py"): `signoff run signoff/vigil_core.toml` and `signoff run signoff/vigil.toml` both ended SIGNOFF PASS. Transistor rows run at tt (1.2 V, 27 C), slow (ss, 1.08 V, -40 C, wcs passives) and fast (ff, 1.32 V, 85 C, bcs passives), with four fixed-seed mismatch samples a corner where the row asks for them. In the source column, "extracted core" means the drawn `vigil_core` from its extracted netlist with the shift cell, DAC and bias as schematics (signoff calls these rows "met on the schematic" because those three cells are not drawn).

| Row | Limit | Worst | Where | Range | Source | Status |
|---|---|---|---|---|---|---|
| Wrong decisions at +/-1.17 mV after calibration, tt | 0 | 0 | every sample | 0 | extracted core, controller under d_cosim | met |
| Wrong decisions at +/-1.17 mV, and after +/-0.3 V and +/-0.6 V, every corner | 0 | 0 | every sample | 0 | extracted core, controller under d_cosim | met |
| Residual offset after calibration | 0.5 mV | 0.25 mV | slow sample 3 | 0.05 to 0.25 mV | extracted core, controller under d_cosim | met |
| Clock cycles from reset release to done | 160 | 155 | every sample | 155 | extracted core, controller under d_cosim | met |
| Supply power, 1.2 V, 200 MHz (VDDA and VDDD) | 0.8 mW | 0.792 mW | tt sample 3 | 0.758 to 0.792 mW | extracted core | met, 8 uW margin |
| Trim range at the input, each sign | 25 mV min | 31.66 mV | slow sample 4 | 31.66 to 33.82 mV | extracted core | met |
| Largest trim step at the input | 0.4 mV | 0.299 mV | slow sample 3 | 0.279 to 0.299 mV | extracted core | met |
| Decision time at 0.6 mV overdrive | 2.0 ns | 1.844 ns | slow | 0.576 to 1.844 ns | extracted core | met |
| Decision time of the drawn core alone | 2.0 ns | 1.872 ns | slow | 0.577 to 1.872 ns | extracted core | met |
| Input-referred noise (estimate) | 0.35 mV | 0.221 mV | fast | 0.143 to 0.221 mV | extracted core, `.noise` and a seeded latch transient | met |
| Kickback at the input through 2 kohm, peak | 0.6 mV | 0.122 mV | fast | 0.033 to 0.122 mV | extracted core | met |
| Model trim step against the transistors | 10 % | 0.35 % | slow | 0.24 to 0.35 % | model and extracted core | met |
| Controller bench, failed checks | 0 | 0 | | | model and RTL in Icarus | met |
| Unknown outputs in the reset test | 0 | 0 | | | RTL in Icarus | met |
| Routing violations of the controller | 0 | 0 | | | OpenROAD flow | met |
| Setup slack, slow / fast | 0 ns min | 0.492 / 1.349 ns | | | OpenROAD flow, 5 % derate | met |
| Hold slack, slow / fast | 0 ns min | 0.300 / 0.126 ns | | | OpenROAD flow, 5 % derate | met |
| Offset at -40 and 85 C, code frozen at 27 C (stretch) | 1.5 mV | 8.69 mV | tt sample 1 | 1.02 to 8.69 mV | extracted core | missed, open |
| Systematic offset before trim (stretch) | 0.3 mV | 7.22 mV | fast | 2.04 to 7.22 mV | extracted core | missed, open |
| Untrimmed offset, sigma of 8 samples (reported) | | 5.02 mV | tt | | extracted core | reported |

The model's parameters in the same run, each from its block alone at the corner (the core's trip point and delays with the shift cell and DAC driving it):

| Parameter | tt | slow | fast |
|---|---|---|---|
| Trim step, model / front end (mV a code) | 0.2730 / 0.2721 | 0.2704 / 0.2694 | 0.2700 / 0.2693 |
| Offset at code 0 (`vos_v`) | -4.20 mV | -1.97 mV | -7.21 mV |
| DAC output per unit (`lsb_v`) | -0.482 mV | -0.497 mV | -0.455 mV |
| Auxiliary to main gm ratio | 0.551 | 0.524 | 0.578 |
| Compression voltage (`vc_v`) | 0.197 V | 0.151 V | 0.242 V |
| Follower gain | 0.969 | 0.957 | 0.972 |
| Preamp gain | 6.74 | 8.63 | 5.15 |
| Noise (`noise_v`) | 0.177 mV | 0.142 mV | 0.222 mV |
| t0, tau (fitted at 1, 3 and 15 mV) | 0.479, 0.068 ns | 0.618, 0.213 ns | 0.359, 0.035 ns |
| Delay at 0.6 mV, model / core (check) | 0.868 / 0.870 ns | 1.765 / 1.876 ns | 0.572 / 0.573 ns |

The signs are kept: the DAC's output per unit is negative and the gm ratio positive, so a positive code raises the trip point. Crossing the auxiliary inputs at the top level reverses the front end's step while the blocks keep theirs, which the planted fault shows as an error of about 200 %.

### Calibration statistics on the model

`make sweeps` calibrates 10,000 mismatch draws at each corner on the model with the controller (seeds and method in the sweep reports under doc/sweeps). No draw ended above 0.5 mV: the residual sigma was 0.096, 0.089 and 0.104 mV at tt, slow and fast, and the worst 0.33, 0.26 and 0.37 mV. Noisy votes left 16 %, 12 % and 21 % of the draws one step from the noise-free code (never two), more often one step low than high, and every search took 155 cycles. The DAC's DNL at the mid-scale carry has a sigma of 0.096 LSB (worst -0.38 LSB of 10,000 draws, none non-monotonic). The untrimmed offset derived from device mismatch (2.76 mV at tt) falls short of the transistors' 5.02 mV, and that comparison is open: the latch's weights in the budget are estimates, not simulations.

## Curves

The plots are drawn by `make plots` (the script `doc/plots.py`) from the bench folders of the sign-off run that the results table names.

The trim transfer is the DC null input of the front end at each signed code (trim bench, first mismatch sample of each corner) beside the model with that corner's parameters, both less their value at code 0, in the search state. The lower panel gives the step of each code.

![trim transfer](trim_transfer.png)

The decision time is the delay from the CLK edge to OUTP. The points are the extracted core driven by the shift cell and DAC (model bench, worst of both signs at each overdrive) and the whole front end at 0.6 mV (decision bench), and the lines are the model, fitted at 1, 3 and 15 mV. The dotted line is the 2.0 ns limit.

![decision time against overdrive](decision_time.png)

The noise parts are the noise bench's estimate at each corner, referred to the input. ngspice has no periodic noise analysis, so the front end comes from `.noise` referred by its DC gain and the latch from a seeded transient of its input devices.

![noise parts](noise_parts.png)

The drawn core (`vigil_core`, Magic, the kit's device generators) and the routed controller (`vigil_cal`, the stock OpenROAD flow):

![vigil_core layout](vigil_core_layout.png) ![vigil_cal routed](vigil_cal_routed.png)

## Open and stretch rows

Two stretch rows are missed and stay open. They gate nothing in the sign-off and are listed in `signoff/pending` with their attempts.

- Systematic offset before trim: 7.22 mV at fast, 4.20 mV at tt and 2.04 mV at slow against 0.3 mV. It comes from the latch's leftover coupling of its regenerating nodes to its inner nets in the drawn core. Calibration removes it, so it costs trim range only.
- Offset drift with the code frozen at 27 C: 8.69 mV worst over the four tt samples against 1.5 mV. The equalizing pulse on the preamp outputs ends late in the drawn core, so the preamp's gain at the moment of decision is small and falls with temperature, and the latch's offset referred to the input grows at 85 C. A shorter pulse brought the drift to 1.20 mV at tt but broke the recovery after a full-scale input at slow, so it was not taken. The converter must recalibrate after a large temperature change.

Power meets its row with 8 uW of margin (0.792 mW against 0.8 mW), and the decision time at slow with 0.13 ns (the core alone) to 0.16 ns (the whole front end).

## Stability and start-up

No block has a feedback amplifier or a self-biased loop (every bias line is a mirror of the 10 uA reference, and the only loop, the calibration search, is digital and ends), so no stability or start-up row applies.
