# DAC settling tail

## What failed

The first version used NMOS sign switches (W/L 20/0.13, gate at VDDA) and W/L 0.3/0.5 bit switches. After the +63 to +64 step, DACP needed 31.6 ns to settle within 1/4 LSB, and it was still drifting by 0.2 mV (half an LSB) between 16 ns and 96 ns after the step. The full-scale step took 27.4 ns.

## Cause

An NMOS sign switch drops a full gate-source voltage, so the bus sat at 0.73 V at full scale. The bit switches that route to the bus were then in triode and their bit nodes sat near 0.72 V, while the bits routed to the dump (drain at VDDA) sat near 0.82 V. Every toggled bit moved its node by about 0.1 V. The unit stacks answer such a drain step through their internal nodes, which charge with only 167 nA, so the unit current crept for tens of nanoseconds.

Long bit switches (W/L 0.15/8) were tried next to raise their gate-source voltage above the sign switch's. This made things worse, because the larger gate charge stretched the break-before-make gap of the drivers. The bit 6 node collapsed to 0.19 V during the step, DACP glitched by 60 mV and settling took 50 ns.

## Fix

The sign switches are now PMOS devices (W/L 4/0.13) driven to ground, so they work in triode and drop only 11 mV at full scale. The bus stays near VDDA, every bit switch is saturated whether it routes to the bus or to the dump, and a bit node moves by about 4 mV at most. The bit switches are short again (W/L 0.3/0.13 per unit current).

## Run

dac_dc.sp at the typical corner now gives 13.9 ns for the full-scale step and 4.1 ns for the +63 to +64 step. The corner decks give 15.9 ns (dac_ss.sp) and 12.0 ns (dac_ff.sp) for the full-scale step.

# Lowered return node

## What failed

The auxiliary pair's gates sat at VDDA less the code voltage, so its Vds was its own Vgs less the preamp's load drop, and it ran in triode at fast (40 mV under its saturation voltage, gds 0.15 mS). We moved the DAC's loads and its dump onto one return node RET, fed from VDDA through an rppd that carries all 127.5 units whatever the code, so RET sits about 0.27 V under VDDA at tt and tracks the load drop. The bit-switch drivers were supplied from RET, and the sign switches got their n-well on RET.

The first version settled DACP within 1/4 LSB only 72 to 94 ns after each step at tt, ss and ff. RET fell by 75 mV at ss when the code changed and took tens of ns to come back through the 12.8 kohm return, and it dragged DACP, DACN and every bit node with it. Two things drew charge from RET: the drivers charging the switch gates, and the filter capacitors, which returned to VSSA, so every step moved current between RET's resistor and the capacitors.

## Fix

The filter capacitors now return to RET, so a code step moves charge only between DACP or DACN and RET, and the current in the return resistor stays constant. The return resistor is split in two equal halves. The drivers are supplied from the tap DRIVE, halfway down, with a 300 um2 MOS decoupling device, and RET has a 1 pF MIM capacitor. The bit nodes then sit at DRIVE less a switch Vgs, 0.36 V at slow instead of 0.25 V with the drivers on RET, and every bit switch keeps its bus and dump above its bit node.

The decoupling on DRIVE is a compromise. The drivers' gate charge makes DRIVE dip, and the bit nodes and the unit currents follow it until it recovers through the return resistor. With 200 um2 the dip was large and the +63 to +64 step took 20.7 ns at fast. With 600 um2 the dip was small but slow to recover, and the full-scale step took 20.7 ns at slow. 300 um2 gives 11 to 18 ns everywhere. The loads were later lengthened from 1/9.4 to 1/10.4 for trim range (see the note on crossings), with the filter capacitors shrunk to 19x19 um to keep the time constant, and the table is from that version.

The trim acts through DACN less DACP, so the bench now judges the difference and prints DACP alone as well. DACP alone still drifts for about 95 ns with RET, in common mode, and the auxiliary pair's tail current source rejects that.

| Figure at full code | tt (dac_dc.sp) | slow (dac_ss.sp) | ff, 1.08 V, 85 C (dac_ff_low.sp) | fast (dac_ff.sp) |
|---|---|---|---|---|
| dump (RET) | 0.921 V | 0.790 V | 0.823 V | 1.054 V |
| bus | 0.840 V | 0.676 V | 0.748 V | 0.984 V |
| bit node, bit 6 on | 0.573 V | 0.361 V | 0.568 V | 0.781 V |
| bit node, bit 0 off | 0.578 V | 0.366 V | 0.574 V | 0.787 V |
| LSB | 0.481 mV | 0.499 mV | 0.441 mV | 0.452 mV |
| settling of DACN - DACP to 1/4 LSB, worst step | 13.7 ns | 17.8 ns | 11.7 ns | 11.5 ns |
| settling of DACP alone, worst step | 95.3 ns | 95.2 ns | 94.5 ns | 95.2 ns |

