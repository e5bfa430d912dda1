# Untrimmed offset of the model

The model's offset sigma is derived from device mismatch, not set to the transistors' figure. Each matched pair contributes the kit's threshold mismatch (`delvto`) over the root of its gate area, and its current-factor mismatch (`factuo` over the root of the area, with the per-device width and length errors `dw` and `dl`), weighted by what one volt or one part of current at that pair is worth at the comparator input. The kit's coefficients are read from sg13g2_moslv_mismatch.lib: nmos 3.9 mV um and 0.5 % um, pmos 2.2 mV um and 0.33 % um, dw 4 nm and dl 2 nm a device. Device sizes come from the schematics. The gains are the model's own parameters from the testbench's typical figures (tests/cases/logic/typical_params.txt), which are not a corner's measurement; the model bench's parameter files were not yet available (follower 0.85, preamp 4, auxiliary to main gm 0.5).

The preamp loads were run on the kit: 200 rppd resistors of 1 by 26 um at 40 uA with res_typ_mismatch and ngspice seed 4711 gave 0.33 % a resistor at a mean drop of 0.270 V (deck written and run by the sweep under build/sweeps/rppd).

| Pair | Devices | Threshold part (mV) | Current-factor part (mV) |
|---|---|---|---|
| followers | vigil_shift M7/M8, pmos 40/0.2 | 1.100 | 0.969 |
| follower current sources | vigil_shift M9/M10, pmos 45/0.5 | 0.535 | 0.391 |
| main pair | vigil_preamp M1/M2, nmos 40/0.5 | 1.451 | 0.461 |
| auxiliary pair | vigil_preamp M3/M4, nmos 20/0.5 | 1.026 | 0.239 |
| bleed sources | vigil_preamp M11/M12, pmos 82.5/1 | 0.236 | 0.248 |
| latch input pair | vigil_latch M6/M7, nmos 4/0.13 | 2.250 | 0.879 |
| latch NMOS cross pair | vigil_latch M8/M9, nmos 2/0.13 | 1.113 | 0.334 |
| latch PMOS cross pair | vigil_latch M10/M11, pmos 2/0.13 | 0.628 | 0.306 |
| preamp loads | vigil_preamp R1/R2, rppd 1/26 | 0.000 | 0.374 |
| total | root sum of squares | 3.73 | |

The operating figures behind the weights, with their sources:

| Figure | Value | Source |
|---|---|---|
| gm_id_follower | 14.7 | Follower operating point at the corners, tt, 90 uA |
| gm_id_source | 12 | reasoned: W/L 45/0.5 at 90 uA, drawn wide for a low saturation voltage; no operating point recorded |
| gm_id_main | 15 | preamp schematic, 100 uA a side at gm/Id 15 |
| gm_id_bleed | 8 | reasoned: strong inversion, Vdsat 0.22 V at fast in the preamp schematic, so 2/0.25 V at tt |
| bleed_over_main_current | 1.1 | preamp schematic, 110 uA of bleed against 100 uA of main pair a side |
| latch_overdrive_half_v | 0.125 | reasoned: the latch pair starts near 0.5 V of overdrive and integrates down; half of a mean 0.25 V |
| latch_pair_weight | 0.35 | reasoned: cross-coupled pairs referred to the latch input, taken as 0.35 within a likely 0.2 to 0.5 |

Parts left out: cascodes (their offset is divided by their own gain), tail and bias mirrors (common to both sides), the switches (no DC current), the DAC at code 0 (no current in its loads), the latch's precharge and SR stage, and any systematic layout offset, which the model takes from `vos_v`. The width and length errors are drawn once a device, as the schematics have them. Where the drawn core splits a device into several instances, those errors average out and its current-factor part is smaller.

## Against the transistors

The offset bench gave a sigma of 5.02 mV over 8 mismatch samples at tt (the Results table of the VIGIL-COMP overview). With so few samples its 95 % interval is 3.3 to 10.3 mV. The derived sigma is 3.73 mV, 0.74 times the transistors' figure. It lies inside that interval.

## Distribution

10000 draws (seed 2024, numpy default_rng) about the `vos_v` of case (0.00 mV) have a sigma of 3.70 mV and a largest magnitude of 15.15 mV. 0 lie beyond the trim range of 33.1 mV. Made by `make sweep-offset SWEEP_SOURCE=case`.

| Bin (mV) | Count |
|---|---|
| -16 to -14 | 3 |
| -14 to -12 | 6 |
| -12 to -10 | 21 |
| -10 to -8 | 128 |
| -8 to -6 | 387 |
| -6 to -4 | 820 |
| -4 to -2 | 1539 |
| -2 to 0 | 2074 |
| 0 to 2 | 2083 |
| 2 to 4 | 1490 |
| 4 to 6 | 922 |
| 6 to 8 | 373 |
| 8 to 10 | 125 |
| 10 to 12 | 21 |
| 12 to 14 | 7 |
| 14 to 16 | 1 |
