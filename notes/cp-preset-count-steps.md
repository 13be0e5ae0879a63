# cp: preset bench stopped on tiny stack-node charges

Seen in the preset bench at tt, 2026-12-21: the count-window decks (six cases a deck, backward Euler, 10 ps
steps) stopped with "timestep too small" 20-30 ps after a reference or fb edge, and one bias wait (fb high,
filter from 0 V, enable ramp at t = 0) stopped at 1.6 ns and saved NaN node voltages that the bench passed on.
ngspice named the reference pad node, but a hand deck of refbuf and detector alone (tt, 12 ns, trapezoidal,
20 ps steps) failed the same way; it ran once the detector's 4-input reset NAND was taken out, and ran with
1 fF on that NAND's stack nodes (but failed again at 50 ps steps). Cause: the stack nodes hold about 1e-17 C,
far under ngspice's default chgtol of 1e-14 C, so the truncation-error control ignores them; the step grows to
the maximum across a switching stack and Newton fails from where it lands. trtol, itl4, xmu and gmin changed
nothing; chgtol=1e-18 ran the hand deck. Fix: chgtol=1e-17 in every deck of the bench; each case in its own
deck, started with uic from the bias wait, trapezoidal at a 50 ps maximum step (one case at tt, 20 ns: 10 s,
against 13.5 s at 10 ps with the default chgtol); the bias wait backward Euler, since trapezoidal stopped one
wait with chgtol at 1e-16 and another at 1e-17; enable ramps at 1 ns. Stack wire loads alone do not cure it.
