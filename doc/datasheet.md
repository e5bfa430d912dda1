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

The DAC's unit sinks put about 42 pF of gate on the DAC's bias line, so the bias needs several microseconds after the supplies come up. Reset must be held, and CLK may stay still, until the bias lines are within 0.1 % of their final values. The chain bench measured 6.3 us at tt, 5.5 us at slow and 7.4 us at fast (`bias_settle_us`, first mismatch sample of each corner, the run below), so reset must be held for at least 10 us after the supplies reach their level, which the chain bench does with 12 us. A reset later in operation needs no such hold, because the bias is already settled, and it restarts the search at once (the gate opens with CAL).

## Results

All figures come from `.ci/run` on a clean clone (2026-12-26, commit fb82fe4, "Power: twelve tt samples at 0.686 to 0.707 mW"): `signoff run signoff/vigil_core.toml` and `signoff run signoff/vigil.toml` both ended SIGNOFF PASS. Transistor rows run at tt (1.2 V, 27 C), slow (ss, 1.08 V, -40 C, wcs passives) and fast (ff, 1.32 V, 85 C, bcs passives), with four fixed-seed mismatch samples a corner where the row asks for them. In the source column, "extracted core" means the drawn `vigil_core` from its extracted netlist with the shift cell, DAC and bias as schematics (signoff calls these rows "met on the schematic" because those three cells are not drawn).

| Row | Limit | Worst | Where | Range | Source | Status |
|---|---|---|---|---|---|---|
| Wrong decisions at +/-1.17 mV after calibration, tt | 0 | 0 | every sample | 0 | extracted core, controller under d_cosim | met |
| Wrong decisions at +/-1.17 mV, and after +/-0.3 V and +/-0.6 V, every corner | 0 | 0 | every sample | 0 | extracted core, controller under d_cosim | met |
| Residual offset after calibration | 0.5 mV | 0.15 mV | tt sample 1 | 0.05 to 0.15 mV | extracted core, controller under d_cosim | met |
| Clock cycles from reset release to done | 160 | 155 | every sample | 155 | extracted core, controller under d_cosim | met |
| Supply power, 1.2 V, 200 MHz (VDDA and VDDD) | 0.8 mW | 0.707 mW | tt sample 1 | 0.690 to 0.707 mW | extracted core | met |
| Supply power, project bound (power_margin) | 0.72 mW | 0.707 mW | tt sample 1 | 0.690 to 0.707 mW | extracted core | met |
| DAC settling at each search step's first counted decision (dac_unsettled) | 0.25 LSB | 0.050 LSB | slow sample 1 | 0.016 to 0.050 LSB | extracted core, controller under d_cosim | met |
| Trim range at the input, each sign | 25 mV min | 32.17 mV | slow sample 2 | 32.17 to 36.22 mV | extracted core | met |
| Largest trim step at the input | 0.4 mV | 0.302 mV | tt sample 3 | 0.286 to 0.302 mV | extracted core | met |
| Decision time at 0.6 mV overdrive, later of OUTP and OUTN | 2.0 ns | 1.428 ns | slow | 0.503 to 1.428 ns | extracted core | met |
| Decision time of the drawn core alone | 2.0 ns | 1.423 ns | slow | 0.501 to 1.423 ns | extracted core | met |
| Input-referred noise (estimate) | 0.35 mV | 0.254 mV | fast | 0.189 to 0.254 mV | extracted core, `.noise`, gains from transients and a seeded latch transient | met |
| Kickback at the input through 2 kohm, peak | 0.6 mV | 0.236 mV | fast | 0.117 to 0.236 mV | extracted core | met |
| Model trim step against the transistors | 10 % | 0.35 % | slow | 0.25 to 0.35 % | model and extracted core | met |
| Controller bench at tt, slow and fast, failed checks | 0 | 0 | | 3426 checks a corner | model and RTL in Icarus | met |
| Unknown outputs in the reset test | 0 | 0 | | | RTL in Icarus | met |
| Routing violations of the controller | 0 | 0 | | | OpenROAD flow | met |
| Setup slack, slow / fast | 0 ns min | 0.492 / 1.349 ns | | | OpenROAD flow, 5 % derate | met |
| Hold slack, slow / fast | 0 ns min | 0.300 / 0.126 ns | | | OpenROAD flow, 5 % derate | met |
| Offset at -40 and 85 C, code frozen at 27 C (stretch) | 1.5 mV | 1.70 mV | tt sample 4 | 0.08 to 1.70 mV | extracted core | missed |
| Systematic offset before trim (stretch) | 0.3 mV | 0.073 mV | slow | 0.044 to 0.073 mV | extracted core | met |
| Untrimmed offset, sigma of 8 samples (reported) | | 2.75 mV | tt | | extracted core | reported |

The front end's gain at the decision, 0.2 ns after the rising edge, against its gain with the clock still (noise bench, same run):

| Figure | tt | slow | fast |
|---|---|---|---|
| Gain at the decision (`decision_gain`) | 4.78 | 5.77 | 3.99 |
| Settled gain (`settled_gain`) | 5.87 | 7.52 | 4.48 |
| Ratio | 0.81 | 0.77 | 0.89 |
| Noise, estimate for a reset preamp | 0.223 mV | 0.189 mV | 0.254 mV |
| Noise, every part over the DC gain | 0.185 mV | 0.149 mV | 0.228 mV |

