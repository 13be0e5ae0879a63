# bias: transient aborts at the start-up kick

With bias_en rising, the bias start-up transient aborted with "timestep too small" about 40 ps after the
edge whenever the maximum step was 50 ps or more (bias alone, tt, 2026-12-21). The start-up device pulls the
PMOS gate line from vdd to 0.26 V in about 40 ps, because the core lines carried only their 0.15 fF wire
load, and the models do not converge across that edge in one step. The core lines now carry 0.2 pF each
(PMOS gate to vdd, NMOS gate to vss), which slows the kick to a few nanoseconds, filters the bias lines and
lets the run take 50 ps steps; settling stays well under 1 us.
