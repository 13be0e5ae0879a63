# Divided edges of the phase-domain twin timed on their sine

The twin of ring and divider (beh/ring_div_twin.sp) makes fdiv from its phase with a 15 ps edge. A first
check of the twin alone (band 7 of a test table at 3.95 GHz, 100 ns at a 20 ps maximum step, 2026-12-22)
timed its rising edges at vdd/2 up to 2.9 ps away from the exact crossing, alternating in sign, because the
simulator stepped across each edge in one or two points and the crossing was interpolated linearly
between them. That error is as large as the static phase error being measured.

Cause: an edge far shorter than the time step, timed from the simulator's own points. Fix: the twin writes
its divider phase as a sine node (`sine`) that crosses 0 at each rising edge of fdiv, and the loop runs
time the twin's edges on that node (`nskmeas loop --fb-level 0`). The sine is smooth over the whole
reference period, so linear interpolation at the same steps gives the crossing within 0.001 ps. fdiv
itself, which the detector sees, is a function of the same node and switches at the same instant.
