# Phases: a 2.5 ps step moved the spacings as the edges slid across the time grid

The first phases bench ran every deck at the 2.5 ps maximum step of the ring's frequency runs. At tt
(cwire 0.15 fF, band 7, 2026-12-22) seed 2 started from the running state read a worst spacing error that
wandered between 1.13 and 1.34 ps from one pair of cycles to the next, and the spacing ph1 to ph2 between
26.09 and 26.31 ps, with a period of about eight ring cycles. Cause: the run takes every step at the
maximum, so each edge falls at a fixed fraction of a step; a 249.7 ps period is 99.9 steps, so that
fraction slides by a tenth of a step a cycle, and the integration error of the edge moves with it. Cubic
instead of linear interpolation of the crossings took out only a quarter of the swing, so it is the
integration, not the crossing. The no-mismatch run hid it: its edges sit 25 ps apart, ten steps, all at the
same fraction, and its spacings came out equal to 0.001 ps.

Fix: the spacing runs (no-mismatch and seeds) take a smaller maximum step. The same seed at 1 ps read
1.222 to 1.237 ps over eight single cycles, and every spacing held to 0.03 ps. A 1 ps step costs about 2.3
times the run time of 2.5 ps, and thirty seeds at 1 ps overran the bench's 6-minute time-out at tt with
cwire 0.3 fF (28 seeds in 5 minutes, 2026-12-22, with a CI run on the machine), so the bench takes T/200,
1.25 ps, the step the architecture sets for jitter. The search runs, which only pick a band and vctrl,
keep the 2.5 ps step. The KLU solver took 16 % off a seed run and gave the same spacings to 0.01 ps.
