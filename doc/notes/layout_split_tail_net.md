# Split latch tail net in the drawn core

## What failed

After the channel of the latch input pair was given separate tracks for the rows above and below, `signoff extract signoff/vigil_core.toml vigil_core` stopped matching: the layout held 32 nets against 31 in the schematic, and the tail of the latch appeared as two nets.

## Cause

A net with tracks in two channels gets a Metal4 spine, but the tail of the latch lives in one channel only, now with two tracks. Nothing joined them.

## Fix

The script now gives a spine to every net with two or more tracks, whether or not they share a channel. The extraction matched again.
