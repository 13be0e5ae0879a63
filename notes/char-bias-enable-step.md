# Characterisation: the bias enable edge stopped the settling run

The bias settling run (bias, pump and filter, preset high, bias_en rising at 1 ns, 600 ns) takes a 100 ps
maximum step, since the bias settles over tens of nanoseconds. Seen in hand runs at tt, 2026-12-22, with
trapezoidal integration: the run stopped at the enable edge with "timestep too small; trouble with node
xbias.enable_n" at a 50 or 100 ps maximum step, and ran at 20 ps (22 s for 500 ns). With `chgtol=1e-17` it
ran at 100 ps at tt (4 s). Seen next in the model bench through the sign-off tool at ff, 2026-12-22: the
same run stopped at 2.05 ns, at the same node, with `chgtol=1e-17`.

Cause: the enable inverter of the bias and the stacked logic nodes behind it switch within picoseconds while
the rest of the circuit moves over nanoseconds; the trapezoidal rule rings on that edge at a long step and
the step control gives up.

Fix: the settling run uses backward Euler (`method=gear maxord=1`) with `chgtol=1e-17`, as the preset
bench's bias wait does. It runs at ff in 6.5 s, and at tt it gives settling times within 0.3 ns of the
trapezoidal run at a 20 ps step (42.3 and 137.5 ns against 42.1 and 137.4 ns for vmid and vctrl).
