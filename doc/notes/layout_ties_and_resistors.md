# Ties, endcaps and EXTBlock in the drawn core

## What failed

The same first DRC run of the core also gave markers of pSD.a, pSD.e, pSD.f, pSD.k, Cnt.g1 and Cnt.g2 at the well ties of the PMOS rows, M2.c1 at the ends of the tie contacts, and one EXTB.b between the two load resistors.

## Cause

The ties were drawn with the kit's `sg13g2::subconn_draw`, which paints its contact first and the grown pSD afterwards. Inside the N-well the second paint turned part of the contact back into a p-type one, so an N-well tie held p+ slivers. The Via1 column of a tie had Metal2 only over the cuts, with no endcap. The rppd bodies were 0.5 um apart, and the EXTBlock that is added around each (0.18 um outside its poly) left a 0.14 um gap against the 0.31 um rule.

## Fix

The script paints each tie itself in the right order (implant, then contact, then Metal1), with Metal2 0.05 um past the Via1 column at both ends and 0.6 um between a tie and its neighbours. Resistor rows use a 1.5 um gap. The next DRC run passed with no marker.
