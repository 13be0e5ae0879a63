# Ring: operating point fails in some decks

Two decks with the ring stopped before the first time step because ngspice found no operating point: the
former start-up deck (benches/ring_start.sp, since replaced by benches/ring_start.sh) at tt with phbuf and kit
DFFHQNx1 loads (vdd solved as NaN), and the scratch frequency decks at ff −40 °C for codes 10 and 14 with
`.ic` on the ring nodes (singular matrix at the gate-load channels), both on 2026-12-21. In ring_start the
same deck solved or failed depending only on the order of two source lines, so the operating point is marginal
rather than absent. A ring has no stable operating point, the bank's long-gate loads with source and drain on
one line make the matrix near-singular at the symmetric point, and the kit flip-flop has the same trouble on
its own (see the phbuf note). Fix: every deck that holds the ring starts its transient with `uic`, with `.ic`
on the ring nodes where the start state matters. The loop deck should do the same.
