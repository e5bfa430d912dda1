# Bias distribution (vigil_bias)

The bias cell mirrors the external 10 uA reference into one cascoded current per consumer. The reference flows into an NMOS mirror, and one NMOS leg of 5 uA feeds a PMOS reference diode. The sink for the level shifter comes from the NMOS side, and the three sources for the preamp and the DAC come from the PMOS side.

Every mirror device is stacked with a cascode that shares its gate (a self-cascode). The mirror device is long (W/L 4/8) and the cascode is wide (NMOS 40/2, PMOS 20/1), so the mirror's gate-source voltage exceeds the cascode's by more than the mirror's saturation voltage. The cascode bias thus comes from the reference branch itself, without a separate bias leg, a feedback amplifier or a start-up circuit. At every corner the NMOS mirror keeps at least 0.16 V across it and the PMOS mirror at least 0.24 V. Output ratios are set by the multiplier of one unit pair (5 uA per NMOS unit, 2.5 uA per PMOS unit).

The cell draws 37.5 uA including the 10 uA reference and the 5 uA sunk from the level shifter.

## Ports

| Port | Direction | Current | Consumer node |
|------|-----------|---------|---------------|
| IREF | in | 10 uA from the bench into the NMOS reference | 0.41 to 0.48 V |
| IB_SHIFT | sink | 5 uA | PMOS diode in vigil_shift, VDDA - 0.65 V |
| IB_PRE | source | 10 uA | NMOS diode in vigil_preamp |
| IB_AUX | source | 5 uA | NMOS diode of the auxiliary tail |
| IB_DAC | source | 2.5 uA | reference diode in vigil_dac, 0.35 to 0.45 V |
| VDDA, VSSA | supply | | |

## Results

The decks hold each output at a fixed voltage (IB_SHIFT at VDDA - 0.65 V, IB_PRE and IB_AUX at 0.55 V, IB_DAC at 0.5 V) and sweep it alone in 10 mV steps. The change is taken over +/-0.15 V around that voltage, and the window is the output range where the current stays within 2 % of its value at the nominal voltage.

| Output | Figure | tt, 1.2 V, 27 C (bias_dc.sp) | ss, 1.08 V, -40 C (bias_ss.sp) | ff, 1.32 V, 85 C (bias_ff.sp) |
|--------|--------|------------------------------|--------------------------------|-------------------------------|
| IB_SHIFT | current | 5.015 uA | 4.991 uA | 5.029 uA |
| | change over +/-0.15 V | 0.78 % | 1.21 % | 0.54 % |
| | output resistance | 7.7 Mohm | 5.0 Mohm | 11 Mohm |
| | window | 0.24 to 1.2 V | 0.20 to 1.08 V | 0.29 to 1.32 V |
| IB_PRE | current | 10.015 uA | 9.939 uA | 10.056 uA |
| | change over +/-0.15 V | -0.08 % | -0.15 % | -0.05 % |
| | output resistance | 37 Mohm | 21 Mohm | 56 Mohm |
| | window | 0 to 0.91 V | 0 to 0.83 V | 0 to 1.0 V |
| IB_AUX | current | 5.007 uA | 4.970 uA | 5.028 uA |
| | change over +/-0.15 V | -0.08 % | -0.15 % | -0.05 % |
| IB_DAC | current | 2.504 uA | 2.485 uA | 2.514 uA |
| | change over +/-0.15 V | -0.07 % | -0.12 % | -0.05 % |
| | window | 0 to 0.91 V | 0 to 0.83 V | 0 to 1.0 V |
| Cell | supply current | 37.6 uA | 37.4 uA | 37.7 uA |

The IB_AUX window equals the IB_PRE window. The diodes drawn in vigil_preamp today sit near 0.4 V and the DAC's reference diode at 0.35 to 0.45 V, both well inside the source windows.
