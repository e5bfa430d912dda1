# Metal2 spacing at the generator's gate straps

## What failed

The first GDS of the core from layout/vigil_core.tcl failed the kit's DRC deck with 231 markers of M2.b (Metal2 space 0.21 um), found by `signoff run signoff/vigil_core.toml --only drc`. Every marker sat between a source or drain stripe and the gate strap of a multi-finger device.

## Cause

With `viagate 100` the kit's MOS generator straps the gates of a multi-finger device on Metal2, and its Metal2 stripes on the diffusion contacts stop 0.15 um short of that strap. Single-finger devices keep 0.21 um, so only the devices with two or more fingers were marked.

## Fix

Every device is drawn with `viagate 0`, so its gate strap stays on Metal1. The script runs a 0.3 um Metal1 stub out of the device from the strap and steps up to Metal2 with a via 0.45 um outside the device edge, where no stripe is near. The same run then gave no M2.b marker.
