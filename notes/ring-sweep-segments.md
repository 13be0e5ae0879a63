# Ring: frequency sweep read the next segment

The scratch frequency sweep steps the band code and vctrl with PWL sources in one transient and measures
n0's period in each segment. A first version gave every segment 1.4 ns and measured three periods after
0.45 ns of settling (2026-12-22). For the slow bands (periods of 0.4 to 0.5 ns at ss) the measure ran past
the segment's end into the next band and vctrl, and the curves came out non-monotonic: at ss 125 °C band 8
read 2.848 GHz at vmid and 2.839 GHz at the window top, band 15 2.114 and 2.193 GHz. Fix: each segment is
long enough for its band (settling plus 3.5 periods of the slowest point of that band), and two periods
are measured; the rerun gave smooth curves (band 8 at ss: 2.579, 2.787, 2.991 GHz).

The same sweep with a 2 ps maximum step stopped with "timestep too small" at a band change (ss and ff,
2026-12-22), and ngspice exited 0. Fix: a 1 ps maximum step, as the other ASAP7 decks use, and every run is
checked for the measures of its last segment.
