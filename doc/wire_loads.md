# Every wire load doubled

Nothing analog is drawn on ASAP7, so the wire load that the specification puts on every local net (0.15 fF,
scaled by `cscale` like every capacitor) stands in for extraction. This page gives how the ring moves when
every wire load doubles (`cwire = 0.3e-15`), which devices the change comes from, and how much speed a drawn
ring may lose before the range is no longer covered.

## Band overlap and range

The osc bench at doubled wire loads runs at each corner's own temperature; the nominal figures are the same
bench at the same temperature. Sources: the clean-clone CI run of commit 3a1ab25 (2026-12-22) for every
column except tt at 25 °C with nominal wires, which is the osc bench's single-condition `signoff sim` run at
tt, 25 °C, of the same day.

| condition | band 0 at the window top | band 15 at the window bottom | least overlap | least per-side reach |
|---|---|---|---|---|
| tt, 25 °C | 7.57 → 7.38 GHz (−2.5 %) | 2.47 → 2.45 GHz (−0.9 %) | 8.53 → 8.64 % | 1.63 % at 0.3 fF |
| ss, 125 °C | 5.22 → 5.05 GHz (−3.2 %) | 1.89 → 1.86 GHz (−1.3 %) | 7.77 → 7.85 % | 1.22 → 1.29 % |
| ff, −40 °C | 10.69 → 10.49 GHz (−1.9 %) | 3.02 → 3.00 GHz (−0.6 %) | 8.19 → 8.31 % | 1.41 → 1.50 % |

The overlap row (`overlap_wire2x`, at least 2 %) holds at every corner, and the overlap even grows a little:
the added wire is a fixed capacitance on every node, so it slows the light bands (few load units on) more
than the heavy ones and the bands move closer together. The crossover and phase margin over every band the
search can choose stay within 7 to 14 MHz and at least 50° (tt 8.73 to 10.51 MHz, 54.5°; ss 9.23 to 13.50
MHz, 50.6°; ff 9.43 to 10.93 MHz, 52.9°, same CI run).

## Phase spacing and power

From the phases bench (`signoff sim ... phases`, 2026-12-22, each corner at both wire loads; the full table is
in `doc/phases.md`):

| corner | worst spacing error, 30 seeds | sigma rms a spacing | ring and phase buffers' power at 4.0 GHz | vctrl at 4.0 GHz |
|---|---|---|---|---|
| tt | 1.90 → 1.91 ps | 0.75 → 0.75 ps | 0.337 → 0.357 mW (+6 %) | 0.347 → 0.365 V |
| ss | 2.12 → 2.16 ps | 0.79 → 0.80 ps | 0.221 → 0.241 mW (+9 %) | 0.305 → 0.341 V |
| ff | 2.11 → 2.08 ps | 0.73 → 0.74 ps | 0.538 → 0.557 mW (+4 %) | 0.352 → 0.361 V |

Spacing does not move: the wire adds the same capacitance to all ten nodes, so it shifts no phase against
another, and the mismatch spread is set by the stage, latch and buffer devices (0.52 ps rms from the ring,
0.50 to 0.61 ps from the buffers). The spur bench at tt with doubled wires reads −82.8 dBc against −88.0 dBc
(`signoff sim ... spur`, 2026-12-22), both far inside −32 dBc.

## Where the change comes from

The ring node's capacitance at the lock point is 9.30 fF at tt (band 7), 5.36 fF at ss (band 2) and 14.9 fF
at ff (band 11), the cycle mean that the model bench's noise run measures (`signoff sim ... model`,
2026-12-22). One more wire load on each ring node is 0.15 fF at tt, 0.17 fF at ss and 0.13 fF at ff (with
`cscale`), 1.6, 3.2 and 0.9 % of those. The frequency moves by about that share: the ring nodes' own wire
sets the change, and the footer nodes' and band lines' wires, which carry no swing at the ring's rate, add
little. The power rises by about 0.02 mW at every corner, which at 0.7 V and 4.0 GHz is about 10 fF of
switched capacitance: 0.15 fF on each of the roughly seventy nets that switch at 4 GHz in ring, phase
buffers, taps and their dummy loads. The control voltage at 4.0 GHz rises by 9 to 36 mV, and stays inside
the 0.2 V to vdd − 0.2 V window.

## Margin for a drawn ring

An extracted ring runs at 0.45 to 0.8 of its bare schematic on processes of this kind. The range's top end
needs 4.6 GHz at every corner, and the slowest top with doubled wires is band 0 at ss, 125 °C: 5.05 GHz.
A drawn ring therefore covers the range only while it keeps at least 0.91 of its schematic speed:

| speed of the drawn ring against its schematic | top of band 0 at ss, 125 °C | at tt, 25 °C | at ss, −40 °C |
|---|---|---|---|
| 1.0 (schematic, doubled wires) | 5.05 GHz | 7.38 GHz | 6.66 GHz (nominal wires) |
| 0.8 | 4.04 GHz | 5.90 GHz | 5.33 GHz |
| 0.45 | 2.27 GHz | 3.32 GHz | 3.00 GHz |

At 0.8 the range stops at 4.04 GHz at ss, 125 °C, which still holds the 4.0 GHz of the 250 MHz reference
but not the 4.6 GHz of 287.5 MHz; at 0.45 the ring reaches 4.0 GHz nowhere on the slow corner. The low end
(3.4 GHz) only gets easier as the ring slows. Before a layout of the ring, it needs more speed at the slow
corner: stronger stages (more fins a stage against the same wire), fewer load units in the lightest band,
or a shorter stage length than the 40 nm now used for flicker. This margin is not a row of the
specification, which judges the schematic with its wire loads; it is recorded here for the layout step.
