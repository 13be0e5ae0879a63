# Window bench: timestep too small at the reference buffer

Seen in `signoff sim signoff/namskewring.toml window --corner tt` and `--corner ss` (2026-12-23) and in hand
runs of a seven-cycle lag deck at ss: at a 50 ps maximum step the lead deck stopped at 76 ps at tt
("Timestep too small ... trouble with node xrefbuf.mid"); at ss the lag deck stopped at 4.07 ns with a
20 ps maximum step and at 6.07 ns with 10 ps. A 50 ps step had run a nine-cycle lead deck to its end at ff.

Cause: not found. The node is the reference buffer's inner node behind the 1 kohm source, as in the offset
bench's note on its own step; the start from 0 V (uic) with the supply ramped may play a part.

Fix: a 5 ps maximum step; the seven-cycle lag deck at ss then ran to its end in 18 s, where gear at 20 ps
took 24 s. Every window run since has reached its end at tt, ss and ff.
