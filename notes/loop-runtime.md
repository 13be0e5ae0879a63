# Loop bench run time (design review R6)

The whole transistor deck (eight blocks, about 500 FinFETs, sampler pins as capacitors) was timed before the
first full run, as the review asks, with the loop bench cut short (`LOOP_STOP_NS=20`). Sign-off tool runs of
2026-12-21 on 8 cores with four to seven other ngspice runs beside them:

| corner | maximum step | 20 ns of the whole deck | extrapolated to 480 ns |
|---|---|---|---|
| tt | 2.5 ps | 2.2 min | 53 min |
| ss | 2.5 ps | 2.8 min | 67 min |

Both were over the bench's budget of 45 minutes a corner. The first 8 ns of the deck (the bench's own
pre-run) was then timed outside CI at tt against the maximum step and solver settings:

| setting | time for 8 ns |
|---|---|
| 1 ps | 79 s |
| 2.5 ps | 46 s |
| 2.5 ps, KLU | 45 s |
| 2.5 ps, reltol 2e-3, or looser vntol and abstol | 50 to 63 s (no gain, machine loaded) |
| 4 ps | 35 to 41 s |
| 5 ps | stopped at 0.34 ns with "timestep too small", yet ngspice exited 0 |

Every step sits at the maximum (3219 time points in 8 ns at 2.5 ps), with about four Newton iterations a
point, and 92 % of the time goes to loading the device matrix: the cost is the FinFET model's evaluation,
spread over all blocks. No block dominates (the ring is about a third).

Cause: a ring at 4 GHz has an edge somewhere every 25 ps, so the step never grows, and the FinFET model is
slow to evaluate. A 4 ps maximum step was tried next and failed: the bench's ring characterisation at ff
stopped at 0.19 to 0.32 ns with "timestep too small" at the ring's band line (xring.bandb0), where 2.5 ps and
1 ps ran (hand runs of the same deck, ff, 2026-12-21). Fix: the maximum step stays at 2.5 ps (100 points a
cycle) and the run is shorter. The behavioural loop locked in 87 ns and settled the 100 ps step within four reference
cycles, so the bench now steps the reference at 280 ns and stops at 420 ns, which leaves at least 32 cycles
after lock before the step and 35 after it. The bench checks that every run reached its end time, because
the silent stop at 5 ps would otherwise pass unseen.

The full runs' own times are printed by the bench as `loop_sim_minutes` and `bench_minutes`. With the 2.5 ps
step and the 420 ns run, the first full runs at tt, ss and ff took 52, 52 and 56 min a bench while six to nine
other ngspice runs shared the machine; in the clean-clone CI run of 2026-12-21, where the loop's three corners
ran beside the preset and ring_start benches only, they took 30.8, 30.8 and 34.4 min, and the whole sign-off
43 min.

## The loop runs of 2026-12-22 (design review R17, R19)

The loop bench became `benches/pll.sh loop`: the corner's characterisation and the model (about 5 min),
then `benches/loop_runs.sh`. With the final ring (fully skewed stages, 4+4-fin phase buffer inputs) the
whole deck no longer runs at its 2.5 ps maximum step: the ring's edges hold the trapezoidal step control to
about 1.3 ps at tt and 0.9 ps at ff. A first whole-deck run at tt on the new ring with the old run plan
(415 ns, a 32-cycle window, default `trtol`) had not finished after 65 min (loop runs on scratch tables,
2026-12-22, about 6.4 ns of loop a minute) and was stopped. A 7.5 ns slice of the same deck ran in 84 s at
the default `trtol` of 7 and in 50 s at 20, with the divided edges 0.44 and 0.62 ps apart after 3 and 7 ns.
Fix: the whole deck runs at `trtol=20`, the window before the step is 16 cycles instead of 32, and the run
after the step is the model's settling time plus five cycles. The run's length comes from the model at the
corner: the window opens once the model's error from 500 ps stays within 2 ps of its end value.

| run | corner | simulated | wall | note |
|---|---|---|---|---|
| split: settling run (twin) | ss | 440 ns | 3.4 min | `signoff sim`, 5 ps maximum step |
| split: ten cycles, every block | ss | 43.9 ns | 3.5 min | `trtol=20`; bench 11.2 min with characterisation |
| split: settling run (twin) | ff | 332 ns | 2.9 min | `signoff sim`, 5 ps maximum step |
| split: ten cycles, every block | ff | 43.9 ns | 6.9 min | `trtol=20`; bench 15.5 min with characterisation |
| whole deck (make loop-full) | ss | 439.6 ns | 34.9 min | scratch copy of the bench's tables, `LOOP_MODE=full` |
| whole deck (make loop-full) | ff | 331.5 ns | 50.1 min | as at ss |

The split runs above are the sign-off tool's runs of the final ring and filter (2026-12-22, 03:05 to
04:00 UTC), and the whole-deck runs used copies of the same corners' tables, with two or three of these runs and up to four other ngspice runs on the 8 cores. The whole
deck at ff takes about twice the time a nanosecond of ss, because its faster edges hold the step near
0.9 ps. The ff bench's 15.5 min is half a minute over its share of 15 min; the ten-cycle run is its largest
part.

In the clean-clone CI run of 2026-12-22 the loop bench took 52.4 min at tt (the whole deck of 399.6 ns in
47.7 min, the characterisation and model in 4.7 min), 12.9 min at ss and 15.9 min at ff, beside every other
bench of the sign-off. The tt bench is the sign-off's longest run, over its planned 45 min.

## trtol 30 (2026-12-22, later)

The tt whole deck was still the sign-off's longest run. Hand runs of the CI run's tt deck cut to 20 ns
(2026-12-22, four runs beside each other): `trtol=20` 132.6 s, `trtol=30` 103.5 s (fdiv and ph0 edges within
0.41 ps of the `trtol=20` run after 20 ns), `trtol=40` and `reltol=2e-3` stopped at the ring's release
(timestep too small), a 5 ps maximum step gained nothing (152.9 s against 153.9 s), `chgtol=1e-16` took
82 s but moved the edges by 1.5 ps in 20 ns, and Gear integration took 190 s. Fix: `trtol=30`. The loop
bench at tt through the sign-off tool (`signoff sim ... loop --corner tt`, 2026-12-22, beside the ss and ff
loop benches and preset runs) then ran the whole deck of 399.6 ns in 34.2 min, the bench in 38.8 min,
with locked 1, static phase error 2.10 ps, step against the model 0.99 % and power 0.546 mW (the CI run at
`trtol=20`: 2.05 ps, 0.70 %, 0.546 mW). The same runs at ss and ff (their ten-cycle runs at `trtol=30`)
took 11.4 and 13.3 min: locked 1, 3.72 and 1.92 ps, 1.05 and 0.93 %.
