# Offset: no operating point with the whole window in

Seen in `signoff sim signoff/namskewring.toml offset --corner tt` (2026-12-23), with pwin on the detector
and hold_en high as in lock: the matched run's `op` failed (gmin and source stepping, then "Transient op
failed, timestep too small", the matrix singular at the cut flip-flop's RESETN node inside the kit
DFFASRHQNx1). A `.nodeset` of every pwin node to its state with pfd_en and hold_en low, and the sparse
solver in place of KLU, failed the same way (hand runs of the matched deck, 2026-12-23).

Cause: the kit flip-flops have no DC operating point here (the sampler bench starts its flip-flop from
0 V for the same reason), and the offset bench starts every seed from an operating point.

Fix: the offset deck carries the window's input gates alone, pwin's own pwin_inv on up and dn and
pwin_inv_min on ref_clk: in lock, with hold_en high and every pulse far within the window, pwin loads the
detector with these gates and keeps its enable high, so the pump sees what the product's pump sees. The
three gates are in the mismatch run's detector group (203 FinFETs in all). The spur bench, which starts
from 0 V, carries the whole pwin.
