# The logic's flow: nsk_logic through the stock OpenROAD flow on ASAP7

The logic (`rtl/`, top `nsk_logic`) goes through the kit's stock OpenROAD-flow-scripts flow once, and the
routed layout is timed at the slow and the fast corner. The rows are `flow_route` (violations left after
detailed routing, at most 0), `flow_setup_slack` and `flow_hold_slack` (worst slack over the two corners
with a 5 % derate, at least 0 ps), judged once (`corners = ["tt"]`: the flow times its own corners).

## What the bench runs

`flow/run.sh` (bench `flow`, `make flow`), everything written under the run's folder:

- **Synthesis.** The RTL is SystemVerilog with a package; the flow reads it with its slang front end
  (`SYNTH_HDL_FRONTEND = slang`, yosys's built-in read_slang), all files in one compilation, package first.
  Yosys's own reader stops at the package's unpacked trim table. Synthesis maps to the slow library
  (`CORNER = WC`).
- **Corners.** The flow places, builds the tree, repairs and routes against the slow (SS, 0.63 V, 100 °C)
  and the fast (FF, 0.77 V) libraries together (`CORNERS = slow fast`), hold repaired to a 20 ps margin.
- **Repair after the tree.** The flow's own repair after the tree is skipped; `flow/post_cts.tcl` reads the
  SDC again with the tree built (propagated clocks), repairs setup and hold, and legalises.
- **Floorplan.** A square core at 40 % utilisation, placement density 0.55, detailed router seed fixed.
- **Timing.** `flow/sta.tcl`, one openroad session a corner on the final layout and its extracted
  parasitics, with the committed SDC and `set_timing_derate -early 0.95 -late 1.05`: the worst slack of
  every check (setup and recovery, hold and removal).
- **Figures.** `route_violations` (the detailed router's last count in its log, which must equal the entries
  of its final report), `setup_slack_ps`, `hold_slack_ps` (worst over slow and fast), `cells` and
  `area_um2` (fill, tap and decap cells left out) and `flow_minutes`. A stage that fails, a missing report
  or an unread figure stops the bench with an error.

## Constraints

`flow/nsk_logic.sdc`, in ps and fF as the kit's Liberty is. Clocks at their highest frequencies: ref_clk
287.5 MHz (3478 ps, both edges used), reg_clk 200 MHz (5000 ps), fdiv 700 MHz (1430 ps; the divided ring
reaches 668 MHz in the osc bench's fast table, band 0 at the top of the control window; both edges used).
The three domains cross only by two-flop synchronisers, Gray counts and toggle handshakes, so no phase
between them is fixed: hold across them is false, and each crossing keeps a bound, a maximum delay of its
launching clock's period with the clock latency left out, so that a Gray count's bits arrive within one of
its periods. rst_ni (released through each domain's reset synchroniser) and pfd_wide_i (synchronised
in the lock detector) are false paths from their ports. The register port's inputs and rdata have 40 % of
reg_clk's period outside the block; the controls to the analog blocks must settle a quarter of ref_clk's
period before the next rising edge.

## Results

From `signoff sim signoff/namskewring.toml flow`, 2026-12-23, on two cores, with the crossings bounded as
above (a first run with the three domains as asynchronous clock groups read a setup slack of 401.5 ps, hold
23.4 ps, 3591 cells; the same figures again in a fresh copy in 6.20 min):

| figure | slow (SS) | fast (FF) | bench figure | row |
|---|---|---|---|---|
| route violations | | | 0 | ≤ 0, met |
| worst setup slack | 285.8 ps | 435.0 ps | 285.8 ps | ≥ 0, met |
| worst hold slack | 53.0 ps | 22.9 ps | 22.9 ps | ≥ 0, met |
| cells (fill, tap, decap left out) | | | 3588 | |
| cell area | | | 473.44 µm² | |
| run time | | | 6.53 min | |

The worst setup path is a bounded crossing: the gap flag in the fdiv domain reaching `lock_o`, which must
settle a quarter of ref_clk's period before its next rising edge (1430 ps bound, 870 ps of output budget).
Without the bounds the worst was fdiv's half-cycle path from the gap detector's falling-edge sample, 411 ps
in this run. The worst hold paths are flop-to-flop stages of the synchronisers and of the Gray counters, held
by the tree's skew. Synthesis gave about 2820 cells, 585 of them flip-flops; the tree, the hold buffers after
it and the repairs bring the routed block to 3588, on a die of 34.7 µm × 34.7 µm. The detailed router takes
3.5 to 4.3 min of the run (note *flow: the detailed router sets the bench's time*). The gap hold in
nsk_logic is written with one asynchronous load, which the flow's front end needs (note *flow: the RTL did
not pass the flow's SystemVerilog front end*).

The flow's own sessions, which load both corners, warn (STA-1111) that some XOR, XNOR and half-adder arcs
of the fast library have no match in the slow one; the bench's sessions load one corner each.

## Layout

![Logic layout](plots/logic_layout.png)

The routed logic, metals M1 to M7 (M1 grey, M2 blue, M3 red, M4 green, M5 orange, M6 purple, M7
brown), drawn by `make flow-plot` (`scripts/layout-plot.py` in KLayout) from the final GDS of the run in
the table above; the PNG is generated and committed with its generator.

## Layout fault

`tests/faults/flow_fdiv_period_ns.patch` writes fdiv's period in ns (1.43) in the SDC, which is in ps: the
unit of the sign-off tool's own times, a slip a designer could make. The flow then times fdiv's counters and
gap detector at about 700 GHz and can't repair them. In a copy with the patch, with the three domains still as asynchronous
clock groups, `bash flow/run.sh` (2026-12-23) gave `setup_slack_ps = -736.1` (slow; -353.3 at fast), hold 21.9
ps, no route violations, in 7.15 min: the `flow_setup_slack` row fails. The bench through signoff in that
copy (`signoff sim signoff/namskewring.toml flow`, 2026-12-23) read the same: "row flow_setup_slack, missed:
-736.1 ps", the other two rows met, in 6.98 min.

A first fault, the flow given the slow corner alone, was not caught (note *flow: a flow given the slow
corner alone was not caught*).
