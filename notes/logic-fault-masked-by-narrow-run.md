# logic: the lock-window fault was no longer caught

Seen on a copy with tests/faults/logic_lock_window_2.patch applied, 2026-12-23: the logic bench gave
failures = 0, so the fault row would have failed. Cause: the planted bug widens the slip count's accepted
range to |S| <= 2, and the bench caught it only through the slow slips; with the run of narrow pulses (R24)
a slow slip never reads lock whatever S does, so the bug was masked. Fix: a case in which only S can keep
lock low: fdiv forced at the reference's frequency but leaving out one cycle in 200 (a divider that
miscounts). Every pulse but the dropped cycle's is narrow, so the narrow run reaches its length between
drops, while S moves 1.28 cycles a window. The design keeps lock_o low for 64 windows; with the bug lock_o
reads high for 1.01 µs and the bench fails. The patch's header says so now.