The model's parameters in the same run, each from its block alone at the corner (the core's trip point and delays with the shift cell and DAC driving it):

| Parameter | tt | slow | fast |
|---|---|---|---|
| Trim step, model / front end (mV a code) | 0.2888 / 0.2879 | 0.2843 / 0.2833 | 0.2851 / 0.2843 |
| Offset at code 0 (`vos_v`) | 0.06 mV | 0.06 mV | 0.02 mV |
| DAC output per unit (`lsb_v`) | -0.484 mV | -0.500 mV | -0.456 mV |
| Auxiliary to main gm ratio | 0.580 | 0.548 | 0.609 |
| Compression voltage (`vc_v`) | 0.196 V | 0.146 V | 0.243 V |
| Follower gain | 0.969 | 0.957 | 0.972 |
| Preamp gain | 6.06 | 7.86 | 4.61 |
| Gain at the decision (`decision_gain`) | 4.78 | 5.77 | 3.99 |
| Noise (`noise_v`) | 0.225 mV | 0.187 mV | 0.268 mV |
| t0, tau (fitted at 1, 3 and 15 mV) | 0.466, 0.045 ns | 0.643, 0.124 ns | 0.351, 0.024 ns |
| Delay at 0.6 mV, model / core (check) | 0.737 / 0.742 ns | 1.358 / 1.425 ns | 0.500 / 0.501 ns |

The signs are kept: the DAC's output per unit is negative and the gm ratio positive, so a positive code raises the trip point. Crossing the auxiliary inputs at the top level reverses the front end's step while the blocks keep theirs, which the planted fault shows as an error of about 200 %.

### Supply current of each block

`make power-split` on commit 45f5adc, at tt without mismatch, with the clock running, CAL low and code 0 (the kickback deck with a 0 V source in each block's supply, averaged over 20 ns):

| Block | Supply | Current |
|---|---|---|
| `vigil_core` (preamp main tail 163 uA, auxiliary tail 88 uA, latch and equalizer) | VDDA | 333.0 uA, of it 50.4 uA switching |
| `vigil_shift` (two followers at about 90 uA and their diode) | VDDA | 183.9 uA |
| `vigil_dac` | VDDA | 22.6 uA |
| `vigil_bias` | VDDA | 20.1 uA |
| IREF | VDDA | 10 uA |
| clock gate | VDDD | 2.45 uA |
| all | | 572.1 uA, 0.687 mW |

Over twelve tt mismatch samples (`make power-spread` on the same commit) the chain's power lies between 0.686 and 0.707 mW, with a sigma of 5.4 uW.

### Calibration statistics on the model

`make sweeps` calibrates 10,000 mismatch draws at each corner on the model with the controller, on the parameters of the model bench of the current core (commit d663b92, seeds and method in the sweep reports under doc/sweeps). No draw ended above 0.5 mV: the residual sigma was 0.104, 0.097 and 0.111 mV at tt, slow and fast, and the worst 0.37, 0.32 and 0.49 mV. Noisy votes left 19 %, 17 % and 23 % of the draws one step from the noise-free code (three draws at fast two steps), and every search took 155 cycles. The DAC's DNL at the mid-scale carry has a sigma of 0.096 LSB (worst -0.38 LSB of 10,000 draws, none non-monotonic). The untrimmed offset derived from device mismatch, with every matched pair run alone on the kit's mismatch models and the latch referred through the gain at the decision, is 2.75 mV at tt, against 2.76 mV over 96 samples of the schematic core.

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

Every binding row of the specification is met. Two items stay open in `signoff/pending`.

The drift with the code frozen at 27 C reached 1.70 mV in tt sample 4 (code -13) against the stretch limit of 1.5 mV, where the last run before the tails were cut for the power bound gave 1.39 mV. The code cancels the latch's offset as the front end refers it through its gain at the decision, and that gain moves with temperature, so the converter should recalibrate after a large temperature change.

The second is a tool item. On signoff's extracted netlist the front end's gain 0.2 ns after the rising edge is 0.77 of its settled gain at slow, against an aim of 0.8 (0.81 at tt and 0.89 at fast). That netlist books the whole Metal1 of each preamp output as n+ junction on one finger of its neutralizer, 38 pm² that is not drawn. With that finger's junction as drawn the ratio is 0.854, 0.814 and 0.930 at tt, slow and fast (`make decision-gain` in the same run, the note on the neutralizers' junction). Every other figure here comes from signoff's netlist and carries the extra junction.

Power meets the specification's 0.8 mW with 93 uW of margin and the project's 0.72 mW with 13 uW (0.707 mW), the decision time at slow with 0.57 ns, the kickback at fast with 0.36 mV, the noise at fast with 0.10 mV, the trim range at slow with 7.2 mV and the DAC's settling at the first counted decision with 0.20 LSB.

## Stability and start-up

No block has a feedback amplifier or a self-biased loop (every bias line is a mirror of the 10 uA reference, and the only loop, the calibration search, is digital and ends), so no stability or start-up row applies.