We judged these figures against a first counted vote 19 ns after a code change, which was wrong. The first counted decision is made 15 ns after the change, and the DAC gets 12 ns of that (see the next section), so this version was too slow at every corner.

## Run

`ngspice -b dac_dc.sp` (and dac_ss.sp, dac_ff_low.sp, dac_ff.sp) in benches/blocks after `make build/netlist/vigil_dac.spice`, with a .spiceinit that loads the kit's OSDI models and puts the kit's model folder on the source path.

# Settling within the vote schedule

## What failed

The controller changes the code on a rising clock edge and throws away the next three decisions. The first counted decision is made by the comparator on the third rising edge after the change, 15 ns later at 200 MHz, and the preamp needs part of that to follow its auxiliary gates, so DACN - DACP must be within 1/4 LSB of its final value 12 ns after a code step. The version above took 14.7 ns at tt and 19.0 ns at slow for the full-scale step.

| Case | Deck | Before | After |
|---|---|---|---|
| tt | dac_dc.sp | 14.7 ns | 6.5 ns |
| slow | dac_ss.sp | 19.0 ns | 8.6 ns |
| fast | dac_ff.sp | 12.4 ns | 5.7 ns |
| ff low | dac_ff_low.sp | 12.7 ns | 5.8 ns |
| ss hot | dac_ss_hot.sp | 18.2 ns | 8.1 ns |
| ss bcs | dac_ss_bcs.sp | 12.7 ns | 5.7 ns |
| ff wcs | dac_ff_wcs.sp | 17.5 ns | 7.6 ns |

The figures are the worst of the four steps of the block decks (`settle_max_ns`), before and after the fix.

## Cause

Most of the time went into the output filter. The 0.55 pF capacitor, the 0.1 pF of auxiliary gates and the wires gave the 2.8 kohm loads a time constant of about 2.4 ns at slow, and a 127 LSB step needs ln(4 x 127) = 6.2 time constants to come within 1/4 LSB, which is 15 ns before any glitch is counted.

With the filter made smaller, two slow tails of opposite sign were left on the full-scale step. After a code step RET recoils by about 5 mV and takes some 100 ns to return through the return resistor. Both outputs follow RET, but the output on the bus also carries the bus capacitance to ground, so it lags RET a little and the difference keeps a share of RET's slope. The dip of DRIVE from the drivers' gate charge leaves a tail of the other sign through the bit nodes.

## Fix

We made three recorded attempts. Each was the transient part of the block decks (dac_bench.sp with the four steps) on a copy of the netlist with the sizes changed, and the figures are the worst step.

| Attempt | Change | tt | slow | ff wcs | left 12 ns after the full-scale step at slow |
|---|---|---|---|---|---|
| 1 | filter capacitors 13x13 um (0.26 pF) | 10.3 ns | 14.5 ns | 12.0 ns | -0.44 LSB |
| 2 | filter capacitors 9x9 um (0.12 pF) | not run | 13.1 ns | 9.7 ns | -0.30 LSB |
| 3 | as 2, and the RET capacitor 40x40 um (2.4 pF) instead of 26x26 um | 6.5 ns | 8.6 ns | 7.6 ns | -0.04 LSB |

In attempt 2 the sign step already settled in 5.3 ns at slow, but the full-scale step kept a tail that decayed with about 5 ns. We tried three things on it at slow before attempt 3:

- An ideal 50 pF on DRIVE made the full-scale step worse (17.7 ns, -0.42 LSB at 12 ns), so the dip of DRIVE had been cancelling part of the tail.
- An ideal 100 pF on RET gave 8.4 ns at slow but 14.3 ns at tt, with +0.31 LSB left at 12 ns, which is the DRIVE tail on its own.
- Drivers four times wider, for a shorter break-before-make, gave 15.1 ns and stretched the mid-scale step to 12.6 ns.

