# Noise bench run time

The noise part of the model bench has 1 minute a corner on one core (the model bench's share is 5 minutes
and it took 4.3 minutes at tt without it: `signoff sim ... model --corner tt`, 2026-12-22).

Seen in a run outside CI in the tt model run's folder, 2026-12-22: the first version, 24 kicks 2 periods and a 24th
apart (14 ns of ring with its loads, 38 s) and 16 bias points (30 s), took 68 s. With 20 kicks and 12
points the sign-off tool's model runs of the same day printed 0.87, 0.80 and 0.97 minutes at tt, ss and
ff, which left no margin on a loaded machine.

Cause: the held ring's operating point needs gmin stepping at every bias point, and each point runs two
operating points, one for `.noise` and one for the 1 GHz AC run that gives the node's capacitance. ngspice
first tries plain Newton iterations, which fail, and only then steps gmin: about 0.55 s of each 0.7 s
operating point was the failed attempt. The kicked transient takes 30 to 40 s of ring with its loads.

Fix: the noise deck sets `.option noopiter`, which goes straight to gmin stepping. Its noise files matched
the former ones to 2e-9 in the whole noise at every point, and `osc-noise` printed the same figures to
nine digits (tt, a run outside CI); the 12 points' deck took 10.4 s instead of 17 to 26 s. The kicks come every
1 + 13/20 periods instead of 2 + 1/20 (the same 20 phases a 20th apart, 1.9 ns less ring) from 1.25 ns,
with 100 ps of settling after each (note on the checks of the kicks).

Not met on a loaded machine: the sign-off tool's model runs of the final bench, 2026-12-22, printed
`noise_ring_minutes` (then `noise_minutes`) 0.85, 1.12 and 0.90 at tt, ss and ff, with two of them at once among other runs (load
average 6 to 6.7 on the eight cores); a hand run at tt with a load average of 4.4 took 56 s of CPU, 42 s
of it the kicked transient (9.5 ns of ring with its loads, about 4000 steps at the 2.5 ps maximum).
The same transient took 25 to 30 s on the less loaded machine earlier that day. A cut that is left: the
bias cycle after the last kick instead of before the first and kicks 1 + 11/20 periods apart would save
another 0.7 ns (about 7 %).
