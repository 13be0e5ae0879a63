# Offset: a longer step stopped the run at the reference buffer

With pfd_en high from the start, every maximum step from 15 ps up (15, 20, 25 and 50 ps, also with gear
integration, `itl4=100` or `rshunt=1e12`) stopped the offset deck within its first nanosecond with
"timestep too small" at xrefbuf.mid, before any reference edge (hand runs, tt, 2026-12-22); 10 ps ran, at
twice the time points. ngspice exited as after a finished run; the bench's check of the end time and of
the log caught it.

Cause: the operating point leaves the nine-NAND detector's latches in an unset state, which resolves at
about 0.17 ns with a 55 µA spike into vctrl (5 ps run). At a 25 ps step, ref_clk and the buffer's input
swung from step to step from 0.14 ns, growing tenfold a step from microvolts, until the step failed at
0.22 ns.

Fix: pfd_en is low at the operating point and rises at 0.2 ns, so the detector starts reset and nothing
resolves during the run. Steps of 25 and 50 ps then ran, and 50 ps gave the matched static phase error
within 0.02 ps of a 5 ps step.
