# Phase spacing and ring power

The ten phases must leave the IP 25 ps apart at 4.0 GHz, to within 4 ps for the worst adjacent pair of a
30-seed mismatch run with no trim (specification, row `phase_spacing`). This page gives what the `phases`
bench runs, its figures at each corner, how the spread divides between the ring and its phase buffers
(design review R14), and the 200-seed run at ss (design review R7).

## What the bench runs

`benches/phases.sh`, one run a condition (tt, ss and ff, each at the nominal wire load and at
`cwire = 0.3e-15`):

- **Deck.** ring, phbuf, the divider tap driving a div16, and each of ph0..ph9 driving the clock pin of a kit
  `DFFHQNx1_ASAP7_75t_R` whose D is tied to its own QN, so every sampler toggles each cycle and its clock
  pin sees both states. Every block and sampler output carries its wire load.
- **Band and vctrl.** Found at the corner with no mismatch: band 0 and 15 at vmid (0.48 vdd), a linear
  estimate of the code in the period, the estimate and its neighbour toward 4.0 GHz at vmid (the nearer is
  kept, as the logic's search keeps the nearer), the estimate 50 mV higher for the local gain, and a
  no-mismatch run at the fitted vctrl, which must land within 0.3 % of 4.0 GHz (one secant step more
  otherwise).
- **No-mismatch run.** From 0 V through the ring_start release; it prints the ten spacings at the phase
  outputs, their worst error, the same at the ring nodes, and `ring_power_mw`.
- **Ring power.** ring and phbuf have a supply of their own, so `ring_power_mw` is the ring with its band
  line drivers, the ten phase buffers with the sampler pin charge they deliver, the divider tap with the
  div16 input charge, and the nine dummy taps with their loads, averaged over whole n0 cycles. The div16's
  own stages and the samplers' insides are on the other supply and are not in it.
- **Mismatch.** Seeds 1 to 30. Every FinFET of ring, phbuf and div16, and of the ten sampler flip-flops
  (their clock pin charge moves the buffers' edges), gets `delvtrand` drawn with sigma 12 mV on one fin over
  the square root of its nfin, by `nskmeas mismatch`, whose draw is a function of the seed and the device's
  name alone. Each seed runs from the no-mismatch run's node voltages half a period before an n0 edge, at a
  1.25 ps step, and its first whole cycle is measured (notes *Phases: a 2.5 ps step moved the spacings as
  the edges slid across the time grid* and *Phases: the first cycle of a seed run started too close to the
  start*).
- **Figures.** `spacing_error_ps` is the worst distance of an adjacent rising-edge spacing, ph(k) to
  ph(k+1) in the ring's time order and ph9 to the next ph0, from a tenth of that seed's own period, over
  every seed and pair. `sigma{k}_ps` is each spacing's standard deviation over the seeds. The same seeds are
  measured at the ring nodes n0..n9 (`node_sigma{k}_ps`); `buffer_sigma{k}_ps` is the deviation of each
  spacing's change from the ring nodes to the outputs, which is the phase buffers with their sampler loads
  alone, and `buffer_share_rms_ps` the quadrature share sqrt(sigma_ph^2 - sigma_n^2).

## Results

`signoff sim signoff/namskewring.toml phases` at each corner, 2026-12-22, with a CI run and other
runs on the machine. The phase buffers are 4+4-fin input and 4+4-fin output inverters (`analog/phbuf.sp`).

| condition | band, vctrl | frequency | ring power | no-mismatch worst | `spacing_error_ps` (where) | largest sigma | sigma rms | ring nodes: worst | ring nodes: sigma rms | buffers: sigma rms (largest) | bench time |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 7, 0.3472 V | 4.001 GHz | 0.337 mW | 0.007 ps | 1.90 ps (seed 3, ph8 to ph9) | 0.88 ps | 0.75 ps | 1.72 ps | 0.53 ps | 0.54 ps (0.64) | 4.72 min |
| tt, cwire 0.3 fF | 7, 0.3653 V | 4.002 GHz | 0.357 mW | 0.008 ps | 1.91 ps (seed 1, ph8 to ph9) | 0.88 ps | 0.75 ps | 1.73 ps | 0.52 ps | 0.55 ps (0.66) | 4.93 min |
| ss | 2, 0.3054 V | 3.999 GHz | 0.221 mW | 0.009 ps | 2.12 ps (seed 4, ph7 to ph8) | 0.93 ps | 0.79 ps | 1.69 ps | 0.53 ps | 0.59 ps (0.70) | 4.60 min |
| ss, cwire 0.3 fF | 2, 0.3407 V | 4.002 GHz | 0.241 mW | 0.008 ps | 2.16 ps (seed 14, ph6 to ph7) | 0.94 ps | 0.80 ps | 1.68 ps | 0.52 ps | 0.61 ps (0.73) | 5.10 min |
| ff | 11, 0.3515 V | 4.001 GHz | 0.538 mW | 0.006 ps | 2.11 ps (seed 20, ph5 to ph6) | 0.85 ps | 0.73 ps | 1.73 ps | 0.52 ps | 0.50 ps (0.60) | 5.02 min |
| ff, cwire 0.3 fF | 11, 0.3607 V | 4.002 GHz | 0.557 mW | 0.005 ps | 2.08 ps (seed 20, ph5 to ph6) | 0.85 ps | 0.74 ps | 1.71 ps | 0.51 ps | 0.51 ps (0.61) | 5.07 min |

Every condition meets the 4 ps limit with about 1.9 ps to spare. The bench's time is 4.6 to 5.1 minutes a
condition on a machine shared with a CI run and other simulation runs, at or just over the plan's 5 minutes;
its time-out (`minutes = 7`) keeps a fifth in hand over the longest. The ring and phase buffers take 0.22 to
0.56 mW, far inside the architecture's 5 and 2.5 mW; doubling the wire loads adds 0.02 mW and moves the
worst spacing by less than 0.05 ps.

The no-mismatch spacings are equal to 0.01 ps at every condition: the A/B symmetry leaves the rising edges
evenly spaced, and n0's divider tap is matched by the dummy taps. The whole error is random.

**R14, the buffers' share:** from the ring nodes to the phase outputs the buffers add a sigma of
0.50 to 0.61 ps rms a spacing (largest 0.73 ps, ss with doubled wire loads), as much as the ring itself
(0.51 to 0.53 ps rms at n0..n9); the quadrature share sqrt(sigma_ph^2 - sigma_n^2) reads within 0.02 ps of
it. The buffers are 4+4-fin input and 4+4-fin output inverters. The design review's estimate for 4+4-fin
inputs on the ring's own edges was 0.46 ps; the measured share is a third larger. The samplers' own
mismatch has no part in it: the same ten seeds at ss with the flip-flops left without mismatch (a copy of
the bench run outside CI on the ss run's netlist, 2026-12-22; the ring and buffer devices draw the same values,
since a draw depends on the device's name alone) gave a buffer sigma of 0.623 ps rms against 0.622 ps with
it, and the same worst spacing to 0.02 ps.

## 200 seeds at ss (design review R7)

`make phases-200` (mk/phases.mk) runs seeds 1 to 200 at ss with the nominal wire load, in eight batches of
25 seeds each run by `signoff sim`, and judges the 200 together. Run once, 2026-12-22:

| figure | 200 seeds at ss (cwire 0.15 fF) | the 30-seed run at ss | design budget (architecture, *Phase spacing budget*) |
|---|---|---|---|
| `spacing_error_ps`, worst of 2000 spacings | 2.38 ps (seed 106, ph6 to ph7) | 2.12 ps (300 spacings) | ≤ 4 ps |
| no-mismatch (systematic) worst | 0.009 ps | 0.009 ps | ≤ 1.0 ps |
| sigma of each spacing, ph0 to ph1 .. ph9 to ph0 | 0.80, 0.79, 0.86, 0.82, 0.80, 0.75, 0.82, 0.80, 0.82, 0.81 ps | 0.60, 0.61, 0.87, 0.74, 0.79, 0.80, 0.93, 0.88, 0.82, 0.78 ps | ≤ 0.55 ps |
| sigma, largest and rms | 0.86 and 0.81 ps | 0.93 and 0.79 ps | |
| ring nodes n0..n9: sigma rms, worst | 0.58 ps, 2.18 ps | 0.53 ps, 1.69 ps | |
| phase buffers: sigma rms (range) | 0.57 ps (0.55 to 0.62) | 0.59 ps | |

![Spacing error histogram, 200 seeds at ss](phases-spacing.png)

The histogram is drawn by `make phases-plot` (scripts/phases_plot.gp) from the same run's seed tables.
Band 2 at 0.3054 V, 3.999 GHz, as in the 30-seed run. Each batch took 3.5 to 4.4 minutes. Nothing failed:
every seed ran to its end and every cycle had its ten phases in order.

The worst spacing meets 4 ps over 2000 spacings, and |systematic| + 4 sigma = 0.01 + 4 x 0.86 = 3.45 ps
stays inside the budget's sum. Its split does not hold: the random sigma is 0.81 ps rms a spacing against
the 0.55 ps the budget gives it, and the spacing is met only because the systematic part is 0.01 ps instead
of the 1.0 ps the budget allows. The ring (0.58 ps) and the phase buffers (0.57 ps) take about half each.
Bringing the sigma to 0.55 ps would take about twice the fins in both: each of them at 0.4 ps. For the
buffers that is 8+8-fin inputs, which doubles their load on the ring nodes, so the ring would have to be
sized again for it and its frequency plan measured again; that is a change to analog/phbuf.sp and
analog/ring.sp, proposed here and not made.
