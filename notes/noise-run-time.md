# Noise bench run time

The noise part of the model bench has 1 minute a corner on one core (the model bench's share is 5 minutes
and it took 4.3 minutes at tt without it: `signoff sim ... model --corner tt`, 2026-12-22).

Seen by hand in the tt model run's folder, 2026-12-22: the first version, 24 kicks 2 periods and a 24th
apart (14 ns of ring with its loads, 38 s) and 16 bias points (30 s), took 68 s.

Cause: the held ring's operating point needs gmin stepping at most points, about 0.7 s each, and each
point runs two of them, one for `.noise` and one for the 1 GHz AC run that gives the node's capacitance;
`.noise` itself over 61 frequencies takes about 1 s a point.

Fix: 20 kicks from 1.2 ns (the edge fit starts at 0.8 ns, where the ring has settled from its start: the
fit's worst residual stays under 2 fs) and 12 bias points, the least numbers the method allows with
margin (20 kicks, 10 to 20 points). The whole part then took 57 s at tt (0.95 min printed by the bench), 30 s
of it the kicked transient.
