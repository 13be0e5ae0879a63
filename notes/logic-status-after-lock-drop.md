# logic: STATUS read before the register domain saw the loss

Seen in the logic bench, 2026-12-23: loss_of_lock_auto_relock and loss_of_lock_held failed "lost_lock set",
though lock_o fell 0.08 µs after the push. Cause: lock_o is now the register's lock AND the sequencer's
locked-state flop AND NOT gap, so it falls at once with the sequencer; the register domain sees the loss
through its two-flop synchroniser two or three reg_clk cycles later, and the case read STATUS on the next
cycle. The design is right: lock_o is meant to lead the register. Fix: the case idles four reg_clk cycles
after lock_o falls before it reads STATUS.
