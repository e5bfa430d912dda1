# VIGIL-COMP

VIGIL-COMP is a self-calibrating comparator macro on IHP SG13G2 (sg13_lv devices only) for a 10-bit, 1.2 Vpp differential SAR ADC clocked at 200 MHz. It must resolve half an LSB (0.59 mV) after calibration. PMOS source followers lift the 0.3 V input common mode, a resistively loaded NMOS preamp amplifies, and a StrongARM latch with an SR stage decides once a clock. Offset is cancelled by an auxiliary NMOS pair beside the input pair, driven by an 8-bit sign-magnitude DAC whose binary-weighted current sinks are switched between the two outputs and a dump. At power-up the controller `vigil_cal` shorts the inputs to VCM and runs a binary search on the DAC code with the followers, preamp and latch inside the loop.

```
 INP ──[series]──┬──►┌────────┐   ┌──────────────┐   ┌────────────┐
 VCM ──[shunt]───┘   │ shift  ├──►│ preamp + aux ├──►│ StrongARM  ├──► OUTP/OUTN ──► kit flop ──► dec
 INN ──[series]──┬──►│ 2 x SF │   │ rppd + bleed │   │ + SR latch │
 VCM ──[shunt]───┘   └───▲────┘   └──▲───────▲───┘   └─────▲──────┘
                         │           │ DACP/N│             CLK
 IREF 10 uA ──► bias ────┴───────────┴───────┴──── dac ◄── TRIM_S, TRIM_M[6:0], CAL ◄── vigil_cal ◄── dec
```

## Results

| Row | Limit | Worst | Where | Range | Status |
|---|---|---|---|---|---|
| Wrong decisions at +/-1.17 mV after calibration, tt | 0 | 0 | every sample | 0 | met |
| Wrong decisions at +/-1.17 mV (and after +/-0.3 V and +/-0.6 V, both signs), every corner | 0 | 0 | every sample | 0 | met |
| Residual offset after calibration | 0.5 mV | 0.15 mV | tt sample 1 | 0.05 to 0.15 mV | met |
| Clock cycles from reset release to done | 160 | 155 | every sample | 155 | met |
| Supply power, 1.2 V, 200 MHz (VDDA and VDDD of the macro) | 0.8 mW | 0.689 mW | tt sample 2 | 0.682 to 0.689 mW | met |
| Supply power, project bound with room for mismatch (power_margin) | 0.72 mW | 0.689 mW | tt sample 2 | 0.682 to 0.689 mW | met |
| Trim range at the input, each sign | 25 mV min | 32.38 mV | slow sample 3 | 32.38 to 37.80 mV | met |
| Largest trim step at the input | 0.4 mV | 0.338 mV | slow sample 1 | 0.303 to 0.338 mV | met |
| Decision time at 0.6 mV overdrive, later of OUTP and OUTN | 2.0 ns | 1.524 ns | slow | 0.516 to 1.524 ns | met |
| Decision time of the drawn core alone (core bench) | 2.0 ns | 1.530 ns | slow | 0.514 to 1.530 ns | met |
| Input-referred noise (estimate for a reset preamp) | 0.35 mV | 0.330 mV | fast | 0.222 to 0.330 mV | met |
| Kickback at the pins through 2 kohm, single-ended peak, worst over inputs of 0, +/-1.17 mV, +/-0.3 V and +/-0.6 V, at tt, slow and fast | 0.6 mV | 0.448 mV | fast, input +0.6 V | 0.324 to 0.448 mV | met |
| The same at each process with both ends of the supply and of the temperature (kickback_supply_temp, twelve corners) | 0.6 mV | 0.472 mV | ss 1.08 V 85 C, input +0.6 V | 0.278 to 0.472 mV | met |
| DAC settling at each search step's first counted decision (dac_unsettled) | 0.25 LSB | 0.041 LSB | slow sample 1 | 0.006 to 0.041 LSB | met |
| Trip point in the cycle after +/-0.3 V or +/-0.6 V, less the running one, with the input moved at CLK's falling edge (overload_shift, project row, 50 ps maximum step) | 0.2 mV | 0.162 mV | slow, after +0.6 V | 0.065 to 0.162 mV | met |
| First decision after CLK held 20 ns low or high, less the running one (pause_shift, project row, 0.5 ns maximum step) | 0.15 mV | 0.111 mV | fast sample 4, held low | 0.016 to 0.111 mV | met |
| Offset at -40 and 85 C, code frozen at 27 C (stretch) | 1.5 mV | 0.73 mV | tt sample 4 | 0.14 to 0.73 mV | met |
| Systematic offset before trim (stretch) | 0.3 mV | 0.015 mV | every corner | 0.015 mV | met |
| Untrimmed offset, sigma of 8 samples (reported) | | 2.58 mV | tt | | reported |
| Model trim step against the transistors | 10 % | 0.35 % | slow | 0.25 to 0.35 % | met |
| Controller bench around the model at tt, slow and fast, failed checks | 0 | 0 | | 3426 checks a corner | met |
| Unknown outputs in the Icarus reset test | 0 | 0 | | | met |
| Routing violations of the controller | 0 | 0 | | | met |
| Setup slack at slow and fast, 5 % derate | 0 ns min | 0.492 ns | slow | 0.492 to 1.349 ns | met |
| Hold slack at slow and fast, 5 % derate | 0 ns min | 0.126 ns | fast | 0.126 to 0.300 ns | met |

