# Offset: a chord across the pulses' swap missed the zero by 2.4 ps

The offset bench's first measure took each seed's static phase error where the chord through two
offsets, the matched error less and plus 30 ps, crosses zero charge. At tt (`signoff sim
signoff/namskewring.toml offset --corner tt`, 2026-12-22) seed 14 read 19.1 ps, and 20.2 ps when the two
offsets were 40 ps either side: the figure moved with the points, not with the circuit.

Cause: a sweep of seed 14 in 5 ps steps from −42 to +38 ps at the detector's inputs (hand run, tt) gave a
charge slope of 71 µA (charge a cycle over offset) while fb led and 58 µA while it lagged: mismatch makes the pump's up
and down currents differ, and the charge bends where the longer pulse swaps from down to up, near the
matched error. The seed's zero lies at 17.8 ps, on the lagging side; a chord from a point on the other
side of the bend meets zero further out.

Fix: three cycles at the matched error less 30 ps, at it and plus 30 ps, and the chord through the two
neighbouring points that bracket zero, so both lie on one side of the bend or near it. Seed 14 then read
18.2 ps (hand run, tt). The third cycle costs about a third more run time.
