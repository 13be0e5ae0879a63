# pfd: reset pulse too wide at ss, then too narrow at ff

Seen in the pfd_pulse bench, 2026-12-21. The first reset delay (four long-channel inverters and one
plain inverter after the enable NAND) gave a zero-skew up pulse of 68 ps at tt and 103 ps at ss; at the
pump's 5 % up/dn mismatch that is 5.2 ps of the 6 ps static phase error share. Cutting it to two
long-channel inverters and one plain one gave 48 ps at tt but 32.8 ps at ff, under 3 ps above the 30 ps
floor, with the layout's doubled wire load and mismatch still to come. Cause: each long-channel stage adds
about 10 ps at tt and 7 ps at ff, too coarse a step. Fix: two long-channel inverters and three plain ones:
39.1 ps at ff, 56.6 ps at tt, 84.3 ps at ss (4.2 ps at 5 % mismatch). With the wire load doubled (0.3 fF, the
layout stand-in; hand run of the same bench, 2026-12-21) it is 49.1 ps at ff and 115.6 ps at ss, 5.8 ps at 5 %
mismatch: the pump's mismatch must stay at or under 5 % for the 6 ps share.
