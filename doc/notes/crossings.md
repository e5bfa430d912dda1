# Crossings

The three sign-off corners pair slow devices with low supply and cold, and fast devices with high supply and heat. A block can still fail where these meet differently, so we run each block's shortest bench at four more cases: fast devices hot at low supply, slow devices hot, and the passives (rppd and MIM) at the opposite extreme to the devices. `make crossings` runs them all outside CI and writes its logs to build/crossings. Every figure below is from the schematic with no mismatch.

## Cases

| Case | Devices | Supplies | Temperature | rppd and MIM |
|---|---|---|---|---|
| slow (sign-off corner, for reference) | ss | 1.08 V | -40 C | wcs |
| ff low | ff | 1.08 V | 85 C | bcs |
| ss hot | ss | 1.08 V | 85 C | wcs |
| ss bcs | ss | 1.08 V | -40 C | bcs |
| ff wcs | ff | 1.32 V | 85 C | wcs |

## Front end

The front-end benches run under signoff, whose `--at` sets supply and temperature but cannot select another resistor or capacitor corner. The two passive crossings are therefore covered only by the DAC's block deck, which carries the DAC's rppd and MIM, and by the estimate of the trim range below.

| Figure | slow | ff low | ss hot | Limit |
|---|---|---|---|---|
| kickback, single-ended | 0.047 mV | 0.106 mV | 0.063 mV | 0.6 mV |
| decision time | 0.838 ns | 0.425 ns | 0.738 ns | 2.0 ns |
| noise | 0.188 mV | 0.275 mV | 0.261 mV | 0.35 mV |
| front-end gain | 8.26 | 5.16 | 6.07 | |
| cascode MC1, Vds less Vdsat | 195 mV | 5 mV | 70 mV | |
| main pair M1, Vds less Vdsat | 26 mV | 138 mV | 40 mV | |
| bleed source M11, Vds less Vdsat | 113 mV | 36 mV | 74 mV | |

The design review found 0.394 mV of noise at ff low and 0.358 mV at ss hot on the first cut. The cascode stays saturated at ff low with only 5 mV to spare, because the low supply brings the outputs down while the cascode's Vgs is at its smallest.

Commands (the slow figures come from the same runs as the sign-off corner):

    signoff sim signoff/vigil.toml kickback decision --samples 0 --corner slow
    signoff sim signoff/vigil.toml kickback decision --samples 0 --corner fast --at vdd=1.08 --at vddd=1.08
    signoff sim signoff/vigil.toml kickback decision --samples 0 --corner slow --at temp=85
    signoff sim signoff/vigil.toml noise --samples 0 --corner fast --at vdd=1.08 --at vddd=1.08
    signoff sim signoff/vigil.toml noise --samples 0 --corner slow --at temp=85

## DAC

`ngspice -b DECK` in benches/blocks, with the decks dac_ss.sp, dac_ff_low.sp, dac_ss_hot.sp, dac_ss_bcs.sp and dac_ff_wcs.sp. Settling is of DACN - DACP to 1/4 LSB after the worst of four steps, against the first counted vote 19 ns after a code change.

| Figure | slow | ff low | ss hot | ss bcs | ff wcs |
|---|---|---|---|---|---|
| LSB | 0.499 mV | 0.441 mV | 0.519 mV | 0.413 mV | 0.548 mV |
| full scale, each sign | 63.4 mV | 56.0 mV | 66.0 mV | 52.4 mV | 69.6 mV |
| monotonic | yes | yes | yes | yes | yes |
| dump (RET) at full code | 0.790 V | 0.823 V | 0.778 V | 0.841 V | 0.997 V |
| bus at full code | 0.676 V | 0.748 V | 0.667 V | 0.756 V | 0.914 V |
| bit node, bit 6 on | 0.361 V | 0.568 V | 0.425 V | 0.387 V | 0.751 V |
| settling of DACN - DACP, worst step | 17.8 ns | 11.7 ns | 17.1 ns | 11.5 ns | 16.5 ns |

The first run of ss bcs, with 1/9.4 loads, gave a full scale of 47.6 mV. At the slow corner the trim bench gives 29.6 mV of range at the input for 57.5 mV of full scale, a ratio of 0.515, so ss bcs would have left about 24.5 mV against the 25 mV minimum. The loads are now 1/10.4 and the filter capacitors 19x19 um, which keeps their time constant. The trim bench then gives 32.3 mV of range and a largest step of 0.272 mV at slow (a ratio of 0.509), so ss bcs should leave about 26.7 mV, and at fast 33.5 mV and 0.272 mV, so the largest step at ff wcs should stay near 0.33 mV against 0.4 mV. The trim bench itself cannot run at these two cases, for the reason given above.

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
