# logic: first lock window after the re-arm counted the divider's reset

Seen in the logic bench, 2026-12-22, case no_slip_jitter_1.000 (fdiv forced at exactly the reference
frequency): lock_o came after three windows of 256 reference cycles, not two. Cause: the detector cleared
its slip count S when the re-arm ended, but the fdiv count it starts from reaches the reference domain three
cycles late through the Gray synchroniser, and div_rst had held fdiv during the re-arm, so the first window
counted 253 fdiv cycles against 256 reference cycles. S = -3 discarded that window. Fix: the sequencer holds
the detector cleared for the first 8 reference cycles of the lock wait, after the divider's first edges have
passed the synchroniser. The same case then locks at the end of the second window, and a real loop's
acquisition transient no longer starts S off by the reset gap.
