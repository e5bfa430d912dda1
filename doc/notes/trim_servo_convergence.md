# Trim bench convergence

## What failed

The trim bench finds the input null at each code with a bench servo (a controlled source with a gain of -1e4 that drives the input from the preamp output) and one operating point a code. In the first sign-off run at the slow corner, three codes of mismatch sample 2 (-114, -45 and 66) found no operating point, and the run failed. Sweeping the code as a DC source instead, so that each point starts from the last, failed at tt in three of four samples ("trouble with node iref" at code -55 in sample 1).

## Cause

With the servo's high gain inside the loop, an operating point solved from scratch sometimes wanders off during gmin and source stepping, and the bias cell's reference node is the first to go. A DC sweep changes up to seven DAC bits in one step, which is no easier.

## Fix

The servo gain is now -1e3 (a loop gain near 4000, 0.03 % of scale error). Every code is still one operating point, and a code that does not converge is solved again alone with `.nodeset` at the mean of its neighbours' nulls. The bench prints how many codes needed that (`retried_codes`), and fails when a code and both its neighbours do not converge.
