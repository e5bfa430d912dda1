# Decision time of the drawn core at the slow corner

## What failed

The first full sign-off of the cascoded core (`signoff run signoff/vigil_core.toml`) missed core_decision_time at slow: 2.37 ns against 2.0, with 1.07 ns at tt and 0.71 ns at fast. The schematic gives 0.82 ns at slow with the same bench (`--schematic --corner slow`).

## Cause

A transient at slow with the inner nodes saved showed where the time went after the buffered clock edge: the integrating nodes crossed half supply at 0.53 ns, the regenerating node at 1.1 ns, the SR stage's inverter output at 1.9 ns and OUTP at 2.2 to 2.5 ns. The SR nets carried supply shields that they do not need (2 fF added to SP or OUTP of an earlier extraction left the trip point where it was), so SP and SN had 14 fF and OUTP and OUTN 20 fF. XP and XN were 8 fF apart from each other on adjacent tracks, and since they move in opposite directions while they regenerate, that coupling counts about twice.

## Fix

The SR nets lost their shields and their equal-extent rule (2.21 ns at slow), and every latch channel got a supply track between XP and XN, which brought their mutual coupling from 8.1 to 1.8 fF. The slow corner then gave 1.88 ns (`signoff sim signoff/vigil_core.toml core --corner slow`).

## Second attempt, not taken

With the SR stage at twice its width (inverters 2/1 um, NOR devices 4 um PMOS and 1 um NMOS, in both the schematic and the layout script, DRC and LVS clean), the slow corner gave 1.784 ns instead of 1.876 ns (`signoff sim signoff/vigil_core.toml core --corner slow`). We kept the first sizes, because the wider stage adds switching power while the power row has 8 uW of margin at tt (the note on power of the drawn core). At ss devices with bcs rppd and MIM the drawn core gives 1.897 ns in the core bench and 1.968 ns in the decision bench, so the decision time row keeps about 30 ps of margin there. That decision bench timed OUTP alone and searched only +/-10 mV. Repaired, it gives 1.428 ns at ss bcs (the note on the repairs to the benches).
