# Crossings

The three sign-off corners pair slow devices with low supply and cold, and fast devices with high supply and heat. A block can still fail where these meet differently, so we run each block's shortest bench at four more cases: fast devices hot at low supply, slow devices hot, and the passives (rppd and MIM) at the opposite extreme to the devices. `make crossings` runs them all outside CI and writes its logs to build/crossings. Every figure below is without mismatch.

## Cases

| Case | Devices | Supplies | Temperature | rppd and MIM |
|---|---|---|---|---|
| slow (sign-off corner, for reference) | ss | 1.08 V | -40 C | wcs |
| ff low | ff | 1.08 V | 85 C | bcs |
| ss hot | ss | 1.08 V | 85 C | wcs |
| ss bcs | ss | 1.08 V | -40 C | bcs |
| ff wcs | ff | 1.32 V | 85 C | wcs |

## Front end

The front-end benches run under signoff on the configuration `signoff/vigil_crossings.toml`, which adds the four cases as corners of their own (devices, supplies, temperature and the rppd, MIM and HBT corner) to `signoff/vigil.toml`. The core is the extracted layout, the other leaves their schematics. Every figure is without mismatch.

| Figure | slow | ff low | ss hot | ss bcs | ff wcs | Limit |
|---|---|---|---|---|---|---|
| kickback, single-ended | 0.047 mV | 0.076 mV | 0.034 mV | 0.037 mV | 0.118 mV | 0.6 mV |
| decision time | 1.844 ns | 0.872 ns | 1.725 ns | 1.968 ns | 0.573 ns | 2.0 ns |
| trip point of the decision bench | -2.13 mV | -6.46 mV | -7.29 mV | -2.91 mV | -6.00 mV | |
| noise | | 0.213 mV | 0.200 mV | 0.154 mV | 0.202 mV | 0.35 mV |
| front-end gain | | 5.16 | 6.07 | 7.02 | 6.10 | |
| trim range, each sign | 32.3 mV | 31.2 mV | 34.8 mV | 27.7 mV | 39.6 mV | 25 mV min |
| largest trim step | 0.272 mV | 0.253 mV | 0.286 mV | 0.228 mV | 0.325 mV | 0.4 mV |

These figures predate the cut of the preamp's tails for the power bound (commit 9ec0b8a) and the repairs to the decision bench, and `make crossings` has not been run since. The repaired decision bench gave 1.428 ns at ss bcs on commit a66a8c8 (the note on the repairs to the benches), where this table has 1.968 ns from the old bench. The slow column comes from the sign-off corner (decision: `signoff sim signoff/vigil.toml decision --corner slow --samples 0` on the extracted core; kickback and trim from the schematic runs of the note on kickback). Every case meets every row. The tightest is decision time with ss devices and bcs rppd and MIM, 1.968 ns against 2.0 ns, because the low-resistance loads lower the preamp's output swing into a slow latch; the core bench gives 1.897 ns there. The first run of that case read each search decision 2 ns after the rising edge, which the drawn core had not yet reached, so the bisection found a wrong trip point and no cycle flipped OUTP. The decision and offset benches now read the decision after the falling edge, where the SR stage holds it.

On the schematic, before the core was drawn, the cascode kept only 5 mV of Vds over Vdsat at ff low, and noise was 0.275 mV at ff low and 0.261 mV at ss hot. The design review of the first cut had 0.394 and 0.358 mV there.

Command:

    make crossings

### On the preamp that settles within its window

`make crossings CROSSING_JOBS=8` on a checkout of commit 92cedae without changes, with the preamp's loads at rppd 1/10.6 and the overload bench at ff 1.32 V -40 C (case ff_cold), where the equalizer opens earliest:

| Figure | ff low | ss hot | ss bcs | ff wcs | ff cold | Limit |
|---|---|---|---|---|---|---|
| kickback, single-ended | 0.162 mV | 0.110 mV | 0.107 mV | 0.237 mV | | 0.6 mV |
| decision time, later of OUTP and OUTN | 0.763 ns | 1.353 ns | 1.562 ns | 0.510 ns | | 2.0 ns |
| noise | 0.332 mV | 0.319 mV | 0.240 mV | 0.301 mV | | 0.35 mV |
| gain at the decision, settled gain | 2.46, 2.53 | 2.82, 2.92 | 3.29, 3.33 | 3.03, 3.07 | | |
| trim range, each sign | 32.9 mV | 36.7 mV | 29.1 mV | 41.8 mV | | 25 mV min |
| largest trim step | 0.267 mV | 0.302 mV | 0.241 mV | 0.343 mV | | 0.4 mV |
| overload shift (after +0.3, -0.3, +0.6, -0.6 V) | | | | | 0.055 mV (-0.014, +0.025, -0.046, +0.055) | 0.2 mV |

