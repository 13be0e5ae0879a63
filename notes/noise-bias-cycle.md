# Noise bench: bias points taken across the first kick

The first complete version of the noise bench (sign-off tool runs of the model bench at tt, ss and ff,
2026-12-22) took its `.noise` bias points from the first whole cycle of n0 after 0.8 ns. That cycle
started at 1.02 ns at every corner (`cycle_start_ns` in `noise_cycle.out`) and so ran past the first
kick at 1.2 ns: the last points of the cycle held the node voltages of a kicked ring, and the cycle's
period (250.026 ps at tt) was not the fitted one (249.982 ps).

Cause: the edge fit's start, the bias cycle's start and the first kick were set apart by less than two
periods, and nothing checked that the cycle ended before the kick.

Fix: the fit and the bias cycle start at 0.7 ns, when the ring has settled from its start (the fit's
worst residual stays at 1 fs), and the first kick comes at 1.25 ns; the bench fails when the bias cycle
ends after the first kick. At tt the phase noise at 1 MHz moved from −84.30 to −84.26 dBc/Hz (the bench's
noise part run outside CI in the tt model run's folder, 2026-12-22).
