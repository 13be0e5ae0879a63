# logic: a run of 64 narrow pulses let a 0.1 % slip read lock

Seen in the logic bench on scratch tables with the window at 300 ps, 2026-12-23 (`build/logic/logic_bench
--cases` on a copy of tests/cases with `pfd_window_ps` added): slip_0.999 and slip_1.001 on the ff table
shape read lock_o high for 0.06 µs in 64 windows, with the narrow run at 64 cycles. The tt shape at 300 ps
and every shape at 150 ps passed. Cause: the run was sized for a pulse that starts in lock and leaves the
window on one side, (W - reset pulse) / 4 ps cycles. A slipping loop's error sweeps the whole window from one
side to the other, so its pulses read narrow for 2 (W - reset pulse) / 4 ps cycles: 131 at W = 300 ps over
the ff shape's 38 ps reset pulse. Whenever a window end fell late in that stretch with |S| <= 1, lock was
declared until 16 wide pulses dropped it. Fix: NarrowRunCycles = 160, above the two-sided stretch for any
window up to reset pulse + 318 ps; lock is declared at the second 256-cycle window end at the earliest, so
the longer run delays no lock (cold lock times unchanged). The bench now runs the slips 0.997 to 1.003 on
the ss and ff shapes as well; at 150 ps, the nominal windows and 300 ps, with the slips started at ten
phases 400 ps apart, none reads lock.