A larger RET capacitor lowers RET's recoil and slows its return, so its slope falls about as the square of the capacitance. At 52x52 um (4 pF) the worst step took 8.0 ns at slow, and the DRIVE tail was left on its own (+0.12 to +0.14 LSB at 12 ns at every case). 40x40 um balances the two tails within 0.07 LSB at all seven cases. The 300 um2 decoupling on DRIVE still suits: with attempt 3, 200 um2 gave 12.0 ns with ff devices and wcs passives, and 600 um2 gave 11.9 ns at slow.

The filter capacitors are now 9x9 um and the outputs' time constant, fitted to the sign step, is 0.81 ns at tt, 0.93 ns at slow and 0.70 ns at fast. The transfer figures are unchanged, because the capacitors carry no current at DC. The smaller filter lets more of the DAC's noise reach the auxiliary gates. The noise bench puts the DAC's part at fast at 0.080 mV, against 0.062 mV in the note on noise at the fast corner, and the total stays well inside 0.35 mV.

| Figure after the fix | tt | slow | fast |
|---|---|---|---|
| noise, DAC part | 0.075 mV | 0.065 mV | 0.080 mV |
| noise, total | 0.215 mV | 0.182 mV | 0.244 mV |
| trim range, each sign, 4 samples | | 30.3 to 32.7 mV | |
| largest trim step, 4 samples | | 0.268 to 0.280 mV | |
| model trim step against the transistors | 0.31 % | 0.35 % | 0.24 % |

## Settling in the chain

The chain bench now prints dac_unsettled_lsb. For each step of the search (the sign step and the seven bit steps) it takes DACN - DACP at the rising clock edge of the step's first counted decision, three edges after the code change, and compares it with the value at the step's last vote. The largest distance over the steps is given in LSB, where the LSB is the slope of the settled difference against the code at the steps. The bit steps start on the clock edges where the code changes, and the sign step, which changes no code, starts one step length before the first of them. The discard count is read from the controller's source. The project row dac_unsettled holds it to 1/4 LSB at the three sign-off corners.

| Corner, sample | dac_unsettled_lsb | dac_vote_spread_lsb | wrong_decisions | residual_offset_mv | cal_cycles | power_mw |
|---|---|---|---|---|---|---|
| tt, 1 | 0.015 | 0.025 | 0 | 0.15 | 155 | 0.764 |
| tt, 2 | 0.037 | 0.047 | 0 | 0.15 | 155 | 0.748 |
| tt, 3 | 0.029 | 0.040 | 0 | 0.05 | 155 | 0.745 |
| tt, 4 | 0.018 | 0.020 | 0 | 0.05 | 155 | 0.752 |
| slow, 1 | 0.035 | 0.035 | 0 | 0.05 | 155 | 0.632 |
| slow, 2 | 0.283 | 0.416 | 0 | 0.15 | 155 | 0.617 |
| slow, 3 | 0.038 | 0.044 | 0 | 0.05 | 155 | 0.614 |
| slow, 4 | 0.029 | 0.029 | 0 | 0.15 | 155 | 0.620 |

dac_vote_spread_lsb is the largest spread of DACN - DACP over the counted decisions of one step. Every step at tt, and every step of three samples at slow, is within 0.05 LSB. Sample 2 at slow misses the row with 0.283 LSB in the bit 0 step. In that step the comparator sits at its trip point and its decisions alternate. The auxiliary pair's gates then pick up a kick from the preamp that changes from one cycle to the next, and DACN - DACP moves by up to 0.42 LSB between counted decisions. The first counted decision lies 0.10 LSB from the median of that step's votes, but the last vote, which is the reference, lies 0.2 LSB from it. In every other step of that sample the spread is below 0.06 LSB. The DAC turned out to be the cause after all, through the bus on one output, as the next section shows.

With the old sizes (0.55 pF filter, 1 pF on RET) the first two samples at slow gave 0.264 and 0.335 LSB, both in the bit 6 step, where the first counted decision was 0.27 and 0.34 LSB from the median of the votes. That is the settling tail that the fix removes. With those sizes the bit 0 step spread by only 0.01 LSB in both samples, but there its decisions did not alternate (all 19 were high in sample 2), so the comparison says nothing about the kick.

## Runs

The settling figures before and after are from `ngspice -b DECK` in benches/blocks, before and after the commit that resized the capacitors. The attempts are from the same bench circuit with hand-edited copies of the netlist, run the same way. The other figures are from `signoff sim signoff/vigil.toml BENCH --corner CORNER` on the resized DAC: noise and model with `--samples 0`, trim with `--samples 4`, and the chain with `--samples 4 -j 2`. The run with the old sizes was `signoff sim signoff/vigil.toml chain --corner slow --samples 2 -j 2` on the schematic of the commit before the fix.