These figures come from the `spec/table.md` of the two sign-off runs as `.ci/run` ran them on a clean clone on 2026-12-27 (commit 2cf05cb, "Overload bench on a 50 ps maximum step", whose circuit is that of ea1f4b8, "Latch: EQN falls through two rppd in series; kickback row at twelve corners"): `signoff run signoff/vigil_core.toml` and `signoff run signoff/vigil.toml` both ended SIGNOFF PASS, with every binding row, both stretch rows and every project row met, and the kickback row at twelve corners (`make kickback-corners`, between the two) was met. The run took 346.0 CPU-minutes (user 20613 s, system 149 s), over the project's 200, and 66 minutes on eight cores while other simulations shared the machine: the note on CI time gives where the time went, and the time stays an open item. A second clean-clone run, of commit 18a7dfe (documents only beyond 2cf05cb), gave the same two tables in 334.4 CPU-minutes (user 19927 s, system 137 s) and 55 minutes with nothing else running. On a machine with two cores that is about 170 minutes, past CI's 120. Every transistor bench simulates the core (preamp, auxiliary pair and latch) from its extracted layout and the shift cell, DAC and bias from their schematics, at the three corners (tt 1.2 V 27 C; slow ss 1.08 V -40 C; fast ff 1.32 V 85 C), with four fixed-seed mismatch samples where the row asks for them; the kickback row also runs at each process with both supply ends and both temperature ends. signoff marks these rows "met on the schematic" because the three other leaves are not drawn. The datasheet, `doc/datasheet.md`, gives the same run with the model's parameters and the main curves.

