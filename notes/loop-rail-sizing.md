# The loop for the regulated rail: range rows on vring, Kvco again, and a filter and trims found for them

Issue 29's second step: before the ring moves onto vring, its range rows must hold on the rail at both
temperature ends, and the filter and the trim table must keep the crossover in 7 to 14 MHz with at least 50°
on the new Kvco. Everything below comes from `make osc-rail` and `make loop-size` (mk/vreg.mk), run on
2026-12-25 on the tree of the commit that adds them: the osc bench with the ring's 20 stage devices at 30 nm in
the bench's own copy of the netlist (benches/ring_stage.sh), the ring on vreg's output (design 5, started at its
operating point by benches/vreg_start.sh, vdd steady), the phase buffers and the divider's tap still on vdd.
Seven conditions: tt 25 °C, and every process corner at −40 and 125 °C, each with its doubled-wire run. The
product is not moved by this note: `analog/ring.sp`, `analog/lpf.sp`, `analog/cp.sp` and the trim table are as
built.

## What failed first

The first run of `make osc-rail` stopped after three conditions. `signoff sim` exits non-zero when a row is
missed, and tt 125 °C missed two (below), which the target took for a broken run. A missed row is this sweep's
result, so the target now keeps a run whose every row was measured and stops only on one that measured
nothing. Its first `make loop-size` ran every condition again, one after another, because the runs depended on
the phony `meas` and `model`; they are order-only prerequisites now.

## Range rows on the rail

vring held 0.566 to 0.571 V at ss, 0.596 to 0.601 V at tt and 0.626 to 0.631 V at ff over the tuning windows,
each within 1.5 mV of its mean, above the 0.537 V floor at ss 125 °C of note *The regulated rail's sums*.

| condition | vring | range_low (≤ 3.4 GHz) | range_high (≥ 4.6 GHz) | overlap (≥ 2 %) | wires doubled | reach (≥ 0 %) |
|---|---|---|---|---|---|---|
| tt 25 °C | 0.597 V | 2.41 | 7.13 | 12.5 | 12.6 | 5.17 |
| tt −40 °C | 0.596 V | 2.66 | 7.73 | 13.7 | 13.8 | 5.26 |
| tt 125 °C | 0.601 V | 2.20 | 6.68 | 10.1 | 10.2 | 3.23 |
| ss −40 °C | 0.566 V | 2.23 | 5.70 | 14.7 | 14.8 | 4.66 |
| ss 125 °C | 0.571 V | 1.90 | 5.12 | 11.2 | 11.3 | 4.06 |
| ff −40 °C | 0.626 V | 2.96 | 10.05 | 12.0 | 12.1 | 4.50 |
| ff 125 °C | 0.631 V | 2.42 | 8.48 | 8.50 | 8.63 | 1.61 |

Every range, overlap and reach row holds on the rail with 30 nm stages; the narrowest are `range_high` at ss
125 °C, 0.52 GHz above its limit, and the reach at ff 125 °C, 1.6 %.

## The loop as built on the new Kvco

The osc bench's own loop rows, on the filter (R1 3.6 kΩ, C1 18 pF, C2 1.125 pF), trims (96, 112, 136 and 160
sink fins, 60 to 100 µA nominal) and trim table as built: met at six conditions, missed at tt 125 °C with
15.30 MHz against 14 and 49.74° against 50. `make loop-size` reads the 31 kept lock points (the bands that the
search keeps at 212.5, 250 and 287.5 MHz over the seven conditions): Kvco 2.58 to 5.55 GHz/V, crossover 8.52 to
15.35 MHz, margin at least 49.68°, and the reset trim (code 10, on which the band search runs) at least 48.66°.
Its crossover and margin at the osc bench's points agree with the bench's to 0.03 MHz and 0.03° (tt 25 °C:
10.768 and 13.496 MHz, 52.06°, against the bench's 10.763, 13.476 and 52.08), since it takes the model's Kvco
and pump current at each point and the model's open-loop gain.

## A filter and trims found

`make loop-size` searches R1 (1.6 to 9.1 kΩ), C1 (6 to 33 pF), C1/C2 (10 to 36) and four trims of 40 to 256
sink fins, each point's pump current scaled from its own measured current per fin, and takes the trim table
entry by entry for the worst point over the conditions; the reset trim must keep 50° at every point. Best:

| | as built | found |
|---|---|---|
| R1, C1, C2 | 3.6 kΩ, 18 pF, 1.125 pF | 4.04 kΩ, 33 pF, 1.10 pF |
| trims (sink fins, nominal µA) | 96, 112, 136, 160 (60 to 100) | 88, 96, 112, 128 (55 to 80) |
| crossover over the 31 points | 8.52 to 15.35 MHz | 8.62 to 11.38 MHz |
| least margin | 49.68° | 56.62° (ss 125 °C, band 0 at 287.5 MHz) |
| reset trim's least margin | 48.66° | 51.50° |

C1 sits at the search's top, 33 pF: the larger zero capacitor (its zero at 1.2 MHz against 2.5 MHz as built)
buys the margin, and it costs area, moves R1's noise and slows the loop's settling, none of which this search
scores. Before it goes into the product the search runs again with C1's top raised and with the area
and R1's noise as a bound, and the model bench, the noise benches and the loop bench run on the found design.

## Open

- The phase buffers' input stages and the divider's tap are still on vdd (design review R46).
- The found design is not in analog/lpf.sp, analog/cp.sp or the trim table, and the ring's stages are
  still 40 nm on vdd; `ring-on-vring` stays on `signoff/pending`.
