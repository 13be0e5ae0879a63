# logic: the reset test did not compile after the gap re-arm

Seen in `signoff sim signoff/namskewring.toml reset --corner tt`, 2026-12-23: Icarus stopped with "This
assignment requires an explicit cast" in the sequencer, though Verilator's lint was clean. Cause: the lock
time-out after a gap's re-arm picked the next state with a conditional operator between two enum values,
which Icarus types as the base type. Fix: an if/else, as the rest of the sequencer writes it; the reset test
then ran with 0 unknown outputs.
