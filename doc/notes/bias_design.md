# Bias distribution (vigil_bias)

The bias cell mirrors the external 10 uA reference into one cascoded current per consumer. The reference flows into an NMOS mirror, and one NMOS leg of 5 uA feeds a PMOS reference diode. The sink for the level shifter comes from the NMOS side, and the three sources for the preamp and the DAC come from the PMOS side.

Every mirror device is stacked with a cascode that shares its gate (a self-cascode). The mirror device is long (W/L 4/8) and the cascode is wide (NMOS 40/2, PMOS 20/1), so the mirror's gate-source voltage exceeds the cascode's by more than the mirror's saturation voltage. The cascode bias thus comes from the reference branch itself, without a separate bias leg, a feedback amplifier or a start-up circuit. At every corner the NMOS mirror keeps at least 0.16 V across it and the PMOS mirror at least 0.24 V. Output ratios are set by the multiplier of one unit pair (5 uA per NMOS unit, 2.5 uA per PMOS unit).

The cell draws 57.5 uA including the 10 uA reference and the 10 uA sunk from the level shifter. The preamp's and the shift cell's diodes have two fingers each, so IB_PRE, IB_AUX and IB_SHIFT are twice what a single-finger diode would take (see the note on power over mismatch).

## Ports

| Port | Direction | Current | Consumer node |
|------|-----------|---------|---------------|
| IREF | in | 10 uA from the bench into the NMOS reference | 0.41 to 0.48 V |
| IB_SHIFT | sink | 10 uA | PMOS diode in vigil_shift, VDDA - 0.65 V |
| IB_PRE | source | 20 uA | NMOS diode in vigil_preamp |
| IB_AUX | source | 10 uA | NMOS diode of the auxiliary tail |
| IB_DAC | source | 2.5 uA | reference diode in vigil_dac, 0.35 to 0.45 V |
| VDDA, VSSA | supply | | |

## Results

The decks hold each output at a fixed voltage (IB_SHIFT at VDDA - 0.65 V, IB_PRE and IB_AUX at 0.55 V, IB_DAC at 0.5 V) and sweep it alone in 10 mV steps. The change is taken over +/-0.15 V around that voltage, and the window is the output range where the current stays within 2 % of its value at the nominal voltage.

| Output | Figure | tt, 1.2 V, 27 C (bias_dc.sp) | ss, 1.08 V, -40 C (bias_ss.sp) | ff, 1.32 V, 85 C (bias_ff.sp) |
|--------|--------|------------------------------|--------------------------------|-------------------------------|
| IB_SHIFT | current | 10.031 uA | 9.982 uA | 10.058 uA |
| | change over +/-0.15 V | 0.78 % | 1.21 % | 0.54 % |
| | output resistance | 3.8 Mohm | 2.5 Mohm | 5.6 Mohm |
| | window | 0.24 to 1.2 V | 0.20 to 1.08 V | 0.29 to 1.32 V |
| IB_PRE | current | 20.026 uA | 19.878 uA | 20.102 uA |
| | change over +/-0.15 V | -0.08 % | -0.15 % | -0.05 % |
| | output resistance | 18 Mohm | 10 Mohm | 28 Mohm |
| | window | 0 to 0.91 V | 0 to 0.83 V | 0 to 1.0 V |
| IB_AUX | current | 10.013 uA | 9.939 uA | 10.051 uA |
| | change over +/-0.15 V | -0.08 % | -0.15 % | -0.05 % |
| IB_DAC | current | 2.504 uA | 2.485 uA | 2.514 uA |
| | change over +/-0.15 V | -0.07 % | -0.12 % | -0.05 % |
| | window | 0 to 0.91 V | 0 to 0.83 V | 0 to 1.0 V |
| Cell | supply current | 57.6 uA | 57.3 uA | 57.8 uA |

The IB_AUX window equals the IB_PRE window. The diodes drawn in vigil_preamp today sit near 0.4 V and the DAC's reference diode at 0.35 to 0.45 V, both well inside the source windows.
