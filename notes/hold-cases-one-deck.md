# Hold: nine cases in one deck found no operating point at ff

The hold bench first put its nine cases (three start points at three trims), each a copy of pump, filter and
bias, in one deck and one transient. At tt it ran. At ff (−40 °C), with no shunt, its operating point
failed: dynamic and true gmin stepping and source stepping failed ("singular matrix: check node
...xcp.nsink_b#di", the drain of a sink segment that trim 01 turns off), then "Transient op failed, timestep
too small" at a decode inverter's output; rshunt at 1e12 and 1e14 ohm and gmin=1e-15 did not help (hand
runs at ff, 2026-12-23).

Cause: at −40 °C the drain of a turned-off segment is held only by the fast corner's tiny leakages, and the
solver could not start the nine copies at once from there. Which copy stopped it was not traced: each case
alone found its operating point at ff, trim 01 from the window's top among them.

Fix: one run a case, nine runs a corner, each from its own operating point. The bench takes 9 to 11 s a
corner in the sign-off tool (2026-12-23).
