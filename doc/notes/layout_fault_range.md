# Planted layout fault that gave no figure

## What failed

The first planted slip in the layout script sent the spine of XP to an outer column at the left edge. `signoff run signoff/vigil_core.toml --only faults` reported no catch: at slow the latch did not decide within the evaluation phase, so the core bench's post found no OUTP crossing and gave no value, and at fast the trip point fell below the searched -30 mV. A run without a figure is not a failed row.

## Cause

The slip added about 37 fF to both XP and XN, which is more than the evaluation phase leaves room for at slow, and it moved the trip point at fast beyond the search range.

## Fix

The bench now searches the trip point over +/-60 mV (14 runs), and the planted slip is a smaller one, the spine at -9.0 um instead of -0.9 um. In a patched copy the slow corner then gave 2.04 ns against 2.0, and fast 0.63 ns with the trip point at -31.7 mV.
