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

The DAC's unit sinks put about 42 pF of gate on the DAC's bias line, so the bias needs several microseconds after the supplies come up. Reset must be held, and CLK may stay still, until the bias lines are within 0.1 % of their final values: RESET_HOLD_SETTLE. A reset later in operation needs no such hold, because the bias is already settled, and it restarts the search at once (the gate opens with CAL).

## Results

RESULTS_TABLE

## Curves

The plots are drawn by `make plots` (the script `doc/plots.py`) from the bench folders of the sign-off run that the results table names.

The trim transfer is the DC null input of the front end at each signed code (trim bench, first mismatch sample of each corner) beside the model with that corner's parameters, both less their value at code 0, in the search state. The lower panel gives the step of each code.

![trim transfer](trim_transfer.png)

The decision time is the delay from the CLK edge to OUTP. The points are the core alone (model bench, worst of both signs at each overdrive) and the whole front end at 0.6 mV (decision bench), and the lines are the model, fitted at 1, 3 and 15 mV. The dotted line is the 2.0 ns limit.

![decision time against overdrive](decision_time.png)

The noise parts are the noise bench's estimate at each corner, referred to the input. ngspice has no periodic noise analysis, so the front end comes from `.noise` referred by its DC gain and the latch from a seeded transient of its input devices.

![noise parts](noise_parts.png)

The drawn core (`vigil_core`, Magic, the kit's device generators) and the routed controller (`vigil_cal`, the stock OpenROAD flow):

![vigil_core layout](vigil_core_layout.png) ![vigil_cal routed](vigil_cal_routed.png)

## Open and stretch rows

OPEN_ROWS

## Stability and start-up

No block has a feedback amplifier or a self-biased loop (every bias line is a mirror of the 10 uA reference, and the only loop, the calibration search, is digital and ends), so no stability or start-up row applies.
