# Trim DAC (vigil_dac)

The trim DAC converts the 8-bit sign-magnitude code into a small differential voltage on DACP and DACN, which drive the gates of the auxiliary pair in the preamp. Seven binary-weighted NMOS current sinks (127 units of 167 nA) are steered either onto a common bus or into the return node RET. The bus reaches DACP when TRIM_S is high and DACN when it is low, so the current pulls the selected output down through its 2.8 kohm rppd load, which also hangs from RET. Every unit flows through the return resistor from VDDA to RET whatever the code, so RET sits about 0.27 V under VDDA at tt and the auxiliary pair's gates are lowered by about the preamp's load drop (see the note on DAC settling). One unit gives about 0.48 mV and the full code about 61 mV at tt.

Each unit is two W/L 2/10 NMOS devices in series, one instance per device, all gated by the IB_DAC line. The reference diode is 15 such units fed with 2.5 uA from the bias cell. We stack devices because a single 1/10 device mismatches by 1.9 % in current, which puts the 3-sigma DNL at the mid-scale carry near 0.65 LSB. The first stack of four 1/10 devices measured 0.66 % and a 3-sigma DNL of 0.23 LSB; the present stack has the same gate area with half the instances (see the notes on DAC matching and instance count).

Every bit has its own pair of NMOS switches, built as 2^k copies of a W/L 0.3/0.13 unit switch, so every bit node sits at the same voltage. The switch gates swing from 0 to DRIVE, a tap halfway down the return resistor, through two inverters per input. The sign switches are PMOS devices in triode with their n-well on RET. The bus stays at least 0.25 V above every bit node, so the bit switches stay saturated whether they route to the bus or to RET, and a bit node moves by about 5 mV when its bit toggles (see the note on DAC settling).

When CAL is low, a half-unit sink (four 2/10 devices in series, about 0.48 LSB at tt) joins the bus. The binary search runs with CAL high, and releasing CAL afterwards shifts the result by half a step, so the residual offset is centred on zero instead of lying between zero and one step.

A 0.12 pF MIM capacitor from each output to RET sets a time constant near 0.8 ns with the load and the auxiliary gates. RET has a 2.4 pF MIM capacitor and DRIVE a 600 um2 MOS capacitor.

The bus loads whichever output it is switched to. A dummy bus BUSX carries a copy of those loads (two sign switches like MSP and MSN, 64 off unit switches with drain and source on it, which match the 128 bit-switch drains, and the same wire) and is switched to the other output, so DACP and DACN always see the same capacitance. Without it the preamp's common-mode kick turned into a differential one (see the note on DAC settling). Wire loads from cap_cpara are placed on the gate line (50 fF), the bus and the dummy bus (30 fF each) and each output (20 fF).

## Ports

| Port | Direction | Description |
|------|-----------|-------------|
| TRIM_S | in | Sign, high pulls DACP down and low pulls DACN down |
| TRIM_M[6:0] | in | Magnitude, binary weighted, 0 to VDDA |
| CAL | in | High during the search, which leaves the half unit in the dump |
| DACP, DACN | out | Trim voltages, at RET minus the code current times 2.8 kohm |
| IB_DAC | in | 2.5 uA from vigil_bias into the reference diode, about 0.40 V |
| VDDA, VSSA | supply | 1.2 V analog supply and ground |

## Results

The decks are run from benches/blocks with `ngspice -b <deck>` after `make build/netlist/vigil_dac.spice`. The bench uses an ideal 2.5 uA reference and 100 fF on each output for the auxiliary pair gates. The transfer is evaluated at zero, every bit and every major carry of both signs, which decides monotonicity for a binary-weighted DAC.

| Figure | tt (dac_dc.sp) | ss (dac_ss.sp) | ff (dac_ff.sp) |
|--------|----------------|----------------|----------------|
| LSB | 0.481 mV | 0.499 mV | 0.452 mV |
| Full scale, each sign | 61.1 mV | 63.4 mV | 57.4 mV |
| Largest systematic DNL at a carry | 0.0007 LSB | 0.0011 LSB | 0.0006 LSB |
| Monotonic | yes | yes | yes |
| Half unit | 0.485 LSB | 0.490 LSB | 0.482 LSB |
| Step -1/2 to +1/2 with CAL low | 0.970 LSB | 0.980 LSB | 0.968 LSB |
| Settling of DACN - DACP to 1/4 LSB, worst step | 6.9 ns | 9.1 ns | 6.0 ns |
| IB_DAC voltage | 0.281 V | 0.344 V | 0.219 V |
| Supply current, full code | 24.9 uA | 23.8 uA | 26.2 uA |

The mismatch deck dac_mc.sp draws 50 samples with the mos_tt_mismatch models. It gives a unit current sigma of 0.66 % and a DNL sigma at the +63 to +64 carry of 0.078 LSB, so the 3-sigma DNL is 0.23 LSB.

## Notes for integration

The gate line carries about 42 pF of unit gate capacitance and its small-signal time constant is 1.75 us. At power-up the 2.5 uA reference needs roughly 10 us to charge it, so calibration must not start before the bias has settled.

The first counted decision after a code change is made 15 ns later, and DACN - DACP must be within 1/4 LSB by 12 ns. The worst step takes 8.6 ns at slow and 8.1 ns with slow devices hot. The chain bench checks the same thing on the whole macro and prints it as dac_unsettled_lsb. The +63 to +64 step shows a glitch of about 13 mV in DACN - DACP at tt, 0.7 ns after the change, which is below 1 mV after 1.5 ns. It falls in the cycle whose decision is thrown away.
