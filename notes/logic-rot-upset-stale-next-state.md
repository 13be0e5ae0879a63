# logic bench: a code upset written through rootp was followed by the state before it

Seen in the logic bench's code upset cases (`signoff sim signoff/namskewring.toml logic`, 2026-12-24), once
the rotator's selects and Gray code for the up, down and hold codes were worked out beside the step decision
(for the flow bench's setup path, below): the case wrote 31 into the rotator's code register through Verilator's
rootp right after the rising edge 15 -> 16, and the next rising edge went from 16, not from 31 ("the state
differs from the reference model's", two violations in each upset case). Cause: Verilator evaluates the logic
that reads a register after the clock edge that writes it; a write from the bench between edges is not an
event it schedules, so the next edge used next-state values worked out from 16. The first version of the case
wrote the code register's next value instead, which the verilated model no longer keeps once that logic moved.

Fix: the logic bench's own Verilator configuration (tb/logic_bench.vlt, given to the model's build only by
tb/CMakeLists.txt) makes the code register public_flat_rw, and Verilator then evaluates the logic that reads it
again at the next eval. A scratch run of the rotator alone showed the difference: without the file the write
was lost, with it the next edges went 31 -> 32 -> 33 with the selects of the definition. The watch holds every
edge after the upset to the reference model's update of the upset state, so a model that went on from a stale
state fails the case.

The setup path: with the selects worked out from the next code, the path from the code register through the
manual walk's distance to the target, the step choice and the selects' rules reached the select flops with
7.4 ps of setup slack at the slow corner (flow bench, tt, 2026-12-24; 42.1 ps before this issue). With the
three candidates worked out beside the decision and chosen by it, the slack was 26.7 ps, now on the selects'
output ports.
