# pwin: the window's cost in the loop decks

Seen in `signoff sim signoff/namskewring.toml loop --corner tt` on the window as first merged, 2026-12-23:
the whole transistor deck took 47.5 min for its 359.6 ns, against 35.5 min in the clean-clone CI run of
e49071a; the ss settling run went from 11.7 to 18.4 min and the spur bench from 1.0 to 2.5 min at tt. The
loop still locked (static phase error 2.71 ps, step agreement 1.47 %, power 0.563 mW). At that speed the
tt loop bench (53 min) and the faults that follow it would not fit CI's 60 minutes.

Cause: the kit's flip-flops come from the kit's extracted netlist, each with its parasitic network; the
window had two of them, the larger `DFFASRHQNx1_ASAP7_75t_R` for the cut, and a line of eleven short RC
stages. In the spur bench, the window flip-flop alone cost 0.43 of the 0.66 min that the window adds
(spur at tt with the flip-flop replaced by a resistor, by hand, 2026-12-23).

Fix: the cut is a latch of three hand NAND gates (set when anyd is high while dn is on alone, cleared,
reset winning, by the reference edge's pulse and by hold low), which keeps its behaviour, and the line is
five stages of three times the resistance. The window bench reads the same window at tt (230.5 and 234.2
ps lagging and leading, against 230.8 and 234.1), and the spur bench takes 1.7 min at tt. The window
flip-flop stays the kit's, as the design review asks.
