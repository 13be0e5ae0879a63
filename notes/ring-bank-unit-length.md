# Ring: short-gate load bank gave too little span

A first bank with 20 nm gate units (per node 2, 4, 8 and 16 fins of NMOS and PMOS gate load) moved the ring
only 1.45:1 from code 0 to code 15 at the window top (tt, scratch runs of 2026-12-21), against about 2.3:1
that the corners need. Adding fins did not help much (1.58:1 with three times the fins), because the off
state of a unit still carries its overlap and fringe capacitance, which grows with the fins like the on
state does. Fix: long-gate units. The channel capacitance grows with gate length and the overlap does not,
so units of l=100 nm to 140 nm gave 2.2:1 to 2.8:1 with band 0 unchanged. The bank now uses l=105 nm.
