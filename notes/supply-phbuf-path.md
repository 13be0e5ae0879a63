# Supply bench: the phase buffers' path from vdd against the regulated rail

Seen in hand runs at tt, 2026-12-23 (the ring as built at fc45825, band 7, vctrl 0.347 V, ring, vreg, phbuf,
div16 and 0.3 fF on each phase; 5 mV at 200 MHz on the supply; the rising edges of n0 from 11 to 36 ns fitted
with a line and a sinusoid at the tone, less the same fit of a run with no tone): the edges moved by 0.134 ps
peak with every block on the tone's supply, where the model's open-loop transfer from the rail (pushing
9.07 GHz/V on a forced rail, |H| = 0.036 at 200 MHz from the held `.ac`) gives 0.30 ps.

Split runs, the other blocks on a steady supply:

| on the tone | edges' peak at 200 MHz | phase against the full run's reference |
|---|---|---|
| every block | 0.134 ps | 104° |
| vreg alone (phbuf and div16 steady) | 0.360 ps | 21° |
| phbuf and div16 alone (vreg steady) | 0.370 ps | 180° |

In the free run vring carried 0.194 mV of the tone (0.039 of vdd's, leading vdd by 24°), against 0.0356
lagging by 20° in the held `.ac`; with 0.039 and the forced rail's pushing the model gives 0.356 ps, the vreg
row. So the rail path is the model's, and the phase buffers, whose input devices sit on vdd and load every
ring node, move the ring's edges by as much again in the opposite phase. The model has no such path: it
takes the ring's supply to be vring alone. At tt the two nearly cancel at 200 MHz and the supply bench reads
0.027 ps/mV against the model's 0.064 (59 %); where the rail passes more of vdd (ss, |H| = 0.047 at 200 MHz)
the rail path dominates and the two agree within a few percent.

On the ring as built with 40 nm stages, where the bench's 4.0 GHz point moves to band 4 (tt), 0 (ss) and 9
(ff) on the regulated rail, the bench reads 61.7 %, 27.4 % and 29.7 % (`signoff sim ... supply` at each
corner, 2026-12-23). The row stays open until the model carries the phase buffers' path as well.
