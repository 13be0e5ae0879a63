# Ring start-up

At power-up the loop filter is empty and the bias is off, so vctrl is 0 V. With the plan's ring (every
pull-up a PMOS gated one phase early from the other rail, footers on vctrl only) the nodes can settle with
rail A (n0 n2 n4 n6 n8) high and rail B low. Every rail-A stage then has both its devices on and every
rail-B stage has both off, and the latches hold rail B low.

## What was run

benches/ring_start.sp starts the ring in that state (`.ic`, vdd settled), holds vctrl at 0 V for 3 ns and
ramps it to vmid (0.493 vdd) in 20 ns, as the filter would charge. The ring drives phbuf, whose outputs end in
the measured sampler and divider pin capacitances. The bench prints start_ok (ten phases in order n0..n9,
one period, after vctrl has settled) and start_ns (from vctrl crossing 0.2 V to the fifth rising edge of n0
after it). Band code 0, the lightest load and the fastest band, is the one most prone to a wrong mode.

## Before the fix

With the plan's stage the ring stayed silent in every run: rail A at 0.62 to 0.68 V and rail B at 0 V for
30 ns at tt and ss, and still so with vctrl swept up to vdd, with an always-on footer added and with a 2:1
NMOS to PMOS ratio (scratch decks of 2026-12-21). benches/ring_start.sp itself, run at tt on the final sizes
with the plan's fully skewed pull-up (12-fin PMOS, 5-fin latches, no always-on footer), printed start_ok = 0:
the ring never moved. The failure and its cause are in the note on the latched state.

## After the fix

Half of each pull-up now sits on the stage's own input, half stays skewed, and an always-on footer keeps the
pull-down at vctrl = 0 V. Sign-off tool runs of benches/ring_start.sp (2026-12-21, configuration with cells
ring and phbuf):

| corner | start_ok | start_ns | frequency after settling |
|---|---|---|---|
| tt, 0.700 V, 25 °C | 1 | 0.70 | 6.46 GHz |
| ss, 0.665 V, 125 °C | 1 | 1.16 | 4.60 GHz |
| ff, 0.735 V, −40 °C | 1 | 0.52 | 8.91 GHz |
| ss, 0.665 V, −40 °C | 1 | 0.85 | 5.57 GHz |

The latched state breaks within a nanosecond of the run's start, while vctrl is still 0 V, so start_ns is
about five periods at the vctrl = 0.2 V frequency. The ring does not wait for the filter.

## From a supply ramp

The ring was also started with vdd ramped from 0 V in 2 ns, vctrl already at vmid and no initial state
(`uic`, band code 0, stand-in node loads, scratch runs of 2026-12-21). The first rising edge of n0 came at
1.8 ns at tt and at ff, and the ring settled in the fundamental mode with the ten phases in order, one
period per ten phase steps (6.48 GHz at tt, 8.92 GHz at ff).
