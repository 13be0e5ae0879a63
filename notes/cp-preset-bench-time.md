# cp: preset bench over its time share

Seen in the clean-clone CI run of 2026-12-22: the preset bench took 17.1 to 18.8 min a corner against its
planned 3 min, and its planted fault reran it at every corner after the other rows (about 106 core-min of
the run's 269). Cause: twelve decks of 320 ns each (six fb cases from each start), every one with the
reference running; at chgtol 1e-17 C and a 50 ps maximum step a reference cycle costs about 0.8 to 1.3 s
(about 140 time points, each about 5 ms of FinFET model evaluation), and the four bias waits at 100 ps steps
took 22 to 26 s each.

Tried (hand runs of the CI run's tt decks, 2026-12-22): a 200 ps maximum step stopped at a reference edge
(timestep too small at refbuf's input) with trapezoidal and with Gear integration, with and without the
1 kohm reference source; chgtol 1e-16 C at 100 ps ran the 40 % fast case in 62 s against 108 s, with the
same windows' errors to 0.1 %, but in the bench at ff it stopped the same way at 317 ns, and at 50 ps at
501 ns. The bias wait at 500 ps steps (backward Euler) saved the same node voltages to six digits as at
100 ps, in 10 s against 24 s.

Fix: two runs that follow the search instead of twelve cases. Each start (vctrl and C1 at 0 V, at vdd) has
one bias wait, with fb static low from 0 V and high from vdd, and then four 32-cycle count windows back to
back, fb changing at each window's start as it does when the search changes band (from 0 V: low, 8 % fast,
40 % fast, high; from vdd: high, 8 % slow, 40 % slow, low). The running cases are shared out between the
starts because the start is forgotten in the wait (wait_0_error_mv and wait_vdd_error_mv, printed). The
windows keep chgtol 1e-17 C and 50 ps steps, the only setting that ran at ff.
