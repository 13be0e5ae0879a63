# Rotator spacing in full transient: code 104 read on an edge that the change had just moved

The first full-transient run of `make rot-spacing` with the code stepped inside each seed's run (2026-12-24,
seeds 1 to 10 at tt, ss and ff) read code 104 at ss with pr0's period about 1 ps short on five of the ten seeds
(249.4 to 249.6 ps against 250.4 to 250.6 ps at every other code of the same seeds), and spacing 0 short by
0.5 to 1.2 ps: a difference of 1.21 ps from the sensitivities on one spacing, where every other code and corner
differed by 0.71 ps or less. Cause: each code was held three periods and read on a whole cycle from one
period after its change. The change from 72 to 104 moves every output 50 ps later, so an output whose edge fell
a little less than 50 ps before the change's one-period mark had its first edge after the change pushed past
that mark, and the read took that edge, made while the mixing node still carried the change, as the first of
its cycle.

Fix: every code after the first is held four periods and read on a whole cycle from one and a half periods
after its change (`benches/rot_spacing.sh`, `rot_full_session`), which leaves more than half a period beyond
the largest move of the session's changes (50 ps); the run was repeated with it.
