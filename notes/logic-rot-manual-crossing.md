# logic: the manual walk's first case counted three steps up before it turned down

Seen in the logic bench's first run with the rotator (`build/logic/logic_bench`, 2026-12-24), case
rot_manual_target: the walk from 0 to 100 counted 63 steps down and 3 up where 60 down were expected. Cause:
the case set rot_step to up and wrote ROT_CTRL.manual in the same breath; the manual switch reaches the fdiv
domain on the third fdiv edge after the write (nsk_bus_sync), the rotator acts on it from the fourth, and until
then the rotator follows rot_step, as
specified. The logic was right and the case's expectation wrong. The same delay is a trap for software: a
poll of ROT_CODE right after setting manual mode can find the target while rot_step is still moving the code
past it.

Fix: the case holds rot_step until manual mode is in, and checks that rot_step is ignored afterwards (up
during the walk to 20, down while at 20). nsk_rot_move waits 8 reg_clk cycles after setting manual mode
before its first poll, and its unit test calls it with the code the rotator is passing at that moment; with
the wait taken out that test fails (read 50, rotator at 51).
