# Settling run stopped at the twin's first edge at ff

The settling run (transistor refbuf, pfd, cp, lpf and bias with the phase-domain twin of ring and divider)
first ran at a 10 ps maximum step, because nothing in it runs at 4 GHz. At ss it ran through (448 ns in
2.1 min). At ff it stopped at 1.51 ns with "timestep too small" (trouble reported at xrefbuf.mid), at the
twin's first falling fdiv edge (loop runs on the characterisation tables of 2026-12-22 at ff). With the
twin's edge slowed to 30 ps it stopped at the next edge, at 3.51 ns.

Cause: the twin's fdiv edge switches 0.74 V in 15 ps, and at a 10 ps step the trapezoidal step control
could not cut the step to follow it at ff's fast detector inputs. Fix: a 5 ps maximum step for the
settling run at every corner (372 ns at ff in 3.1 min). The twin's 15 ps edge stays, as the divider's own.
