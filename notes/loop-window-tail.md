# Loop: the zero's tail in the window and in the step comparison

The tt whole deck (the sign-off's critical path) was read against what each of its figures needs, using
the model on the tt characterisation's tables (`nskmodel step` from the loop bench's own start, fdiv
500 ps late, and its 100 ps step; the model is linear here: its response to the start, scaled by −1/5,
lies within 1 ps of its response to the step). The run's length was set by the first cycle whose error
stays within 2 ps of the model's end value (cycle 59 at tt), a 16-cycle window, the step's settling within
half the 25 ps tolerance (20 cycles) and four end-hold cycles and one more after it: 99 cycles, 399.6 ns.

Seen: the zero's tail decays by 0.914 a cycle at tt, so it still sits in the window. With the transistors
replaced by the model itself, the window's mean was 1.05 ps from the end value, and the step comparison,
made against a model step from lock that has no tail, read 1.01 % at its last edge: as much as the tt
whole deck's own figure (0.99 %). A looser tail criterion moves both:

| window start | window from cycle | cycles run | window mean less end value | step figure from the tail alone |
|---|---|---|---|---|
| first edge within 1 ps | 67 | 107 | −0.51 ps | 0.48 % |
| first edge within 2 ps (before) | 59 | 99 | −1.05 ps | 1.01 % |
| first edge within 5 ps | 49 | 89 | −2.64 ps | 2.52 % |
| first edge within 10 ps | 42 | 82 | −5.02 ps | 4.78 % |
| window mean within 2 ps, run to the first settled edge (now) | 53 | 89 | −1.83 ps | 1.71 % from lock, 0 % against the same start |

Cause: the comparison took the model from lock while the transistors carry the tail, and the tail
criterion bounded the window's first edge, not the mean that the static phase error reads. The end hold's
four edges were added after the settled edge, though the held judgement only needs them within the 25 ps
tolerance, which the model's response meets from the sixth edge after the step on.

Fix: `nskmodel step --start-ps -500 --start-cycles S --before-cycles 16` runs the bench's own start, window
and step, so the step figure compares like with like and the tail is in both; the window starts where
every 16-cycle window's mean lies within 2 ps of the end value; the run ends at the first edge settled
within half the tolerance, so the end hold's four edges are its last settled ones. Lock is still judged
before the step over 16 cycles that start once the tail's share of the mean is under 2 ps (design review
R13), and no tolerance changed. The tt deck is 89 cycles, 359.6 ns; ss and ff's settling runs are 396 and
296 ns (440 and 332 before).

Runs (`signoff sim signoff/namskewring.toml loop --corner X`, 2026-12-22, four to six other simulator runs
on the machine):

| corner | run | simulated | locked | static phase error | step against the model | lock time | power | wall |
|---|---|---|---|---|---|---|---|---|
| tt | whole deck | 359.6 ns (399.6) | 1 | 2.80 ps (2.10) | 0.67 % (0.99) | 128.0 ns | 0.546 mW (0.546) | deck 34.5 min, bench 39.4 min (34.2, 38.8) |
| ss | settling run and ten cycles | 396 ns (440) | 1 | 4.29 ps (3.72) | 0.73 % (1.05) | 124.0 ns | | bench 11.7 min (11.4) |
| ff | settling run and ten cycles | 296 ns (332) | 1 | 3.64 ps (1.92) | 0.79 % (0.93) | 120.0 ns | | bench 13.6 min (13.3) |

Figures in brackets are the previous runs' (`signoff sim` at trtol 30, 2026-12-22). The static phase error
moved as the model's window residue did: at tt by −0.70 ps against −0.78 ps (−1.05 to −1.83 ps), at ss by
−0.57 against −0.65 ps (−1.34 to −1.99 ps) and at ff by −1.72 against −1.86 ps (+0.28 to −1.58 ps, where
the old window sat on the tail's overshoot). Both runs of each corner put the loop's own static error near
−1.0 ps at tt and −2.1 to −2.3 ps at ss and ff; the tail adds to it with the same sign, so the figure errs
high, by at most 2 ps. The tt deck ran 10.4 ns of loop a minute against 11.7 in the previous run; a 20 ns slice of the
same deck took 116 s with and without `.save` of its four columns (118 and 19 MB), so the machine's load,
not the deck, set the difference, and at one speed the cut is 10 % of the deck's time.

Second step, 2026-12-23: with the pulse-width window in the deck (note *pwin: the window's cost in the
loop decks*) the tt whole deck took 43.2 min for 359.6 ns in the clean-clone CI run of 64301c1, and CI 61.0
min in all. The criterion is now a window mean within 4 ps of the end value: on that run's model start it
moves the window from cycle 53 to cycle 45 (48 at 3 ps), 32 ns shorter. The static phase error then
carries up to 4 ps of the zero's tail, of the loop error's own sign; the step comparison still runs the
model from the same start, so it compares like with like. Result, in the clean-clone CI run of 1cb2a24: the
deck simulated 327.6 ns in 42.8 min, on a machine busier in its first ten minutes than in the run of 64301c1
(every osc condition ran there, where they had stopped at once before), and read 4.59 ps against 2.75 ps.
The time saved by the shorter deck did not show against that load: CI took 61.4 min (`ci-time` stays
listed).
