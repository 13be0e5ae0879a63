# Rotator bench: a 3.5 ps maximum step stopped the ring's start at ff

The sweep run ran at a 3.5 ps maximum step at tt and ss (the ring decks use 2.5 ps). At ff it stopped at
0.45 ns, at the ring's start, with "timestep too small" on the band line driver's node (signoff sim rot
--corner ff, 2026-12-24), as the whole loop deck did at 4 to 5 ps.

Fix: the sweep runs at 2.5 ps at ff. Tried and not kept: the sweep started from the running ring's node
voltages (a snapshot of the fdiv run, the rotator from 0 V) at 3.5 ps stopped the same way at 0.23 ns, on the
same node (scratch bench at ff, 2026-12-24), so the step, not the start, is what ff cannot take.
