# osc: tuning run took twice its time with chgtol cut

The first osc bench put `chgtol=1e-17` in the include file that every deck shares, because the bias
settling deck needs it. The tuning run of the ring then took 490 s at tt (osc bench, scratch
configuration, 2026-12-22) against a budget of 4 minutes a condition: the step control, now watching
charges of 1e-17 C, held the step at about 1.2 ps instead of the 2.5 ps maximum. A 12 ns slice of the
same deck ran in 66 s with the cut and in 26 s without it, and the ring's period moved by 0.05 % (145.15 ps
against 145.22 ps at band 0). Fix: only the bias and detector decks cut chgtol; the ring deck keeps the
default and runs at the 2.5 ps maximum step. Loading divclk with the copy of the divider's input that ends
phbuf's dummy taps, in place of div16 itself, took another fifth off (21 s for the slice, periods equal to
0.001 ps).
