# Loop noise: bench over its time

Seen in the loop noise bench run outside CI at tt, 2026-12-22: the bench took 23 s of its 30 s a corner, of which
the edge run took 10 s (1.3 ns at a 0.25 ps step with chgtol 1e-17) and the two reference buffer stages 7 s
(the whole detector as their load, whose operating point needed source stepping at each search).

Cause: the edge run started its edges at 1 ns, and the buffer's load held the detector's latches.

Fix: the edges start at 0.6 ns (pfd_en rises at 0.32 ns, as in the characterisation) and the run stops at
0.85 ns with a 0.5 ps step, which moved no slope by more than 0.8 %; the reference buffer is loaded by the
detector's input inverter and the NAND it drives, which is all its output meets. The bench then took 11 s. Loading up and dn with the
pump's steering NAND alone instead of the whole pump saved another 4.5 s, but lowered the output stages'
noise by 4 % (the NAND's own load, the pump's 40-fin switch gate, went missing), so they keep the pump.
