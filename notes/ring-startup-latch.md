# Ring: latched state a high, b low holds at any vctrl

The plan's ring, with every stage pull-up a single PMOS gated one phase early from the other rail, did not
start from the state with rail A high and rail B low. The ring was started in that state (`.ic`), vdd settled,
and vctrl was held at 0 V for 3 ns and then ramped to vmid in 20 ns. Runs (2026-12-21, tt): the plan's first
cut (12-fin stages, slvt footers on vctrl only) stayed silent for 30 ns, with rail A at 0.68 V and rail B at
0 V. Adding an always-on footer did not help, and neither did a 2:1 NMOS to PMOS ratio: with vctrl swept up
to vdd from the latched state, rail A sat at 0.56 to 0.65 V and the ring never moved (tt).

Cause: in that state every rail-A stage has its PMOS gate on a low rail-B node (fully on) and its NMOS gate on
a high rail-A node, so rail A settles at a ratioed level near vdd, while every rail-B stage has both devices
off and its node is held low by the latch alone. The NMOS gate sits at that same ratioed level, so no footer
or NMOS size pulls rail A low enough for the rail-B PMOS to turn on. The state exists for any footer setting.

Fix: half of each stage's pull-up is an ordinary PMOS on the stage's own input (off in the latched state),
the other half stays skewed, and the latch is a quarter of the stage NMOS. The latched state then breaks at
vctrl = 0 V within 0.4 to 0.8 ns at tt, ss (125 and −40 °C) and ff, and the ring runs with the ten phases in
order. An always-on footer (gate on vdd) keeps the pull-down when vctrl is 0 V, so the ring also runs before
the filter has charged.
