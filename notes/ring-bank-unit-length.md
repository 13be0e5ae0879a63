# Ring: short-gate load bank gave too little span

A first bank with 20 nm gate units (per node 2, 4, 8 and 16 fins of NMOS and PMOS gate load) moved the ring
only 1.45:1 from code 0 to code 15 at the window top (tt, scratch runs of 2026-12-21), against about 2.3:1
that the corners need. Adding fins did not help much (1.58:1 with three times the fins), because the off
state of a unit still carries its overlap and fringe capacitance, which grows with the fins like the on
state does. Fix: long-gate units. The channel capacitance grows with gate length and the overlap does not,
so units of l=100 nm to 140 nm gave 2.2:1 to 2.8:1 with band 0 unchanged. The bank then used l=105 nm.

With the fully skewed stage and the 4+4-fin phase-buffer inputs (scratch runs of 2026-12-22) the l=105 nm
bank no longer covered the corners: band 0 top at ss 125 °C was 5.14 GHz but band 15 bottom at ff −40 °C
was 3.62 GHz, above the 3.3 GHz the plan asks. More fins failed again: 3-fin units at l=105 nm brought band
15 down to 2.79 GHz at ff but band 0 at ss down to 4.54 GHz (off-state overlap on every node). Longer gates
did not cost band 0: 2-fin units at l=140 nm left band 0 top at ss at 5.14 GHz and put band 15 bottom at
ff −40 °C at 3.03 GHz. The bank now uses l=140 nm.
