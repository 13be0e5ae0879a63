# spur: timestep too small at ff with the window in the deck

Seen in the clean-clone CI run of 64301c1, 2026-12-23: the spur bench at ff stopped at 19.3 ns of its loop
run with "timestep too small" at `xrefbuf.mid`, and the reference_spur row had no value there; tt and ss
ran. The same bench on the window's first design had run at ff (−89.1 dBc). The window bench had met the
same stop at the reference buffer and runs at a 5 ps maximum step (note *Window bench: timestep too small
at the reference buffer*).

Cause: not found. The stop comes on a reference edge, where pwin's reference edge pulse, its cut latch and
the detector switch together with the buffer; at a 10 ps maximum step the step control gives up there.

Fix: the spur bench's loop runs at a 5 ps maximum step at every corner, as its first hand runs did: ff
then gave −92.4 dBc in 2.35 min (`SPUR_LOOP_STEP_PS=5 signoff sim signoff/namskewring.toml spur --corner
ff`, 2026-12-23; 10 ps stopped again in the same run at the same time).
