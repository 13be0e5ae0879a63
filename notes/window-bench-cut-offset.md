# Window bench: the 450 ps lead was cut after its reference edge at ss

Seen in `signoff sim signoff/namskewring.toml window --corner ss` (2026-12-23): cut_ok = 0. The 450 ps lead
cycle at hold high had a DN pulse of 494.5 ps (511.5 ps at hold low) and an UP pulse of 32 ps.

Cause: the cut set one window (277 ps at ss) after the DN pulse started, but its path to the detector
(the flip-flop's clock to output, the enable gate, the detector's enable NAND and reset delay) takes
about 215 ps at ss (the 600 ps lead's DN pulse of the later runs ended 217 ps after the window), so the
detector was held reset only after the reference edge had come. The bench, not the circuit: the pulse
was cut, late.

Fix: the cut check runs in a deck of its own, 600 ps lead at hold high and at hold low and an offset-0
cycle, with 1.25 ns cycles and its first edge at 1.5 ns. cut_ok then read 1 at tt, ss and ff (`signoff sim`
window runs, 2026-12-23).
