# flow: the detailed router sets the bench's time

The flow bench took 6.37 min on two cores (`signoff sim signoff/namskewring.toml flow`, 2026-12-23), of
which the detailed router took 3.7 min: 31 s of pin access, then two whole-die passes of 81 s and 76 s (649
violations after the first, 31 after the second) and two short passes down to 0. With the fdiv period fault
the router took 4.2 min and the whole run 6.98 min through signoff sim (7.15 min by hand), above the first
run's time.

A denser floorplan was tried to shorten the router (utilisation 55 % and placement density 0.65 against 40 %
and 0.55, `bash flow/run.sh` in a copy, 2026-12-23): its two whole-die passes took 69 s and 72 s (75 s and
72 s in a run of the kept floorplan by hand), with 553 and 53 violations, so the passes' time follows the
nets and pins, not the die's area. The run was stopped there and the floorplan kept at 40 % and 0.55.

Cause: on this block the router's passes follow its nets and pins (3591 routed cells), not the die's
area; synthesis, floorplan, placement and the tree take 1.2 min together, global routing 0.7 min.

Fix: none in the flow; `minutes` is set from the slower of the two timed runs, with a fifth in hand.
