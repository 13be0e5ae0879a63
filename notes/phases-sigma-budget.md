# Phases: the random spacing sigma is half again its budget

The architecture's phase spacing budget (R7) gives the random part a sigma of at most 0.55 ps a spacing at
ss, next to a systematic part of at most 1.0 ps. The 200-seed run at ss (`make phases-200`, 2026-12-22)
measured 0.75 to 0.86 ps a spacing, 0.81 ps rms; the 30-seed runs read 0.73 to 0.80 ps rms at every corner.
The worst spacing still meets 4 ps (2.38 ps over 2000 spacings at ss), because the systematic part is
0.01 ps: the A/B symmetry and the dummy taps leave nothing but mismatch.

Cause: the same seeds measured at the ring nodes and at the phase outputs split the sigma about evenly:
0.58 ps rms from the ring (stages, footers, latches, bank and start switches together) and 0.57 ps rms
from the ten phase buffers between n(k) and ph(k). The buffers' part is a third above the design review's
0.46 ps estimate for 4+4-fin inputs on the ring's own edges. The samplers' own mismatch adds nothing
measurable (0.622 against 0.623 ps with and without it, ten seeds at ss).

Fix, proposed and not made (the blocks are shared): twice the fins in the buffers' inputs (8+8) and in the
ring's stages would bring each part to about 0.4 ps and the sum to about 0.57 ps; the buffers' larger
input loads the ring nodes, so the ring's bank and frequency plan would have to be measured again. As it
stands the budget's sum, |systematic| + 4 sigma = 3.45 ps, holds, so the other course is to move the
budget's split to the measured one (systematic 0.1 ps, sigma 0.85 ps).
