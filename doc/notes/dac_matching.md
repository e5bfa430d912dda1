# DAC unit matching

## What failed

A unit made of one W/L 1/10 device at 167 nA mismatches by 1.9 % in current (0.5/10 gives 2.2 %). The carry from +63 to +64 compares 64 units with 63 others, so its DNL sigma is the unit sigma times the square root of 127. One device per unit therefore gives a 3-sigma DNL of about 0.65 LSB, twice the 0.3 LSB we aim for.

## Cause

At 167 nA even a 1/10 device runs in moderate inversion, where gm/Id is above 10 per volt, so its threshold mismatch of 1.2 mV (3.9 mV um over 10 um²) becomes well over 1 % of current. The width error of 4 nm per instance adds 0.4 % at W = 1 um. A longer channel is the remedy, but the models are only valid up to L = 10 um.

## Fix

Each unit was first made of four 1/10 devices in series, one instance per device. The stack behaves like a 1/40 device, which runs deeper in inversion and has four times the gate area. That DAC had 568 unit devices and made the chain bench too slow (see the note on DAC instance count), so each unit is now two 2/10 devices in series: the same gate area and the same 1/20 aspect per stack, with half the instances. The reference diode and the half unit (four such devices in series) use the same stack.

## Runs

A mismatch run of 200 to 300 separate unit stacks fed from a 15-unit reference diode (mos_tt_mismatch, drains at 0.6 V, two seeds) gave these unit sigmas:

| Unit | Current sigma |
|------|---------------|
| one 0.5/10 device | 2.2 % |
| one 1/10 device | 1.9 % |
| three 1/10 in series | 0.80 to 0.86 % |
| four 1/10 in series | 0.63 to 0.68 % |

The committed deck dac_mc.sp draws 50 samples of the whole DAC. It gives 0.66 % for the unit (from the bit 0 weight) and a mid-scale DNL sigma of 0.078 LSB, so the 3-sigma DNL is 0.23 LSB.

The table was measured on 1 um wide devices. The two-device stack of 2/10 devices has not had its own 300-sample run yet; its gate area equals that of the four-device stack, so we expect a similar sigma, and the trim bench's four mismatch samples at each corner check the worst step.

The cost is gate area. The unit devices put about 42 pF on the IB_DAC line, which needs roughly 10 us to charge at power-up.
