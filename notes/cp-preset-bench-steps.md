# cp: preset bench aborts on the detector's edges

The preset bench's count windows (twelve copies of bias, refbuf, detector, pump and filter, tt, 2026-12-21)
abort with "timestep too small" a few tens of picoseconds after a reference or fb edge whenever the
maximum step is 10 ps or more, with trapezoidal and with backward-Euler integration. The detector alone
shows it too at 50 ps steps, and wire loads on its NAND stack nodes move the limit only to about 15 ps.
At 5 ps steps the twelve cases need about an hour a corner. Cause and fix, found later the same day:
the detector's stack-node charges sit under ngspice's default chgtol
(see "cp: preset bench stopped on tiny stack-node charges").