# The comparator's kick through the bus

## What failed

With the 9x9 um filter, the bit 0 step of sample 2 at slow gave dac_unsettled_lsb = 0.283 against 0.25, with a spread of 0.42 LSB over its counted decisions. In that step the code sits at the trip point and the decisions alternate. DACN - DACP at a rising edge was within 0.13 LSB of its usual value after a firm decision, but 0.4 LSB off after a cycle whose decision came late.

## Cause

We looked at it on a short deck: the chain's netlist of slow sample 2 (header and cells from the run), the controller replaced by a fixed code of -9 (the code of that step), CAL high for the DAC, and the level shifter's input switches released so that a differential input could be stepped through the trip point by under 1 uV a cycle, changed at the falling edge. A run of 160 cycles takes about 80 s.

Every cycle moves both outputs in common mode. The clock's rising edge pulls them down by about 1.2 mV, and the falling edge, where the preamp's outputs are equalized and their common mode rises by about 35 mV, pushes them up by about 2.5 mV at slow. A firm decision hardly matters, since the value at the next rising edge after a high and after a low decision differs by 0.002 LSB. What matters is that DACN - DACP carries 0.26 to 0.30 of the common-mode kick. The bus, with its 128 bit-switch drains, both sign switches and 30 fF of wire, hangs on one output only (DACN for a negative code), so the two outputs answer the common-mode kick differently. When a decision comes late, its preamp outputs are not equalized at the falling edge (the difference stays near 5 mV instead of falling to 0.4 mV), the common-mode kick is smaller and ends differently, and the next rising edge finds DACN - DACP up to 0.4 LSB away from its usual value. That in turn moves the next decision, which is the memory of about 0.1 mV at the input, and in the short deck it spreads the region where the decisions alternate over some 40 uV of input.

The size of the filter sets the common-mode kick but not the share that turns differential:

| Filter capacitors | Common-mode kick at the falling edge | Share in DACN - DACP | Largest offset of DACN - DACP at a rising edge |
|---|---|---|---|
| 6x6 um | 3.1 mV | 0.30 | 0.37 LSB |
| 9x9 um (as built) | 2.3 to 2.5 mV | 0.26 to 0.30 | 0.35 to 0.41 LSB |
| 13x13 um | 1.5 mV | 0.26 | 0.21 LSB |

We did not vary the load resistance. It sets the recovery after the kick, but a late decision changes the kick up to the next rising edge, so the offset at that edge falls about as the capacitance on the outputs rises, and halving the load with twice the unit current would cost about 21 uA from VDDA for a factor of about two.

## Fix

We made three more attempts on the row dac_unsettled, numbered after the three above. The settling figures are `settle_max_ns` of the block decks.

| Attempt | Change | slow | ss hot | ff wcs | Short deck |
|---|---|---|---|---|---|
| 4 | filter capacitors 13x13 um, RET 48x48 um (12x12 um with RET 44x44 um) | 10.8 ns (10.3 ns) | 10.5 ns (9.9 ns) | 10.0 ns (9.4 ns) | 0.21 LSB with 13x13 um |
| 5 | 9x9 um, and a dummy bus on the other output | 7.8 ns | 7.8 ns | 7.3 ns | 0.012 LSB, share 0.033 |
| 6 | as 5, with 600 um2 on DRIVE instead of 300 um2, and no leakage path in the dummy bus | 9.1 ns | 8.6 ns | 7.9 ns | as 5 |

Attempt 4 was not run in the chain. It would have left about 1.5 ns of margin at slow and, at 0.21 LSB, little against the row. With 13x13 um and RET at 40x40 um the slow deck took 11.4 ns.

The dummy bus BUSX copies the bus loads: two PMOS switches like MSP and MSN, which connect it to the output that does not carry the bus, unit bit switches held off, and 30 fF of wire. Both outputs then carry the same load, and the share of the common-mode kick in DACN - DACP falls from 0.26 to 0.033. In the short deck the decisions now alternate over a few microvolts instead of some 40 uV. With attempt 6 as committed, the share is still 0.033, and an input held at the trip point for 60 cycles, where the decisions change 8 times, leaves DACN - DACP at most 0.057 LSB from its median at a rising edge.

