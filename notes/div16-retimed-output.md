# div16: the ripple delay put the mean start error over half a period at ss

The release bench at ss (2026-12-22), with the four-stage ripple divider and the logic register's delay
taken from the kit's falling-edge flip-flop, gave a mean first error of +133.1 ps against the 125 ps row
(worst 242.5 ps). An earlier version of the bench assumed a 40 ps register delay and read 72.8 ps at ss. That
version hid the miss, and the bench now takes the kit flip-flop's figure at each corner.

Cause: with the release on a falling reference edge, the first fdiv rise lands on average at the register's
delay plus the divider's delay less half an oscillator period, measured from the rising reference edge.
At ss the register and the reset path inside div16 take about 120 ps from the falling ref_clk edge, and
divclk to fdiv through four ripple stages and the output inverter took 132 ps. Half a period is 125 ps,
which leaves +127 ps on average.

Fix: the ripple now starts at count 9, and a TSPC flip-flop clocked by clk1 retimes the last stage into
fdiv. The last stage falls on the seventh counted edge and fdiv rises on the eighth, one flip-flop delay
after divclk. The first stage is set high in reset and the second is reset with its clock held low, since
the stage ahead of it is high. The ratio, the duty cycle and the first-edge count are unchanged.

div16_range, 4.0 GHz, 2026-12-22, before and after:

| corner | div_delay_ps, ripple | div_delay_ps, retimed | div_power_mw, retimed |
|---|---|---|---|
| tt | 91.1 | 36.6 | 0.0096 |
| ss | 132.2 | 52.9 | 0.0087 |
| ff | 64.9 | 25.9 | 0.0109 |

The retimed divider also divides correctly at 3.0 and 5.2 GHz at every corner, and up to 7 GHz at ss and
9 GHz at ff (hand runs of div16_range with fin changed, 2026-12-22). The release bench then reads a mean of
+6.3 ps at tt, +53.9 ps at ss and -35.4 ps at ff (notes/release-edge.md).
