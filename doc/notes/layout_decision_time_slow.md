# Decision time of the drawn core at the slow corner

## What failed

The first full sign-off of the cascoded core (`signoff run signoff/vigil_core.toml`) missed core_decision_time at slow: 2.37 ns against 2.0, with 1.07 ns at tt and 0.71 ns at fast. The schematic gives 0.82 ns at slow with the same bench (`--schematic --corner slow`).

## Cause

A transient at slow with the inner nodes saved showed where the time went after the buffered clock edge: the integrating nodes crossed half supply at 0.53 ns, the regenerating node at 1.1 ns, the SR stage's inverter output at 1.9 ns and OUTP at 2.2 to 2.5 ns. The SR nets carried supply shields that they do not need (2 fF added to SP or OUTP of an earlier extraction left the trip point where it was), so SP and SN had 14 fF and OUTP and OUTN 20 fF. XP and XN were 8 fF apart from each other on adjacent tracks, and since they move in opposite directions while they regenerate, that coupling counts about twice.

## Fix

The SR nets lost their shields and their equal-extent rule (2.21 ns at slow), and every latch channel got a supply track between XP and XN, which brought their mutual coupling from 8.1 to 1.8 fF. The slow corner then gave 1.88 ns (`signoff sim signoff/vigil_core.toml core --corner slow`).
