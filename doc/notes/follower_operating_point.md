# Follower operating point at the corners

The follower (sg13_lv_pmos W/L 40/0.2, 8 fingers, n-well on its source) was run alone with 90 uA forced into its source and the gate at 0.3 V, then at 0.45 V, the level one input pin sees at +300 mV differential.

| Corner | Output at 0.3 V | gm/Id | Output at 0.45 V | Current source headroom at 0.45 V |
|---|---|---|---|---|
| tt, 1.2 V, 27 C | 0.773 V | 14.7 | 0.920 V | 0.28 V |
| slow, ss 1.08 V, -40 C | 0.852 V | 17.0 | 0.999 V | 0.08 V |
| fast, ff 1.32 V, 85 C | 0.685 V | 13.3 | 0.832 V | 0.49 V |

At the slow corner the output stays below the 0.88 V budget at the common mode, but gm/Id is 17, not the 30 of the budget; that figure would need weak inversion, which a 90 uA follower of sensible width does not reach in this process. At +300 mV the current source keeps only 80 mV at the slow corner, so its current falls during the overload cycle. The chain bench's recovery cycles at the slow corner show whether that matters.
