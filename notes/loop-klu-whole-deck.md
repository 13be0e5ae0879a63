# Loop: KLU did not speed up the whole deck

Tried for CI's time (`ci-time`), 2026-12-23: the tt whole deck of the clean-clone CI run of 64301c1, cut
to its first 15 ns, run by hand with ngspice's default sparse solver and with `.option klu`, side by side
on the same machine: 1.99 min with the default solver, 2.13 min with KLU. The phases bench had gained 16 %
from KLU on a seed run (note *Phases: a 2.5 ps step moved the spacings as the edges slid across the time grid*), but this deck, started
from its settled bias and 0 V elsewhere, gained nothing in its first nanoseconds, where the ring starts and
the loop acquires.

Cause: not studied further; the deck's cost is in the device evaluations at the 2.5 ps step more than in
the solve.

Fix: none kept. The deck keeps the default solver.
