# Ring start-up

The fully skewed ring has a second stable state, rail A (n0 n2 n4 n6 n8) high and rail B low, which holds
at any vctrl (see the note on the latched state). The ring therefore starts from a held snapshot of its own
running wave: `ring_start` high pulls n1..n5 low, n6 follows low through its own stage and the latches hold
n7..n0 high. The sequencer holds ring_start from reset while bias and preset settle and releases it before
the band search; every ring_start pulse is followed by a fresh search (design review R16, R22).

## What is run

benches/ring_start.sh (cells ring and phbuf) runs four cases one after another: from the latched state
(`.ic`, supply settled) and from a 10 ns supply ramp with every node at 0 V, each at band code 0 and 15.
ring_start follows the supply from the start; vctrl stays at 0 V until 11 ns and rises to vmid (0.475 vdd)
by 16 ns; ring_start falls at 18 ns and the run ends at 24 ns. Each phase output ends in 0.47 fF (a
DFFHQNx1 clock pin) and the tap in 0.22 fF (the div16 input), both scaled by cscale. `nskmeas ringorder`
judges every cycle of n0 after the release: each of n1..n9 must rise once in it, k/10 of the way through,
within 0.3 of a spacing, and the last 8 cycles must all pass. The bench prints start_ok (1 only if all four
cases pass) and start_ns for each case, from the release to the first n0 edge from which every cycle is in
order. The node levels at the release are printed on stderr.

## Results

Sign-off tool runs of benches/ring_start.sh on the ring of 2026-12-22 (`signoff sim ... ring_start`, one
corner a run; ss −40 °C and ff 125 °C with `--at temp=...`). start_ns is the same from the latched state
and from the supply ramp at every corner; the frequency is the one after the start, at vmid.

| corner | start_ok | start_ns code 0 | start_ns code 15 | code 0 | code 15 | n1 held at | wall time |
|---|---|---|---|---|---|---|---|
| tt, 0.700 V, 25 °C | 1 | 0.133 | 0.331 | 6.80 GHz | 2.68 GHz | 0.218 V | 331 s |
| ss, 0.665 V, 125 °C | 1 | 0.191 | 0.441 | 4.76 GHz | 2.03 GHz | 0.168 V | 331 s |
| ff, 0.735 V, −40 °C | 1 | 0.095 | 0.264 | 9.53 GHz | 3.30 GHz | 0.311 V | 370 s |
| ss, 0.665 V, −40 °C | 1 | 0.152 | 0.333 | 5.91 GHz | 2.65 GHz | 0.199 V | 308 s |
| ff, 0.735 V, 125 °C | 1 | 0.121 | 0.346 | 7.57 GHz | 2.55 GHz | 0.256 V | 326 s |

Every judged cycle after the release was in order (27 to 56 cycles at code 0, 11 to 18 at code 15), with
the largest spacing error 0.1 % of a spacing.

In every case the first n0 cycle after the release is already in order, so start_ns is the time to the
first n0 edge. The latched state and the supply ramp give the same start: the held snapshot does not
depend on where the ring came from. The held level of n1 is the highest of the five held nodes, because
its latch partner n6 is low and the latch PMOS pulls with the stage PMOS against the switch.
