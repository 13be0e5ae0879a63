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
period before the next rising edge. The phase rotator's `rot_step_i` comes from the receiver's tracking loop on
fdiv's rising edge, with 40 % of fdiv's period outside the block; its selects `rot_sa_o` and `rot_sb_o`,
launched on the rising edge, must settle a quarter of fdiv's period before the falling edge at which the word
may put a leg on their side, and its word `rot_w_o`, launched on the falling edge, a quarter period before the
next rising edge.

## Results

From `signoff sim signoff/namskewring.toml flow --corner tt`, 2026-12-24, on two cores, with the phase
rotator's logic inside (`rtl/nsk_rot.sv`, its crossings and registers) and the crossings bounded as above; the
machine ran one logic bench beside it for part of the run:

| figure | slow (SS) | fast (FF) | bench figure | row |
|---|---|---|---|---|
| route violations | | | 0 | ≤ 0, met |
| worst setup slack | 42.1 ps | 204.2 ps | 42.1 ps | ≥ 0, met |
| worst hold slack | 49.4 ps | 18.4 ps | 18.4 ps | ≥ 0, met |
| cells (fill, tap, decap left out) | | | 4238 | |
| cell area | | | 561.65 µm² | |
| run time | | | 8.02 min | |

Two more runs of the same bench (2026-12-24, the second after the register block's ports were reordered)
gave the same figures in 7.87 and 8.33 min.

The worst setup paths are the rotator's word to its outputs: launched on fdiv's falling edge, each bit must
settle a quarter of fdiv's period before the next rising edge, 357.5 ps at 700 MHz, and the tree's latency at
the launching flop (149.6 ps at the slow corner) is spent inside it, so `rot_w_o[10]` arrives 42.1 ps before
its time. The selects, launched on the rising edge against the falling edge, have the same budget; the three
worst paths the session reports in fdiv's group are all word bits (42.1 to 46.2 ps), so every select has more. The next worst is the gap flag in the fdiv domain reaching `lock_o` (303.9 ps), the bounded
crossing that was the worst before the rotator. The worst hold paths are flop-to-flop stages of the Gray
counters and the synchronisers, held by the tree's skew, as before. Synthesis gave 3273 cells, 687 of them
flip-flops; the tree, the hold buffers and the repairs bring the routed block to 4238, on a die of 37.3 µm ×
37.3 µm. The detailed router took 4.2 min of the run. Synthesis merged the rotator's fdiv-domain reset
synchroniser with the gap detector's, which is the same circuit on the same clock and reset.

Before the rotator (`signoff sim signoff/namskewring.toml flow`, 2026-12-23, on two cores): setup slack 285.8
ps at the slow corner (435.0 ps fast), the gap flag to `lock_o` the worst; hold 22.9 ps (53.0 ps slow); 3588
cells, 473.44 µm², 6.53 min, on a die of 34.7 µm × 34.7 µm (a first run with the three domains as
asynchronous clock groups read a setup slack of 401.5 ps, hold 23.4 ps, 3591 cells; the same figures again in
a fresh copy in 6.20 min). Without the bounds the worst was fdiv's half-cycle path from the gap detector's
falling-edge sample, 411 ps in that run. The gap hold in nsk_logic is written with one asynchronous load,
which the flow's front end needs (note *flow: the RTL did not pass the flow's SystemVerilog front end*).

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

With the phase rotator's logic inside, the same patch in a copy (`signoff sim signoff/namskewring.toml flow
--corner tt`, 2026-12-24) read "row flow_setup_slack, missed: -1089.4 ps" and, this time, hold -0.5 ps, with
no route violations, in 8.58 min.

A first fault, the flow given the slow corner alone, was not caught (note *flow: a flow given the slow
corner alone was not caught*).
