# Bias output resistance

## What failed

The first sizing used W/L 2/4 mirrors with W/L 4/0.5 cascodes on both sides. IB_SHIFT changed by 3.3 % over +/-0.15 V at the typical corner and by 4.9 % at ss, 1.08 V and -40 C. At that corner the PMOS outputs also came out 3 % low (IB_PRE 9.69 uA).

## Cause

A 2/4 device at 5 uA is strongly inverted, so its saturation voltage was close to the 0.12 to 0.16 V that the self-cascode left across it, and the short cascode added little gain. At ss the PMOS reference node fell to 0.35 V, which pushed the NMOS leg feeding it to the edge of its compliance, so the PMOS reference current itself dropped.

## Fix

The mirrors are now W/L 4/8, which runs them in moderate inversion, and the cascodes are W/L 40/2 (NMOS) and 20/1 (PMOS). The mirror voltage is now at least 0.16 V (NMOS) and 0.24 V (PMOS) at every corner, and the longer cascodes raise the output resistance.

## Run

bias_ss.sp now gives a change of 1.21 % for IB_SHIFT and -0.15 % for IB_PRE over +/-0.15 V, with every output within 0.6 % of nominal. bias_dc.sp and bias_ff.sp give smaller changes.
