# logic: a register write right after reset was lost

Seen in the first run of the logic bench, 2026-12-22: every case that enabled the loop stayed idle, and the
trim table case read band 8 for every band written. Cause: each clock domain releases its reset through a
two-flop synchroniser, and the bench wrote CTRL on the first reg_clk edge after rst_ni rose, while the
register block was still held in reset. Fix: the synchronisers stay (an asynchronous release can leave a
register metastable), and the register port is used from the third reg_clk rising edge after rst_ni rises.
The logic bench and the model's cold start idle four reg_clk cycles after the release.
