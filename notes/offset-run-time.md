# Offset: the first bench took 26 s a seed

The first offset bench (`OFFSET_SEEDS=2 signoff sim signoff/namskewring.toml offset --corner tt`,
2026-12-22) ran six settling and four measured reference cycles a seed at a 5 ps maximum step, and took
1.92 minutes for two seeds: the band search 38 s, the matched run 23 s and each seed 26 s. Thirty seeds
would have taken some 14 minutes against the bench's budget of 2.

Cause, from the runs' own logs and `rusage` (hand runs of the same deck, tt): each seed's operating
point took about 700 Newton iterations from nothing; the maximum step set most of the time points (41 ns
at 5 ps); and the settling cycles were not needed: with the detector started reset, the first pair of
cycles gave the static phase error of each later pair within 0.01 ps, since the pump's servo starts at its
operating point and the run holds vctrl.

Fix: three reference cycles a seed, one at each fb offset (see *Offset: a chord across the pulses' swap
missed the zero by 2.4 ps*), the first edge at 1.5 ns, stop at 12.6 ns; a 50 ps maximum step (it needs
the detector started reset, see *Offset: a longer step stopped the run at the reference buffer*; the
matched figure at tt within 0.02 ps of a 5 ps step with the two-cycle deck, at ff −1.04, −0.93 and −1.04 ps at 50, 25 and 10 ps,
and −0.64 ps at 100 ps); the KLU solver (2.5 s against 3.8 s for the same run, the same figure to
0.001 ps); and the matched run's node voltages as a `.nodeset` for every seed's operating point (4
iterations instead of 700; each seed still finds its own). The whole bench then took 1.82, 1.68 and 2.12
minutes at tt, ss and ff, the seeds 82 s of the tt run (`signoff sim ... offset --corner X`, 2026-12-22,
load about 5.6 on the machine's 8 cores, so not alone), and its `minutes` is 3. Dropping `chgtol=1e-17`
stopped the ff deck at the detector's enable (timestep too small, hand runs at 50 and 10 ps), so it stays.
