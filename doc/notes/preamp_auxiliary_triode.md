# Auxiliary pair in triode

## What failed

The first preamp (rppd loads of about 8 kohm, bleed sources at 12 times a 10 uA reference, tails mirrored from 2 um diodes at L = 0.5 um) had a DC gain of 1.1 at tt instead of about 5.

## Cause

The tails ran 17 % and 50 % above their nominal currents (short-channel mirrors at unequal drain voltages and unequal finger widths), so the loads dropped 0.5 V. With its gates at VDDA the auxiliary pair needs its drains above VDDA less one threshold, and at 0.69 V it sat in triode with a gds of 1.3 mS across each output.

## Fix

Tails and their diodes now have L = 1 um and equal finger widths, the loads are about 5 kohm, and the bleed sources carry 11 times 10 uA, so each load drops about 0.25 V at tt. The AC check then gave a gain of 4.0 (12 dB) and a bandwidth of 0.9 GHz without the latch. The gain is below the 5.5 that the noise budget assumes, so the noise row stays open.
