# Calibration sweep on the model

Each draw gives the comparator an offset and the DAC its seven bit weights, and vigil_cal calibrates the model twice in one Icarus run: once without noise and once with the corner's noise (`noise_v`). The parameters come from the testbench's typical figures (tests/cases/logic/typical_params.txt), which are not a corner's measurement; the model bench's parameter files were not yet available. The residual is the model's noise-free trip point at the code that the noisy search ended on. The model has no half unit, so the centred residual adds the DAC's half unit (0.485 LSB, the tt figure in the results of Trim DAC) to that code, as the DAC does when CAL falls.

Made by `make sweep-calibration SWEEP_SOURCE=case` (testbench tb/vigil_cal_sweep_tb.sv, summary vigil/sweeps.py) with draw seed 2024 (numpy default_rng) and noise seeds 700000 plus the draw's index. Offsets are drawn about the corner's `vos_v` with the sigma derived as in the offset sweep from that corner's gains, and each bit of 2^k units with a relative sigma of 0.85 % over the root of 2^k.

| Corner | Draws | Noise (mV) | Residual sigma (mV) | Worst residual (mV) | Above 0.5 mV | Centred sigma (mV) | Centred above 0.5 mV | Codes off by noise | Cycles to done | Unfinished or over 160 |
|---|---|---|---|---|---|---|---|---|---|---|
| case | 10000 | 0.180 | 0.181 | 0.481 | 0 | 0.099 | 0 | 1509 | 155 | 0 |

## case

Offset sigma of the draws 3.73 mV about 0.00 mV. 0 draws ended at full scale without noise. Noisy code minus noise-free code, in signed steps, with the number of draws: -1: 802, +1: 707.

Residual at the noisy end code, without and with the half unit:

| Bin (mV) | Count |
|---|---|
| -0.5 to -0.45 | 2 |
| -0.45 to -0.4 | 15 |
| -0.4 to -0.35 | 76 |
| -0.35 to -0.3 | 255 |
| -0.3 to -0.25 | 568 |
| -0.25 to -0.2 | 745 |
| -0.2 to -0.15 | 844 |
| -0.15 to -0.1 | 862 |
| -0.1 to -0.05 | 857 |
| -0.05 to 0 | 775 |
| 0 to 0.05 | 763 |
| 0.05 to 0.1 | 853 |
| 0.1 to 0.15 | 851 |
| 0.15 to 0.2 | 892 |
| 0.2 to 0.25 | 819 |
| 0.25 to 0.3 | 525 |
| 0.3 to 0.35 | 218 |
| 0.35 to 0.4 | 74 |
| 0.4 to 0.45 | 4 |
| 0.45 to 0.5 | 2 |

| Bin (mV) | Count |
|---|---|
| -0.5 to -0.45 | 0 |
| -0.45 to -0.4 | 0 |
| -0.4 to -0.35 | 0 |
| -0.35 to -0.3 | 2 |
| -0.3 to -0.25 | 29 |
| -0.25 to -0.2 | 155 |
| -0.2 to -0.15 | 507 |
| -0.15 to -0.1 | 1076 |
| -0.1 to -0.05 | 1560 |
| -0.05 to 0 | 1685 |
| 0 to 0.05 | 1730 |
| 0.05 to 0.1 | 1615 |
| 0.1 to 0.15 | 1024 |
| 0.15 to 0.2 | 465 |
| 0.2 to 0.25 | 136 |
| 0.25 to 0.3 | 13 |
| 0.3 to 0.35 | 3 |
| 0.35 to 0.4 | 0 |
| 0.4 to 0.45 | 0 |
| 0.45 to 0.5 | 0 |
