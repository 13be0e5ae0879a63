# div16: no operating point at ff with the first stage set high in reset

div16_range at ff (2026-12-22) stopped before its first time step once the first stage was set high in
reset: the transient's operating point failed (gmin and source stepping gave up). The same deck with that
stage reset low converged.

Cause: with q high and clk high, both latch PMOS of the set stage are off and x1 floats with only its wire
load. The old stage reset q low, which keeps x1 at vdd through the data PMOS.

Fix: a 1-fin PMOS on rstb holds x1 at vdd in reset. It opposes no device, since the clocked latch PMOS is
off while clk1 is held high. div16_range then runs at tt, ss and ff.

A copy of div16_range changed to start from a full-supply operating point with div_rst tied low fails to
converge at tt with the retimed divider, even with rshunt = 1e10 (trouble at the bench's tap-copy node),
where the ripple divider converged (hand run, 2026-12-22). The old loop bench's frequency runs
(benches/loop.sh) start that way. The other benches hold div_rst high at the start or start from 0 V with
uic.
