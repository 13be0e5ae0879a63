# Ring runs: a longer step, tried for CI's time and not kept

Seen in hand runs of the model bench's `ring_bands` deck from the clean-clone CI run of 1cb2a24, cut to
9.2 ns (the first 16 spans), writing the ten ring nodes, 2026-12-23, two runs at a time:

| corner | maximum step | trtol | time | end |
|---|---|---|---|---|
| tt | 2.5 ps | 7 | 22.7 s | 9.2 ns, 3801 points |
| tt | 3.3 ps | 7 | 19.6 s | 9.2 ns, 2908 points |
| tt | 3.3 ps | 30 | 19.9 s | 9.2 ns, 2908 points |
| tt | 4 ps | 30 | 17.7 s | 9.2 ns, 2410 points |
| ff | 2.5 ps | 7 | 26.9 s | 9.2 ns, 3821 points |
| ff | 3.3 ps | 7 or 30 | under 1 s | stopped at 0.34 ns, timestep too small |
| ff | 4 ps | 30 | under 1 s | stopped at 0.10 ns, timestep too small |

Cause: the ring deck runs at its maximum step (3801 points in 9.2 ns at 2.5 ps), so the step, not the
truncation error, sets its time, and `trtol` gains nothing. At ff the ring's start from 0 V (uic) needs
the short step: with 3.3 ps the run stops at the start, as note loop-runtime records for 4 ps. A step
that the start allows would buy at most 14 % at tt, and note char-run-time saw
the frequencies move by 0.02 to 0.05 % at 3.3 ps.

Fix: the ring runs keep their 2.5 ps step; the time comes from shorter spans and fewer of them (note
char-ring-spans-ci-time). Saving only the ten ring nodes (`.save`) gained nothing either (23.0 s against
22.6 s at tt).
