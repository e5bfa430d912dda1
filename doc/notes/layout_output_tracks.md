# Preamp output tracks beside the DAC lines

When the neutralizers M13 and M14 were turned over (gate on the far preamp output, drain and source on DACP or DACN, the note on the memory of the front end), the channel above the VCAS row gained a track of each preamp output for their gates. That channel is now, top to bottom, PREN VSSA DACP DACN VSSA PREP VSSA VCAS VSSA (`layout/vigil_core.tcl`). The PREN track lies at the channel's edge with a shield on one side only, and DACP and DACN lie side by side between the two outputs, so the channel is not its own mirror image. This breaks the rule that the preamp outputs run between shields alike on both sides.

`layout/symmetry.py` on the extracted core of the clean-clone run of commit a965dd7 (`build/signoff/vigil_core/netlists/vigil_core.spice`, threshold 0.05 aF) lists, among others:

| Coupling | PREP side | PREN side |
|---|---|---|
| net total | 86.52 fF | 84.40 fF |
| to the cascode node of its side (N2, N1) | 18.03 fF | 15.56 fF |
| to VSSA | 46.34 fF | 45.02 fF |
| to the DAC line on its own neutralizer's side (DACN-PREP, DACP-PREN) | 0.67 fF | 1.70 fF |
| to the other DAC line (DACP-PREP, DACN-PREN) | 0.80 fF | 1.64 fF |

The rows with the DAC lines come from this channel; where the other differences arise was not traced.

## What it costs, as measured

Without mismatch the offset bench's trip point is 0.015, 0.044 and -0.015 mV at tt, slow and fast (same run), against the stretch limit of 0.3 mV for the systematic offset, and the overload shifts are 0.069, 0.130 and 0.045 mV against 0.2 mV. Every pause shift held low in the sixteen samples of `make pause-spread` (commit a6eb826) is negative, from -0.006 to -0.087 mV. Whether that common sign comes from this asymmetry or from the mismatch of the tail bias was not checked; the pause bench does not run without mismatch.

## Not fixed

A channel drawn as its own mirror image, VSSA PREN VSSA DACP VSSA DACN VSSA PREP VSSA, then VCAS VSSA, would give each output a shield on both sides and the DAC lines the same neighbours. It was not drawn: every figure of the sign-off and of the reports made since commit 074f6b5 would move with the extraction and would have to be run again, and the measured systematic terms above leave room against their limits. It stays as the first change for the next layout pass.