The dummy bus also removes the tail that RET's recoil left through the bus capacitance on one side, which used to cancel the tail of DRIVE. In attempt 5 the full-scale step then took 10.5 ns at tt, 10.5 ns at fast and 10.3 ns with ss devices and bcs passives. A larger decoupling device on DRIVE makes its dip smaller, and with nothing to cancel it that is now what we want. 900 um2 gave 9.4 ns at slow and 7.1 ns at tt, and 600 um2 is the better of the two.

In attempt 5 the off switches of the dummy bus were 128 unit switches with their sources on VSSA, like the drains of the bit switches. At fast (ff, 85 C) they leaked about 52 nA from the output, so the model bench gave a bit 0 weight of 0.68 LSB and dac_ff.sp a step of 0.32 LSB from -1/2 to +1/2 with CAL low. They are now 64 unit switches with drain and source both on BUSX, which give the same junctions and no path for current. The bit 0 weight is back to 1.0006 LSB at fast, and the settling figures did not change.

| Case | Deck | Attempt 3 | Attempt 6 |
|---|---|---|---|
| tt | dac_dc.sp | 6.5 ns | 6.9 ns |
| slow | dac_ss.sp | 8.6 ns | 9.1 ns |
| fast | dac_ff.sp | 5.7 ns | 6.0 ns |
| ff low | dac_ff_low.sp | 5.8 ns | 6.1 ns |
| ss hot | dac_ss_hot.sp | 8.1 ns | 8.6 ns |
| ss bcs | dac_ss_bcs.sp | 5.7 ns | 6.1 ns |
| ff wcs | dac_ff_wcs.sp | 7.6 ns | 7.9 ns |

The dummy bus carries no current, so the LSB, the transfer and the supply current are unchanged. With attempt 6 the noise bench gives 0.243 mV at fast, with a DAC part of 0.078 mV, and the model bench a trim step error of 0.24 % and a bit 0 weight of 1.0006 at fast. The load resistors and the unit current are unchanged, so the trim range and step are those given above.

## Chain with the dummy bus

The table is from attempt 5 with the 600 um2 decoupling, before the leakage path of the dummy bus was removed. That leakage is about 1 nA at slow (-40 C) and a few nA at tt.

| Corner, sample | dac_unsettled_lsb | dac_vote_spread_lsb | wrong_decisions | residual_offset_mv | cal_cycles | power_mw | trim_code |
|---|---|---|---|---|---|---|---|
| slow, 1 | 0.050 | 0.050 | 0 | 0.15 | 155 | 0.639 | 3 |
| slow, 2 | 0.030 | 0.030 | 0 | 0.05 | 155 | 0.628 | -8 |
| slow, 3 | 0.023 | 0.023 | 0 | 0.15 | 155 | 0.630 | 11 |
| slow, 4 | 0.049 | 0.049 | 0 | 0.05 | 155 | 0.621 | -1 |
| tt, 1 | 0.027 | 0.028 | 0 | 0.05 | 155 | 0.772 | 0 |
| tt, 2 | 0.027 | 0.027 | 0 | 0.05 | 155 | 0.759 | -8 |
| tt, 3 | 0.022 | 0.022 | 0 | 0.05 | 155 | 0.762 | 12 |
| tt, 4 | 0.028 | 0.029 | 0 | 0.15 | 155 | 0.753 | -10 |

Samples 1 and 2 at slow, run again with attempt 6 as committed, gave the same figures to four digits. Every step of every sample is now within 0.05 LSB. Note that no step of these runs sits at the trip point. Sample 2 at slow now ends at -8 instead of -9, and its bit 0 step decides high 16 times out of 16, so the chain alone does not show the alternating case again, and the short deck is the evidence for it.

The power moves by up to 0.017 mW at tt against the runs before the change, although the dummy bus carries no current. The kit draws mismatch in netlist order and vigil_bias follows vigil_dac in the macro, so the four new devices give the bias cell other draws. The bias lines at the end of the run moved by up to 2.5 mV in the same samples.

## Runs for the kick

The short deck is the chain's deck of slow sample 2 from `signoff sim signoff/vigil.toml chain --corner slow --samples 2 -j 2` at the commit before the dummy bus, rewritten by hand as described above and run with `ngspice -b`, once for each filter size and each dummy bus. The settling figures are from the block decks, run as the crossings target runs them, on hand-edited copies of the netlist for the attempts and on the schematic for attempt 6. The chain tables come from `signoff sim signoff/vigil.toml chain --corner slow --samples 4 -j 2` and `--corner tt --samples 4 -j 2`, and noise and model from `signoff sim signoff/vigil.toml noise model --corner fast --samples 0`.