The drawn core passes DRC (the kit's main and maximal decks) and LVS, and covers 16657 um². The chain calibrated every sample at every corner in 155 cycles and then made no wrong decision, including the cycles that follow a full-scale input with a small input of either sign, and the DAC had settled within 0.041 LSB at the first counted decision of every search step; no chain run needed the bench's retry. The preamp's outputs settle with about 0.5 ns, so the latch decides on nearly all of the settled gain: the noise bench in the same run gave 3.08 against 3.17 at tt (0.97), 3.92 against 3.99 at slow (0.98) and 2.57 against 2.54 at fast (1.01), 0.2 ns after the rising edge. With the input moved at CLK's falling edge, a full-scale input in the cycle before moves the trip point by at most 0.162 mV (slow, after +0.6 V, on the overload bench's 50 ps step), and a clock held still for 20 ns by at most 0.111 mV (fast sample 4, held low, on the pause bench's 0.5 ns step, which is an open item: on 50 ps that sample gave 0.062 mV). The kickback at the pins is worst with a full-scale input: 0.415, 0.324 and 0.448 mV at tt, slow and fast, with inputs of -0.6, -0.3 and +0.6 V, against 0.156, 0.097 and 0.220 mV at +/-1.17 mV, and over each process at both ends of the supply and of the temperature at most 0.472 mV, at ss 1.08 V 85 C after +0.6 V (0.409 mV at ff 1.32 V -40 C, where the circuit before gave 0.702 mV). With less gain in front of it, the latch's own noise and offset count for more at the input, and the wider bandwidth adds front-end noise, so the noise at fast is 0.330 mV; the untrimmed sigma over the eight tt samples is 2.58 mV, and the trim range of 32 mV covers the spread with margin at every case of the calibration yield report (below). The drift with the code frozen is at most 0.73 mV (tt sample 4). Power lies between 0.682 and 0.689 mW at tt. The latch is drawn as one half and its mirror image, so the systematic offset meets its stretch row. The four planted faults (two in circuits, one in the layout, one in the controller) were each caught by their sign-off run.

## Running it

The main job, the whole chain at the typical corner (power-up, calibration by the controller under d_cosim, ramps through the trip point, +/-1.17 mV and recovery from +/-0.3 V and +/-0.6 V):

    make chain

The tests (netlists and the controller built from source, measurement tests, the controller's d_cosim smoke test, then the whole sign-off):

    make test

CI runs `.ci/run`, which installs what is missing and calls `make test`. Between the two sign-off runs, `make test` runs the kickback bench at the ten corners of the supply and temperature ends that the sign-off corners leave:

    make kickback-corners

The front end's gain at the decision against its settled gain at tt, slow and fast on a copy of the extracted core whose neutralizers keep the junctions they draw, failing below 0.8 (outside CI; it stood in for a tool item while the neutralizers' tied net was a preamp output, and the noise bench now measures the same ratio on signoff's netlist):

    make decision-gain

The datasheet's plots are drawn from the bench folders of the last whole sign-off run (matplotlib, outside CI):

    make plots SIGNOFF_RUN=build/signoff/vigil/spec

The model's long sweeps (10,000 calibrations a corner, the untrimmed offset, the DAC's DNL) run outside CI and write doc/sweeps:

    make sweeps

The latch's own trip point at its inputs on the extracted core, beside the offset bench's trip point, at tt, slow and fast without mismatch (outside CI):

    make latch-trip

On commit a6eb826 (a checkout without changes) it gave +0.088, +0.225 and -0.049 mV at the latch's inputs at tt, slow and fast (bisection to 20 uV), where the offset bench's trip point at the input was +0.015, +0.044 and -0.015 mV.

The controller bench's three parameter files, from the model bench on the drawn core at tt, slow and fast (outside CI; commit the files it writes):

    make logic-params

Power over twelve tt mismatch samples (CI's four and eight of seed 1), against the project's 0.72 mW, written to the report Power over mismatch samples in doc/notes, and each block's supply current at tt (both outside CI):

    make power-spread
    make power-split

The pause bench on eight mismatch samples at tt and four at slow and fast, written to the report Trip point after a clock pause, over mismatch samples, in doc/notes (outside CI):

    make pause-spread

The calibration yield, the offset and trim benches with eight mismatch samples at tt, slow, fast and the crossings ss_hot and ff_low, writes doc/sweeps/calibration_yield.md (outside CI):

    make yield

On commit a6eb826 its margin (trim range less the mean's magnitude less 4.5 sigma) was positive at every case, least at fast (8.35 mV, sigma 5.54 mV over the eight samples) and ff_low (8.96 mV).

The project needs the sign-off tool `signoff`, installed on the machine, besides ngspice, xschem, Magic, Icarus Verilog, Yosys, OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME`, and the IHP SG13G2 PDK under `$PDK_ROOT`. `signoff run signoff/vigil.toml` judges every row of the specification at the typical, slow and fast corners. Its last line is its verdict, and only SIGNOFF PASS is signed off. A stretch row is printed and gates nothing. `signoff/pending` lists what is still open with its figures and recorded attempts, and CI prints that list.

## Cells

| Cell | Source | Contains |
|---|---|---|
| `vigil_shift` | `cells/vigil_shift.sch` | two PMOS followers (n-well on the source), their current sources, transmission-gate series switches and shunt calibration switches |
| `vigil_core` | `cells/vigil_core.sch`, drawn by `layout/vigil_core.tcl` | `vigil_preamp` and `vigil_latch`; the one drawn cell, signed off by `signoff/vigil_core.toml` and simulated extracted in every bench |
| `vigil_preamp` | `cells/vigil_preamp.sch` | cascoded main pair with its own cascode bias, auxiliary pair, rppd loads, PMOS bleed sources, neutralizing devices |
| `vigil_latch` | `cells/vigil_latch.sch` | StrongARM, clock buffer, SR stage, preamp output equalizer closed by the decision (NOR of SP and SN, opening delay M41) |
| `vigil_dac` | `cells/vigil_dac.sch` | binary-weighted unit sinks (one stack of 2^k unit fingers a bit), bit and sign switches, half-unit sink, rppd loads and return resistor, MIM filter |
| `vigil_bias` | `cells/vigil_bias.sch` | 10 uA reference and cascoded outputs for the followers, the two tails and the DAC |
| `vigil_comp` | `cells/vigil_comp.spice` | the four cells above and the kit's clock gate `sg13g2_lgcp_1`, hand-written SPICE |
| `vigil_cal` | `rtl/vigil_cal.sv` | calibration controller, run in ngspice through `cells/vigil_cal_cosim.spice` |
| `vigil_comp_model` | `rtl/vigil_comp_model.sv` | real-number model of the comparator (offset, trim transfer with the auxiliary pair's compression and the half unit, seeded noise, decision delay against overdrive), with parameters from the `model` bench at each corner |

`vigil_comp` ports: INP INN VCM CLK CLK_CAL OUTP OUTN CAL TRIM_S TRIM_M6..TRIM_M0 IREF VDDA VDDD VSSA. CAL also sets the DAC's half unit, so the top level has no port of its own for it. CAL is also the enable of the kit's clock gate `sg13g2_lgcp_1`, placed in `vigil_comp` on VDDD, whose output CLK_CAL clocks the controller. The gate shuts once the search ends and opens again on reset (see the note on the controller clock gate).

## Layout

The core (`vigil_core`) is drawn by one Magic script, `layout/vigil_core.tcl`, from a table of devices and rows with the kit's device generators, and `make layout` writes its GDS to build/gds (no GDS is committed). The main pair, cascodes and auxiliary pair are common-centroid with dummies, and the preamp outputs run between supply tracks alike on both sides, except in the channel above the VCAS row, where the neutralizers' gate tracks now lie beside the DAC lines without a mirror image (the note on the preamp output tracks, not yet redrawn). The latch is drawn as its left half and that half's mirror image about the axis, with the clock buffer, the tail, EQN and M41 on the axis. The equalizer's pull-down resistors REQ1 and REQ2 sit in the resistor row beside the preamp's loads, one on each side, and EQS reaches them on a spine left of the latch's tracks. Only the nets that the circuit makes cross (the cross-coupled XP and XN, OUTP and OUTN of the SR stage, and the inner nodes of the NOR stacks) run on full-width tracks, each pair between tracks that are alike above and below. `layout/symmetry.py` lists every coupling of the extracted core that differs from its mirror image. `signoff run signoff/vigil_core.toml` checks DRC (the kit's main and maximal decks), LVS and extraction and judges the core's decision time on the extracted netlist at the three corners. The layout notes in doc/notes give each failure met while drawing it.

![vigil_core layout](doc/vigil_core_layout.png)

## Preamp reset

An equalizer (PMOS M40, 8 um in one finger) shorts the preamp outputs from the latch's decision until shortly after the next falling clock edge, so the preamp amplifies from zero for most of the low phase and the latch decides on close to its settled gain. EQN is a NOR of the SR stage's inputs SP and SN, drawn as two stacks with the inputs in opposite order so both see the same load. It falls one gate after the latch decides, through two rppd resistors in series below its pull-downs (REQ1 and REQ2, 0.5/13.25 each, about 13.8 kohm), so M40 closes slowly on the 0.4 V that a full-scale input leaves between the outputs and the step does not reach the pins. The resistors' time constant moves with neither the supply nor the temperature, so EQN falls over about the same time at every corner (the note on kickback with a full-scale input). Its pull-up goes through a long PMOS (M41, W/L 0.5/0.3), which holds the outputs shorted for about 0.8, 1.1 and 0.6 ns after the falling edge at tt, slow and fast on the drawn core, until the pins and followers are back from a full-scale input. The note on equalizer timing gives each attempt and the figures behind these sizes.

The preamp's loads are rppd 1/10.6 with the bleed sources in five fingers, so each output settles with about 0.5 ns, and the latch decides on almost all of the settled gain. A pause of the clock or a full-scale input in the cycle before therefore moves the trip point little (the overload and pause benches), where the longer loads of the earlier design kept 0.3 to 1.1 mV of that history. The neutralizers have their drain and source on DACP and DACN, so the preamp outputs carry none of their junction. MOS capacitors on IB_PRE and IB_AUX hold the tail bias lines against the kick of EQN. The note on the memory of the front end gives the attempts.

VCAS follows the cascode's Vgs. A copy of the bleed bias (M17, 8.1 uA) feeds a replica of MC1 at a tenth of its current (M15) over an NMOS diode of W/L 1/3 (M16), whose Vgs of about 0.55 V at every corner sets the cascode sources. At slow VCAS stays 57 mV under VDDA, where M1 needs it, and at tt and fast it sits 0.2 to 0.4 V lower, so the cascodes stay saturated with a full-scale input and keep the equalizer's step and the latch's clock edges away from the tail and the input pins. The note on kickback with a full-scale input gives the attempts.

## Calibration

The controller samples the flop's decision on each rising CLK edge. After reset release (two-flop synchroniser) it takes the sign from 16 votes at code 0, then tries bits 6 to 0, discarding three votes after each code change and clearing a bit when 8 or fewer of 16 votes keep the original majority. Done rises 155 cycles after reset release, and CAL falls with it. The half-unit DAC sink then joins the active side, which centres the residual offset within half a trim step.

After power-up the DAC's gate line carries about 42 pF and takes about 6 us at tt to settle within 0.1 %. Reset must stay asserted, and CLK may stay still, until then. The chain bench's full power-up releases reset 12 us after the supply ramp and prints the measured settling time (`bias_settle_us`).

The controller's own testbench (`logic` bench) runs `vigil_cal` in Icarus around the real-number model `vigil_comp_model`, wired as in the macro with a flop on the falling CLK edge and the clock gate. It judges every end code by the rule of the search on the model's trip points: for TRIM_S = 1 the residual trip point must stay below zero and the next code up must cross it, for TRIM_S = 0 it must stay at or above zero. Exact ties come from scripted votes, because a noise-free model never ties. The `reset` bench reads every output bit for X and Z around reset, with the clock running and still, and `tests/test_rtl.py` shows that it counts on copies of the controller with one reset assignment removed. The planted fault `tests/faults/cal_tie_kept.patch` keeps a bit on a tie when TRIM_S is 1, and the `logic` bench catches it.

The sweeps on the model (`make sweeps`, by hand and outside CI) run the model bench at tt, slow and fast, then calibrate 10,000 mismatch draws at each corner on that corner's parameters, once without noise and once with it. The residual is the model's own trip point at the end code with CAL low, so it includes the corner's half unit (`dac_weight_half`). The three reports under doc/sweeps (Calibration sweep on the model, Untrimmed offset of the model, DNL of the trim DAC) name the commit and seeds that made them. In the calibration sweep on commit a6eb826 (`make sweep-calibration`) no draw ended above 0.5 mV without noise; with each corner's noise the residual sigma was 0.123, 0.108 and 0.136 mV at tt, slow and fast, and three draws of 10,000 at fast ended above 0.5 mV (worst 0.518 mV), where the run on commit d663b92, before the preamp's loads were cut, had none (worst 0.49 mV). Every search took 155 cycles. The offset sigma derived from device mismatch, with every matched pair run alone on the kit's mismatch models and the latch pairs weighted as simulated on the drawn core, is 4.07, 3.15 and 5.55 mV at tt, slow and fast (commit 61a22ec), against 4.14, 3.25 and 5.64 mV over 96 samples of the offset bench on the drawn core. `make offset-sigma` compares it with 32 samples a corner, where it misses 20 % at tt and slow (the pending list and the note on the model's offset sigma). `make sweeps SWEEP_SOURCE=case` runs the sweeps on the testbench's typical figures instead.

## Benches

Every bench drives the inputs through 2 kohm from sources with 50 ps edges, clocks the comparator through a kit buffer on a supply of its own, and loads OUTP and OUTN with kit flops clocked on the falling edge through a kit inverter. Where a bench moves the input, its sources step over 50 ps from the start of the clock source's falling edge, so the input has reached its new level at CLK's falling edge; the input must do so in use, because an input that moves later in the low phase (for example from a flop that takes the decision on the falling edge) is decided wrong after a full-scale input. The one exception is the noise bench's latch transient, which runs the latch schematic alone for about 700 decisions and loads its outputs with kit capacitors of the flops' D-pin capacitance (1.55 fF), because the flops took two thirds of its time. Supplies come from the corner. Every bench simulates the extracted core with the schematics of the other leaves. CPU time is the user time of one `signoff sim signoff/vigil.toml BENCH --corner tt --samples 0` (for `core`, `signoff sim signoff/vigil_core.toml core --corner tt`) under `/usr/bin/time`, on the extracted core, with up to four such runs sharing the machine.

| Bench | Kind | What it does | Prints | CPU a run |
|---|---|---|---|---|
| `chain` | `benches/chain.sp`, run by `benches/chain.py` | calibration by `vigil_cal` under d_cosim on the gated clock, up and down ramps through the trip point (0.1 mV a cycle, +/-0.8 mV), 16 cycles at +/-1.17 mV, then each of +0.3, -0.3, +0.6 and -0.6 V (pins at 0.6 and 0.0 V) twice, followed once by 1.17 mV of the opposite sign and once of the same sign. The first mismatch sample of a corner ramps the supplies with CLK still and reset held for 12 us; the others start from the operating point with reset held and the clock starts at 0.1 us. A run that stops with a time step too small runs once more with a 1 ns maximum step (`retried_runs`) | wrong_decisions, recovery_wrong, full_scale_recovery_wrong (both orders), same_sign_recovery_wrong, residual_offset_mv, cal_cycles, dac_unsettled_lsb (DACN - DACP at each search step's first counted decision against its value at the step's last vote), dac_lsb_mv, dac_vote_spread_lsb, power_mw (VDDA and VDDD of the macro), gated_edges_after_done, bias_settle_us or bias_drift_ppm, trim_code | 5.0 min with the power-up |
| `trim` | `benches/trim.py` | DC null input at all 255 signed codes by a bench servo, one operating point a code by gmin stepping, a code that fails every stepping method retried alone from its neighbours' null, DAC in its search state | range_mv, step_max_mv, slope_mv (signed), nonmonotonic, retried_codes | 1.5 min |
| `decision` | `benches/decision.sp`, run by `benches/decision.py` | trip point by bisection (+/-60 mV, 12 halvings), then +/-0.6 mV about it alternating each cycle, code 0; every timed edge is the later of OUTP and OUTN, and the run fails unless the applied overdrive is within 5 % of 0.6 mV | decision_ns, decision_outp_ns, decision_outn_ns, overdrive_low_mv, overdrive_high_mv, decision_wrong, trip_point_mv | 1.6 min (on commit fb82fe4, with eight other jobs on the machine) |
| `noise` | `benches/noise.py` | `.noise` of the front end; the front end's gain 0.2 ns after the rising edge and with the clock still, from two short transients about the trip point; latch transient with seeded noise on the latch schematic (the drawn core is flat), about 700 decisions fitted by maximum likelihood | noise_mv, noise_dc_gain_mv, decision_gain, settled_gain, front_end_growth, part_*_mv, latch_input_sigma_mv with its standard error, headroom_*_mv (Vds less Vdsat) | 3.0 min |
| `kickback` | `benches/kickback.sp`, read by `benches/kickback.py` | clock running, sources behind 2 kohm held still for three cycles at each of 0, +1.17 mV, -1.17 mV, +0.3 V, -0.3 V, +0.6 V and -0.6 V (pins between 0 and 0.6 V), the last two cycles of each read | kickback_mv (worst single-ended peak over the levels) with its level kickback_level_mv, kickback_0_mv to kickback_m600_mv for each level, and at +/-1.17 mV kickback_differential_mv, preamp_common_mode_mv and follower_common_mode_mv | 1.2 min |
| `offset` | `benches/offset.py` | trip point at code 0 by bisection over 13 transients of two evaluations | offset_mv, offset_abs_mv | 1.0 min |
| `overload` | `benches/overload.py`, with the search in `vigil/trip.py` | trip point in the cycle right after +0.3, -0.3, +0.6 and -0.6 V against the fifth of five running cycles at the trial input, without mismatch; a wide search on two-cycle runs, then each trip point to 30 uV within +/-2 mV of it, the next input placed from the latch's regeneration time; 50 ps maximum step (`--at max_step_ps=25` runs another; halving it moved no figure by more than 17 uV) | overload_shift_mv (largest magnitude), overload_shift_p300_mv, _m300_mv, _p600_mv, _m600_mv, running_trip_mv, trials, retried_runs | about 3.2 min (1.5 times the 2.1 min that the 0.5 ns step took in the clean-clone run of 87bdaa5, from runs of both steps side by side) |
| `pause` | `benches/pause.py`, with the search in `vigil/trip.py` | the first decision after CLK held 20 ns low and after it held 20 ns high, each against the trip point after 16 running cycles at the same input, device under test first as in the offset bench; 0.5 ns maximum step (`--at max_step_ps=50` runs another) | pause_shift_mv (larger magnitude), pause_low_shift_mv, pause_high_shift_mv, running_trip_mv, trials, retried_runs | 2.4 min a sample (clean-clone run of 87bdaa5) |
| `drift` | `benches/drift.py` | noiseless trim search at 27 C, then bisection at -40 and 85 C, first within +/-4 mV | offset_mv (larger magnitude) | 1.9 min |
| `logic` | `tb/vigil_cal_tb.sv`, run by `benches/logic.py` | `vigil_cal` in Icarus around `vigil_comp_model`, once on each of the parameter files `tests/cases/logic/{tt,slow,fast}_params.txt` written by `make logic-params`: every code of both signs, zero, exact trip points, beyond the range, uneven DAC weights, scripted ties, seeded noise, resets during and after the search, the code held after done; a run with no check fails | failures, failures_CORNER, checks_CORNER | 9 s (on commit fb82fe4) |
| `reset` | `tb/vigil_cal_reset_tb.sv`, run by `benches/reset.py` | every output bit of `vigil_cal` read for X and Z around reset, with the clock running and still; a run that read nothing fails | unknown_outputs, reads | 1 s |
| `model` | `benches/model.py`, with `tb/vigil_comp_model_step_tb.sv` in Icarus | each block alone gives the real-number model's parameters (written to `vigil_comp_model.params` in the run folder), then the model's trim step against the DC null of the whole front end through `vigil_comp` at +/-5, 10, 20 and 40 | trim_step_error_pct, model_step_mv, front_end_step_mv, every parameter, model_delay_ns beside core_delay_ns | 1.5 min, before the two gain runs (about 14 s) were added |
| `flow` | `flow/run.sh`, run by `benches/flow.py` | `vigil_cal` through Yosys (slang) and the stock OpenROAD flow scripts on ihp-sg13g2 at 200 MHz, slow and fast Liberty corners, 5 % derate (the note on the controller flow) | route_violations, setup and hold slack at slow and fast | 1.6 min |
| `gain` | `benches/gain.py`, in `signoff/vigil_junction.toml` (`make decision-gain`) | the noise bench's trip point and its two gain transients, on a copy of the extracted core with the neutralizers' junctions as drawn (`layout/junction.py`); `benches/gain_check.py` fails any corner below 0.8 | decision_gain, settled_gain, decision_gain_ratio | 0.8 min |
| `core` | `benches/core.sp`, run by `benches/core.py`, in `signoff/vigil_core.toml` | the extracted core alone, driven by the project's shift, DAC and bias cells: trip point by bisection (+/-60 mV), then +/-0.6 mV about it, timing the later of OUTP and OUTN and checking the applied overdrive as the decision bench does | decision_ns, decision_wrong, trip_point_mv | 1.6 min (on commit fb82fe4, with eight other jobs on the machine) |

The chain's stimulus after calibration is the committed file `benches/chain_stimulus.spice`, written by `benches/chain_stimulus.py`; the bench fails when the file differs from what the script writes. Where the CPU time goes, and what each cut kept, is in the note on CI time.

The block checks under `benches/blocks/` (DAC transfer, settling and mismatch, bias currents) are run by hand with ngspice and are not part of the sign-off. `make kickback-corners`, which `make test` runs, judges the kickback row at each process (tt, ss with wcs passives, ff with bcs passives) with both ends of the supply and of the temperature, the ten corners that slow and fast leave (the row kickback_supply_temp of `signoff/vigil_crossings.toml`); in the run above the worst was 0.472 mV at ss 1.08 V 85 C after +0.6 V, and every corner met the 0.6 mV. `make crossings` runs the front end's short benches and the block decks at four cases between the sign-off corners (the note on crossings), and the overload bench at ff 1.32 V -40 C, where the equalizer opens earliest, outside CI. On commit 2cf05cb every case met every row. The noise came closest, 0.334 mV at ff 1.08 V 85 C, then the kickback at ff 1.32 V 85 C with wcs passives, 0.513 mV after -0.6 V, and the overload shift at ff 1.32 V -40 C was 0.009 mV.

Noise is an estimate, because ngspice has no periodic noise analysis. The front end's parts come from `.noise` at the preamp outputs. A short transient of the whole front end gives the gain reached 0.2 ns after the rising edge (`decision_gain`), and the same deck with the clock still gives the settled gain. Every front-end part is referred to the input through the settled gain and then grows by sqrt((2 - g) / g), with g the ratio of the two gains, as for a single-pole stage released from zero (the note on the noise of a reset preamp). The latch's own noise comes from a seeded transient of the latch schematic with noise sources sized from `.noise` of its input devices, fitted over about 700 decisions (standard error printed beside it), and is referred to the input through `decision_gain`. The bench also prints `noise_dc_gain_mv`, every part over the DC gain, as before.

Design notes, including each failure met on the way, are in `doc/notes/`, and the review of the plan is `doc/design_review.rst`.
