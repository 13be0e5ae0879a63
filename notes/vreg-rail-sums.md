# The regulated rail's sums: floor, pushing on it, the phase buffers' path, rejection and noise

The sixth round of the design review (R36, R38, R46 to R49) asked for these sums before the next regulator.
Each figure below comes from `make ring-push` (benches/ring_push.sh, bench ring_push), run on 2026-12-25:
the ring on a forced rail, phbuf and its phase loads (3.69 to 4.18 fF a phase, the rotator's mux inputs) on a
supply of their own, div16 on vdd; settled pairs of 10 mV either side on the rail, on phbuf's supply and on
vctrl at each point. Six runs: the 30 nm stages of note *Ring stages at 30 nm for the regulated rail*
(`RING_STAGE_L=30n`, the bench's copy of the netlist) at a rail of 0.85·vdd, and the ring as built (40 nm) on
vdd. The lock points are the bands that the logic's search keeps nearest the window's middle for 3.4, 4.0 and
4.6 GHz (references of 212.5, 250 and 287.5 MHz).

## The rail's floor

Band 0 at the window's top runs 4.6 GHz (the `range_high` limit) at ss 0.665 V 125 °C on a rail of:

| stages | floor | drop from vdd | band 0 at the window's top on vdd |
|---|---|---|---|
| 40 nm (as built) | 0.6106 V | 54 mV | 5.22 GHz |
| 30 nm | 0.5374 V | 128 mV | 6.48 GHz |

At tt and ff band 0 stays above 4.6 GHz down to 0.54 and 0.575 V, the sweep's end. So with 30 nm stages a
rail of 0.85·vdd (0.565 V at ss) stands 28 mV above the floor and leaves 100 mV across the pass device.
Band 0's reach at 0.565 V is 5.03 GHz at the window's top. The range rows on vring (the per-side reach and the
doubled wires among them) are not run on this rail yet.

## Pushing on the rail

GHz/V, rail (ring) and phbuf's supply (buffers), with the local Kvco:

| corner, ring, rail | 3.4 GHz: ring / buffers / Kvco | 4.0 GHz | 4.6 GHz | band 0, window top |
|---|---|---|---|---|
| tt, 40 nm, 0.70 V | 4.45 / −0.20 / 2.79 (band 10) | 5.69 / −0.27 / 3.30 (band 7) | 6.96 / −0.35 / 3.69 (band 5) | 15.1 / −0.86 at 7.58 GHz |
| ss, 40 nm, 0.665 V | 5.72 / −0.25 / 2.38 (band 5) | 7.64 / −0.36 / 3.09 (band 2) | 9.01 / −0.44 / 2.93 (band 1) | 10.9 / −0.54 at 5.22 GHz |
| ff, 40 nm, 0.735 V | 2.75 / −0.15 / 2.79 (band 15) | 3.67 / −0.22 / 3.51 (band 11) | 4.39 / −0.28 / 3.78 (band 9) | 17.8 / −1.39 at 10.7 GHz |
| tt, 30 nm, 0.595 V | 7.53 / −0.28 / 3.11 (band 10) | 9.59 / −0.37 / 3.48 (band 7) | 12.3 / −0.51 / 4.74 (band 4) | 23.2 / −1.03 at 7.08 GHz |
| ss, 30 nm, 0.565 V | 8.90 / −0.38 / 3.27 (band 4) | 11.2 / −0.50 / 3.46 (band 2) | 14.1 / −0.65 / 4.15 (band 0) | 15.5 / −0.70 at 5.03 GHz |
| ff, 30 nm, 0.625 V | 5.57 / −0.24 / 3.17 (band 15) | 7.24 / −0.33 / 4.15 (band 11) | 8.74 / −0.41 / 3.95 (band 9) | 30.2 / −1.40 at 10.0 GHz |

The ring as built at tt, band 7, reads 5.69 and −0.27 GHz/V: the review's settled pairs of R46 (5.66 and
−0.268) again. The 30 nm ring on its lower rail pushes 1.5 to 2 times as hard at the same lock point, and its
local Kvco at the lock points is 3.1 to 4.7 GHz/V against 2.4 to 3.8 GHz/V as built: the filter and the trim
table must be sized again before it moves (note *Ring stages at 30 nm for the regulated rail*).

## From pushing to the supply row

`nskmodel supply` on the tables of the model bench in the clean-clone CI run of 278579a (the ring as built,
its lock points at 212.5, 250 and 287.5 MHz), with a flat transfer of 1 and a pushing of 1 GHz/V, gives the
output's peak time per mV of tone through the loop: at most 5.5 to 6.1 ps/mV at the 212.5 MHz point, 4.5 to
4.8 at 250 MHz and 3.9 to 4.3 at 287.5 MHz, each worst at 6 to 7 MHz. So the supply row's 1 ps/mV needs

- from the rail: |vring/vdd| near 6 MHz of at most 1/(factor × pushing): with the 30 nm pushing, −34.4 dB at
  tt (the 287.5 MHz point, 52.6 ps/mV with the ring on vdd), −34.9 dB at ss (287.5 MHz, 55.5 ps/mV) and
  −30.9 dB at ff (287.5 MHz, 35.2 ps/mV);
- from the phase buffers: nothing on vdd. On vdd their pushing alone gives 2.2, 2.6 and 1.6 ps/mV at tt, ss
  and ff (the same tool, their pushing of the 30 nm runs with the transfer of 1). Their path is a frequency path of the
  opposite sign and 4 to 5 % of the ring's, so (R46) phbuf's input stages and the divider's tap must move onto
  vring, where it is attenuated with the ring's and lowers the sum by that share.

These factors are the loop of the ring as built; the re-sized loop moves them by its new crossover. With
design 5's transfer from vdd (note *Regulator: four designs against the supply row*, its section on design 5)
in place of the flat one, the same tool gives 0.68, 0.85 and 0.73 ps/mV from the rail path at tt, ss and ff,
worst at 5.8 to 6.8 MHz: under the row's 1 ps/mV, before the phase buffers' path and the re-sized loop, and
an estimate until the model bench measures the transfer with the ring on vring.

## Noise

R49's budget, at most 2 ps rms added by the rail, is about 7 nV/rtHz from 0.5 to 125 MHz at the ss pushing
of 14 GHz/V. By hand (R36's sum, times R49's 1.5 for the loop's peaking and the band under the crossover, at an
8 MHz crossover), design 5 of the regulator (note *Regulator: four designs against the supply row*, its
section on design 5) with 4.4 nV/rtHz at ss gives about 1.3 ps, and 3.2 nV/rtHz at tt about 0.8 ps; the model's
full integral takes these once the rail's noise enters it (R37).
