# VIGIL-COMP

VIGIL-COMP is a self-calibrating comparator macro on IHP SG13G2 (sg13_lv devices only) for a 10-bit, 1.2 Vpp differential SAR ADC clocked at 200 MHz. It must resolve half an LSB (0.59 mV) after calibration. PMOS source followers lift the 0.3 V input common mode, a resistively loaded NMOS preamp amplifies, and a StrongARM latch with an SR stage decides once a clock. Offset is cancelled by an auxiliary NMOS pair beside the input pair, driven by an 8-bit sign-magnitude current-steering DAC. At power-up the controller `vigil_cal` shorts the inputs to VCM and runs a binary search on the DAC code with the followers, preamp and latch inside the loop.

```
 INP ──[series]──┬──►┌────────┐   ┌──────────────┐   ┌────────────┐
 VCM ──[shunt]───┘   │ shift  ├──►│ preamp + aux ├──►│ StrongARM  ├──► OUTP/OUTN ──► kit flop ──► dec
 INN ──[series]──┬──►│ 2 x SF │   │ rppd + bleed │   │ + SR latch │
 VCM ──[shunt]───┘   └───▲────┘   └──▲───────▲───┘   └─────▲──────┘
                         │           │ DACP/N│             CLK
 IREF 10 uA ──► bias ────┴───────────┴───────┴──── dac ◄── TRIM_S, TRIM_M[6:0], CAL ◄── vigil_cal ◄── dec
```

## Results

RESULTS_TABLE

## Running it

The main job, the whole chain at the typical corner (power-up, calibration by the controller under d_cosim, ramps through the trip point, +/-1.17 mV and recovery from +/-300 mV):

    make chain

The tests (netlists and the controller built from source, measurement tests, the controller's d_cosim smoke test, then the whole sign-off):

    make test

CI runs `.ci/run`, which installs what is missing and calls `make test`.

The project needs the sign-off tool `signoff`, installed on the machine, besides ngspice, xschem, Icarus Verilog and the IHP SG13G2 PDK under `$PDK_ROOT`. `signoff run signoff/vigil.toml` judges every row of the specification at the typical, slow and fast corners. Its last line is its verdict, and only SIGNOFF PASS is signed off. Until every row is met and every part is built the verdict is SIGNOFF OPEN, and `signoff/pending` lists each open item with its reason.

## Cells

| Cell | Source | Contains |
|---|---|---|
| `vigil_shift` | `cells/vigil_shift.sch` | two PMOS followers (n-well on the source), their current sources, series and shunt calibration switches |
| `vigil_core` | `cells/vigil_core.sch` | `vigil_preamp` and `vigil_latch` |
| `vigil_preamp` | `cells/vigil_preamp.sch` | main and auxiliary pairs, rppd loads, PMOS bleed sources, neutralizing devices |
| `vigil_latch` | `cells/vigil_latch.sch` | StrongARM, clock buffer, SR stage, preamp output equalizer |
| `vigil_dac` | `cells/vigil_dac.sch` | 127 unit sinks (one instance a device), bit and sign switches, half-unit sink, rppd loads, MIM filter |
| `vigil_bias` | `cells/vigil_bias.sch` | 10 uA reference and cascoded outputs for the followers, the two tails and the DAC |
| `vigil_comp` | `cells/vigil_comp.spice` | the four cells above, hand-written SPICE |
| `vigil_cal` | `rtl/vigil_cal.sv` | calibration controller, run in ngspice through `cells/vigil_cal_cosim.spice` |

`vigil_comp` ports: INP INN VCM CLK OUTP OUTN CAL TRIM_S TRIM_M6..TRIM_M0 IREF VDDA VSSA. CAL also sets the DAC's half unit, so the top level has no port of its own for it.

## Calibration

The controller samples the flop's decision on each rising CLK edge. After reset release (two-flop synchroniser) it takes the sign from 16 votes at code 0, then tries bits 6 to 0, discarding three votes after each code change and clearing a bit when 8 or fewer of 16 votes keep the original majority. Done rises 155 cycles after reset release, and CAL falls with it. The half-unit DAC sink then joins the active side, which centres the residual offset within half a trim step.

After power-up the DAC's gate line carries about 42 pF and takes about 10 us to settle within 0.1 %. Reset must stay asserted, and CLK may stay still, until then; the chain bench releases reset 12 us after the supply ramp and prints the measured settling time.

## Benches

BENCH_TABLE

Figures in the results table come from the schematic netlists with estimated wire loads. Noise is an estimate: ngspice has no periodic noise analysis, so the front end comes from `.noise` referred to the input by its DC gain, and the latch from a seeded transient whose noise sources are sized from `.noise` of its input device.

Design notes, including each failure met on the way, are in `doc/notes/`, and the review of the plan is `doc/design_review.rst`.