Every case meets every row. The noise is now the tightest: 0.332 mV at ff low and 0.319 mV at ss hot, where the lower gain and wider bandwidth of the new loads cost the same as at fast (0.327 mV). The overload shift at ff cold fell from 0.585 mV (design review, finding R18) to 0.055 mV. The DAC settled within 12 ns in every case (at most 9.08 ns, at slow), and the preamp's tail current from the bias cell changed by less than 0.08 % over +/-150 mV of its output voltage in the three bias cases (ib_pre_change_pct; the bias cell did not change).

### With the cascode bias that follows its Vgs

`make crossings` on commit f110d0b (the kickback bench over seven input levels, VCAS from the replica diode stack, M42 in series with the pull-downs of EQN), on a checkout whose only change was a note:

| Figure | ff low | ss hot | ss bcs | ff wcs | ff cold | Limit |
|---|---|---|---|---|---|---|
| kickback, single-ended, worst of 0 to +/-0.6 V | 0.403 mV (+0.6 V) | 0.509 mV (+0.6 V) | 0.212 mV (+0.6 V) | 0.534 mV (-0.6 V) | | 0.6 mV |
| kickback at +/-1.17 mV | 0.148 mV | 0.104 mV | 0.103 mV | 0.212 mV | | |
| decision time, later of OUTP and OUTN | 0.768 ns | 1.361 ns | 1.571 ns | 0.513 ns | | 2.0 ns |
| noise | 0.334 mV | 0.316 mV | 0.241 mV | 0.302 mV | | 0.35 mV |
| gain at the decision, settled gain | 2.45, 2.51 | 2.84, 2.91 | 3.28, 3.33 | 3.05, 3.05 | | |
| trim range, each sign | 33.3 mV | 37.0 mV | 29.2 mV | 42.3 mV | | 25 mV min |
| largest trim step | 0.270 mV | 0.303 mV | 0.241 mV | 0.346 mV | | 0.4 mV |
| overload shift (after +0.3, -0.3, +0.6, -0.6 V) | | | | | 0.044 mV (-0.014, +0.020, -0.033, +0.044) | 0.2 mV |

Every case meets every row. The kickback at full scale is tightest with ff devices and wcs passives (0.534 mV) and with ss devices hot (0.509 mV), where EQN falls latest; before the change it was 3.5 mV at ff low and 1.6 mV at ss hot (the note on kickback with a full-scale input). The noise at ff low stays the thinnest margin, 0.334 mV. The DAC and bias cells did not change, and the DAC decks again settled within 12 ns in every case (at most 9.08 ns, at slow).

### With the equalizer's pull-down resistors

`make crossings CROSSING_JOBS=4` on a checkout of commit 2cf05cb (EQN falls through REQ1 and REQ2, the overload bench on its 50 ps step) whose only changes were documents:

| Figure | ff low | ss hot | ss bcs | ff wcs | ff cold | Limit |
|---|---|---|---|---|---|---|
| kickback, single-ended, worst of 0 to +/-0.6 V | 0.404 mV (+0.6 V) | 0.472 mV (+0.6 V) | 0.201 mV (+0.3 V) | 0.513 mV (-0.6 V) | | 0.6 mV |
| kickback at +/-1.17 mV | 0.148 mV | 0.105 mV | 0.099 mV | 0.212 mV | | |
| decision time, later of OUTP and OUTN | 0.768 ns | 1.359 ns | 1.574 ns | 0.512 ns | | 2.0 ns |
| noise | 0.334 mV | 0.316 mV | 0.240 mV | 0.302 mV | | 0.35 mV |
| gain at the decision, settled gain | 2.45, 2.51 | 2.84, 2.91 | 3.29, 3.33 | 3.05, 3.05 | | |
| trim range, each sign | 33.3 mV | 37.0 mV | 29.2 mV | 42.3 mV | | 25 mV min |
| largest trim step | 0.270 mV | 0.303 mV | 0.241 mV | 0.346 mV | | 0.4 mV |
| overload shift (after +0.3, -0.3, +0.6, -0.6 V) | | | | | 0.009 mV (+0.005, -0.009, -0.001, -0.002) | 0.2 mV |

Every case meets every row. The kickback is tightest with ff devices and wcs passives at 1.32 V and 85 C (0.513 mV after -0.6 V); the noise at ff low is unchanged at 0.334 mV and stays the thinnest margin. The DAC and bias cells did not change, and the DAC decks again settled within 12 ns in every case (at most 9.08 ns, at slow).

### Kickback at both ends of the supply and the temperature

