# pwin: the window line still lost the reset pulse at ff

Seen in the window bench at ff (`signoff sim signoff/namskewring.toml window --corner ff`, 2026-12-23): the
offset-0 cycle after a wide pulse read wide (narrow_after_wide = 0). A hand run of the lag deck with every
stage written out showed a 42.8 ps pulse at any come out of the eleven inverting RC stages as 38.2, 37.8,
33.6, 31.7, 26.5, 21.6 and 10.4 ps, and not at all from the eighth stage on.

Cause: the alternation did not cancel the loss. The falling RC edge into the slvt gate was 4 to 5 ps slower
than the rising one on the stages whose pulse goes low, and the stages whose pulse goes high lost about
0.4 to 2 ps as well, so a pulse of 40 ps cannot cross a line of 200 ps.

Fix: the line only needs the rising edge one window after the pulse starts. A latch of two NORs, set by
any and cleared once anyd is high and any low, feeds the line, so the line carries a pulse of at least a
window. The bench then read the lock's pulse narrow after a wide one at tt, ss and ff, with windows of
231 to 234 ps at tt, 275 to 279 ps at ss and 213 to 216 ps at ff (`signoff sim` window runs, 2026-12-23).
