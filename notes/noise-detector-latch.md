# Loop noise: no switching point in the whole detector

Seen in the loop noise bench run outside CI at tt, 2026-12-22: a DC sweep of the reference through its source
resistance, reference buffer and detector put ref_in, refbuf's middle node, ref_clk, ref_n and ua across
mid-rail within one 5 mV step (the chain's gain is over a thousand), and the `.noise` at the found point
stopped with "Too many iterations without convergence" after gmin and source stepping.

Cause: ua and up_n form a latch (ua = NAND(ref_n, up_n), up_n = NAND3(ua, ub, rst_n)), so ua jumps across
mid-rail in a DC sweep and has no stable operating point there, and the chain's gain makes every later node
switch within microvolts of the input.

Fix: each detector stage runs alone, as its own gate subcircuit from analog/pfd.sp, with its switching input
set by a DC search (10 mV, then 100 µV steps) so its output sits at mid-rail, its other inputs at their levels
during the edge (up_n high while ua rises, ub and rst_n high while up_n falls), and the gates it drives in the
detector as its load; the output inverters drive the pump with its bias at the lock voltage. Only the driving
gate's devices are counted at its node, so no stage's noise is counted twice. The reference buffer has no
latch and runs whole from its source resistance. The bench checks that each stage's output sits within
20 mV of mid-rail.
