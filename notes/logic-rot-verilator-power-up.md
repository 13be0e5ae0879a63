# logic: the rotator's watch saw a state that was not reset's before the first fdiv edge

Seen in the logic bench's first run with the rotator (`build/logic/logic_bench`, 2026-12-24): every rotator
case counted one violation, "the state is not reset's while the fdiv domain is reset", at 0.000 µs. Cause:
Verilator starts every flop at zero and the model holds rst_ni low from time zero, so no falling edge of the
fdiv domain's reset ever occurs before the divider runs; the rotator's flops, whose asynchronous reset is
that synchroniser's output, keep Verilator's zero (both selects 0, not one-hot) until their first clock edge
with reset still low, which the reset synchroniser guarantees. Icarus, whose flops start at x, takes the
change to 0 as an edge, and the reset test reads 0 unknown outputs.

Fix: the bench's watch judges the state from the domain's first fdiv edge, or from any later fall of its
reset, and not before. A reset in the run is still checked at once (case rot_reset asserts rst_ni while
rotated and finds code 0, word 0 and both selects on bit 0 at the next evaluation), and the first edge after
power-up finds the reset state in every case.
