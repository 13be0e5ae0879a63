# flow: a flow given the slow corner alone was not caught

The first layout fault planned for the flow bench gave the flow `CORNERS = slow` (the fast corner dropped,
as if to save time), expecting the fast corner's hold to fail the `flow_hold_slack` row. Run in a copy
(`FLOW_CORES=1 bash flow/run.sh`, 2026-12-23, on rtl/ with the detector hold of note *flow: the RTL did not
pass the flow's SystemVerilog front end*): the flow inserted 85 hold buffers after the tree and one after
global routing (103 and none with both corners), and the bench read a hold slack of 34.6 ps at slow and 7.2
ps at fast, setup 400.4 ps, no route violations: every row met.

Cause: the block's tightest hold paths are short flop-to-flop stages (the synchronisers' second flops and
the counters' Gray registers, 23 to 29 ps at fast in the bench's run with both corners), set by the tree's
skew. With the slow corner alone, the repair to its 20 ps margin left the fast corner 27 ps below the slow
one, still above zero: a dropped corner is not a slip that this block's hold shows.

Fix: the layout fault is a clock period in the wrong unit instead (fault flow_fdiv_period_ns), which no
repair can meet; this one is not kept.