The kickback row holds at every corner within 1.08 to 1.32 V and -40 to 85 C. `signoff/vigil_crossings.toml` holds each process at both supply ends and both temperature ends, with the passives of that process's own sign-off corner (typical for tt, wcs for ss, bcs for ff), and its row `kickback_supply_temp` judges the kickback bench at those twelve corners. `make kickback-corners`, which `make test` and so CI run, covers the ten that the sign-off corners slow and fast do not. Single-ended peak at the pins in mV, the worst over the seven input levels with its level, and at +1.17 mV; the clean-clone run of commit 2cf05cb (slow and fast from its sign-off run):

| Process | 1.08 V, -40 C | 1.08 V, 85 C | 1.32 V, -40 C | 1.32 V, 85 C |
|---|---|---|---|---|
| tt | 0.278 (+0.6 V); 0.116 | 0.428 (+0.6 V); 0.124 | 0.405 (-0.6 V); 0.193 | 0.424 (-0.6 V); 0.193 |
| ss, wcs | 0.324 (-0.3 V); 0.097 | 0.472 (+0.6 V); 0.105 | 0.376 (-0.6 V); 0.166 | 0.396 (-0.6 V); 0.165 |
| ff, bcs | 0.312 (+0.6 V); 0.144 | 0.404 (+0.6 V); 0.148 | 0.409 (-0.6 V); 0.226 | 0.448 (+0.6 V); 0.220 |

The limit is 0.6 mV; every corner meets it, the nearest at ss 1.08 V 85 C after +0.6 V, where the equalizer closes latest. On the circuit before (commit 260cac3, M42 setting the fall of EQN), the same bench gave 0.702 mV at ff 1.32 V -40 C and 0.651 mV at tt 1.32 V -40 C (the note on kickback with a full-scale input).

## DAC

`ngspice -b DECK` in benches/blocks, with the decks dac_ss.sp, dac_ff_low.sp, dac_ss_hot.sp, dac_ss_bcs.sp and dac_ff_wcs.sp (run by `make crossings`). Settling is of DACN - DACP to 1/4 LSB after the worst of four steps. The first counted decision is made 15 ns after a code change, and the DAC must settle within 12 ns of it.

| Figure | slow | ff low | ss hot | ss bcs | ff wcs |
|---|---|---|---|---|---|
| LSB | 0.499 mV | 0.441 mV | 0.519 mV | 0.413 mV | 0.548 mV |
| full scale, each sign | 63.4 mV | 56.0 mV | 66.0 mV | 52.4 mV | 69.6 mV |
| monotonic | yes | yes | yes | yes | yes |
| dump (RET) at full code | 0.790 V | 0.823 V | 0.778 V | 0.841 V | 0.997 V |
| bus at full code | 0.676 V | 0.748 V | 0.667 V | 0.756 V | 0.914 V |
| bit node, bit 6 on | 0.361 V | 0.568 V | 0.425 V | 0.387 V | 0.751 V |
| settling of DACN - DACP, worst step | 8.6 ns | 5.8 ns | 8.1 ns | 5.7 ns | 7.6 ns |

The slowest case is the slow corner itself, 8.6 ns against 12 ns. With the dummy bus that evens the preamp's kick on the two outputs (the note on DAC settling) the block decks give 9.1 ns at slow, 6.1 ns at ff low, 8.6 ns at ss hot, 6.1 ns at ss bcs and 7.9 ns at ff wcs, and the other figures of this table are from the version before it. An earlier version of this table judged settling against a vote at 19 ns, which was wrong, and took 19.0 ns at slow and 18.2 ns with slow devices hot. The note on DAC settling has the cause and the fix, which made the output filter smaller and the RET capacitor larger.

The first run of ss bcs, with 1/9.4 loads, gave a full scale of 47.6 mV and would have left about 24.5 mV of trim range against the 25 mV minimum. The loads are now 1/10.4, and the trim bench gives 27.7 mV at ss bcs.

## Bias

`ngspice -b DECK` in benches/blocks, with bias_ss.sp, bias_ff_low.sp and bias_ss_hot.sp. The bias cell has no passives, so only the device crossings apply.

| Figure | slow | ff low | ss hot |
|---|---|---|---|
| IB_SHIFT | 4.991 uA | 5.003 uA | 4.991 uA |
| IB_SHIFT change over +/-0.15 V | 1.21 % | 1.92 % | 2.22 % |
| IB_PRE | 9.939 uA | 9.998 uA | 9.924 uA |
| IB_PRE change over +/-0.15 V | -0.15 % | -0.37 % | -0.43 % |
| IB_AUX | 4.970 uA | 4.999 uA | 4.962 uA |
| IB_DAC | 2.485 uA | 2.500 uA | 2.481 uA |
| supply current | 37.4 uA | 37.5 uA | 37.3 uA |
