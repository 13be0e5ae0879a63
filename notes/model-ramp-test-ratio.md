# Model: the phase-ramp test could not see a divider of 8

The first free-running ramp test of the model checked only the per-cycle phase error, the nearest fdiv rising
edge minus the ref_clk rising edge, against k times (16/4.1 − 4) ns. A planted slip in a copy of the model
(fdiv toggling every fourth divclk edge, a divider of 8) still passed it (run of the unit tests on that copy,
2026-12-22): with fdiv at twice the rate, every second fdiv edge sits exactly where the right divider's edge
would be, and the nearest-edge pairing picks it. Cause: a nearest-edge error is blind to a whole-number ratio
between the clocks. Fix: the test also counts fdiv rising edges in six reference cycles (6, against 11 with
the slip), through the model's `fdiv_cycles()` probe. The same copy with the pump's dn sign swapped and the
crossover's factor of 2π halved failed the charge, step and linear-loop tests as it should.
