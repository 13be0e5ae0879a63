# phbuf: no operating point with the kit sampler flip-flops

benches/phbuf_load.sp at tt (2026-12-21) stopped before the first time step: ngspice's transient
operating point failed (gmin and source stepping both gave up, trouble at the gate node of the DFFHQNx1 clock
inverter). The same failure comes with one DFFHQNx1_ASAP7_75t_R on its own and a clock source, so it belongs to
the kit cell's extracted netlist and not to phbuf. phbuf and div16 without the flip-flops solve at once.
The cause was not found in the time given; larger gmin and rshunt did not help.
Fix: the bench starts its transient with `uic` (every node at 0 V, supplies at vdd) and measures from the
sixth cycle on, well after the start-up has settled. The div16 on the tap is held in reset for the first two
cycles, so it still starts from a known state. Measures look for each edge after a given time (`td`), not by
edge count, because the start-up adds an edge on ph0 at low thresholds.

The behavioural phbuf in the same bench at tt (2026-12-21) crawled: after 12 minutes the run had reached
only 0.13 ns of its 2.6 ns, against 100 s for the whole transistor run. The twin alone, with capacitor loads
or with one flip-flop, runs in seconds and matches the transistor delay, edge, input charge and supply current.
The cause in the full deck (ten flip-flops, the div16 and the `uic` start together) was not found; a 100 ohm
output resistance in the twin did not cure it. Until it is, check the twin with capacitor loads equal to the
clock pin charge (0.45 fF at tt, 0.47 fF at ss).

With the refitted twins of 2026-12-22 (ring and phbuf twins alone, capacitor-free phase outputs, tt) a
4 ns run finished in under a second at a 1 ps maximum step, but at a 0.5 ps step it had not finished after
5 minutes and was stopped. The cause was not looked into; decks with the phbuf twin should keep a 1 ps step.
