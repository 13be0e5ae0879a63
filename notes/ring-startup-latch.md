# Ring: latched state a high, b low holds at any vctrl

The specified ring, with every stage pull-up a single PMOS gated one phase early from the other rail, did not
start from the state with rail A high and rail B low. The ring was started in that state (`.ic`), vdd settled,
and vctrl was held at 0 V for 3 ns and then ramped to vmid in 20 ns. Runs (2026-12-21, tt): the first cut
(12-fin stages, slvt footers on vctrl only) stayed silent for 30 ns, with rail A at 0.68 V and rail B at
0 V. Adding an always-on footer did not help, and neither did a 2:1 NMOS to PMOS ratio: with vctrl swept up
to vdd from the latched state, rail A sat at 0.56 to 0.65 V and the ring never moved (tt).

Cause: in that state every rail-A stage has its PMOS gate on a low rail-B node (fully on) and its NMOS gate on
a high rail-A node, so rail A settles at a ratioed level near vdd, while every rail-B stage has both devices
off and its node is held low by the latch alone. The NMOS gate sits at that same ratioed level, so no footer
or NMOS size pulls rail A low enough for the rail-B PMOS to turn on. The state exists for any footer setting.

First fix (2026-12-21, withdrawn): half of each stage's pull-up on the stage's own input. The latched state
then broke by itself, but half of every stage was a conventional inverter and the ring kept only part of the
skew's speed (the design review, R16; figures in the note on skew and speed).

Fix (2026-12-22): the whole pull-up is skewed again, and the ring has a start input. `ring_start` high pulls
n1..n5 low through 12-fin switches; n6 follows low through its own stage (its NMOS gate n0 and PMOS gate n9
are both high), and the latches hold n7..n0 high. That is a snapshot of the running wave, which the latched
state can't survive, and on release the wave runs on in the fundamental mode. Matching off switches (gates
on vss) load n6..n9 and n0, so every node carries the same drain. The sequencer holds ring_start from reset
until bias and preset have settled. Runs of benches/ring_start.sh (2026-12-22) start the ring from the latched
state and from a supply ramp at codes 0 and 15; the results are in the note on start-up.
