# Phases: the first cycle of a seed run started too close to the start

Each seed of the mismatch run must be short: the bench has 5 minutes a condition for thirty seeds, and the
deck (ring, phbuf, div16 and ten kit flip-flops, 625 FinFETs) runs about 17 s of wall time a simulated
nanosecond at a 1 ps step. A seed run from 0 V with the ring_start pulse needs 0.3 ns before the ring
runs. At tt (band 7 near vmid, 2026-12-22) the spacings of a mismatched ring settled within its first
cycle after the release: seed 1 read the same to 0.05 ps from the first cycle to the twentieth. So each
seed starts instead from the no-mismatch run's node voltages (the ring nodes, footers, band lines and
every buffer node; the flip-flops' insides and the divider start from 0 V), taken a little before an n0
edge, and measures the first whole cycle.

Taken 0.3 of a period before the n0 edge, the first cycle was off: seed 1 read 26.19 ps for ph0 to ph1
against 25.92 ps in the cycles after, and a period 0.3 ps long (tt, cwire 0.15 fF, 2026-12-22). Cause:
the samplers, started from 0 V, were still drawing their start-up charge from ph0 at its first edge,
75 ps into the run. Fix: the state is taken half a period before the edge: seed 1 then reads 25.95,
25.92 and 25.91 ps in its first three cycles (1 ps step), so the first cycle, the one measured, is within
0.03 ps of the cycles after it; taken 0.6 of a period ahead, seed 2 held to 0.02 ps over eight cycles.
Each seed run is then 1.7 periods long.
