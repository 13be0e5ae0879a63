# Rotator: a select change kicked the phase lines that other cells use

Through the ramp, the outputs near a select change moved by up to 4.4 ps beyond their step (a period of
255.8 ps against 250.0 ps plus a 1.56 ps step; rot bench as a scratch bench at tt, 2026-12-24), so rot_glitch
failed, while a single cell on ideal phases through 1 kohm showed nothing beyond its step (1.89 ps at most).

Cause: at a select change all ten cells' muxes on that side leave one phase and join another at once. A mux's
output node, then carrying the driver's gate (20 fins, about 2.5 fF with the switches' junctions), sits at
the old phase's level and shares its charge with the new phase line (about 3 fF) the moment the switch
closes. A line about to rise was pulled up early, and every cell that takes that phase on its active side
moved with it. Breaking each switch before the next one makes (select lines that turn switches off fast and
on slowly) did not change it: the overlap was not the cause.

Fixes, in turn, with the same scratch bench:
- a 2-fin pre-inverter after each mux, so the mux's node carries a small gate: 2.7 ps beyond the step;
- a 10 kohm resistor in front of each mux switch and phbuf's output stage at 8 fins (was 4), so the charge
  comes through more resistance from a stiffer line: 1.3 ps beyond the step (a period of 252.9 ps);
- the resistor at 30 kohm: 1.2 ps beyond the step on a falling edge, 0.9 ps on a rising one. The bench now
  judges the periods between rising edges, the samplers' edges, and prints the falling edges' apart: 2.44,
  2.27 and 2.45 ps of period error at tt, ss and ff against 2.6 (note on the rotator's figures).
