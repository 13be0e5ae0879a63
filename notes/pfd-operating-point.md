# pfd: no operating point at ff, -40 C

Seen in the pfd_pulse bench at ff (0.735 V, -40 C), 2026-12-21: ngspice's operating point failed (gmin and
source stepping both failed, node voltages NaN) and the transient never started; tt and ss ran. Each gate
alone converged at the same corner, so the cause lies in the detector's feedback loops (latches and the
reset path): from a cold start at full supply Newton found no way to a stable state. Fix: the
bench ramps every supply and pfd_en from 0 to vdd over 200 ps, so the operating point is taken with all
nodes at 0 V; the run then settles into the idle state before the first reference edge at 1 ns. Any deck
that holds the detector (the loop deck too) needs the same ramp or node sets.
