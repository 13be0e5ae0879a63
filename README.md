# namskewring

namskewring is a multiphase clock generator for the oversampling receiver of a serial link on ASAP7. It is an
integer-N charge-pump PLL that multiplies a 250 MHz reference by 16 to 4.0 GHz and hands the sampler bank ten
phases 25 ps apart. Its oscillator is a pseudo-differential five-stage skewed-delay ring: two five-inverter
rails held in antiphase by weak latches, each stage's pull-up taking part of its drive from the other rail one
phase early. The supply is 0.7 V ±5 % over −40 to 125 °C. This release is a pre-layout design on the
predictive ASAP7 FinFET models, simulated in ngspice 45.

```
 ref_in ─1k─▶ refbuf ─ref_clk─▶ pfd ─up,dn─▶ cp ──vctrl──┬──▶ ring (footers on vctrl, 4-bit load bank)
                                 ▲   pfd_en   ▲ ibias     lpf        │ n0..n9
                                 │            │ preset, vmid          ▼
                        fdiv ◀─ div16 ◀─ divclk ◀──────── phbuf ──▶ ph0..ph9 ─▶ samplers
                                              bias ─ ibias, vmid
 logic (not built yet): sequencer, band search, lock detect, pump trim, registers
```

## Results

Every figure below comes from a transistor-level (schematic) simulation with the specification's wire loads; no
layout exists. Each names the run that made it.

| figure | tt | ss | ff | limit | run |
|---|---|---|---|---|---|
| locked (from a 500 ps phase error, then a 100 ps reference step) | 1 | 1 | 1 | 1 | loop |
| lock time | 106 ns | 102 ns | 94 ns | (model row cold_lock covers lock from cold) | loop |
| static phase error, rising edges | 4.3 ps | 6.9 ps | 1.2 ps | ≤ 20 ps | loop |
| offset on falling edges (R9, for comparison) | −12.8 ps | −20.0 ps | −7.1 ps | not a limit | loop |
| power, whole IP with phase buffers driving sampler pins | 0.49 mW | 0.40 mW | 0.66 mW | ≤ 12.5 mW at tt (stretch 9 mW) | loop |
| band chosen, control voltage for 4.0 GHz | 7, 0.355 V | 2, 0.338 V | 11, 0.348 V | window 0.20 V to vdd − 0.20 V | loop |
| local oscillator gain at the start point | 3.30 GHz/V | 3.09 GHz/V | 3.74 GHz/V | 1.0 to 4.5 GHz/V | loop |
| sampler clock-pin capacitance (from its charge) | 0.470 fF | 0.448 fF | 0.506 fF | | loop |
| vctrl against vmid under preset, worst of 12 cases | 0.093 mV | 1.02 mV | 0.032 mV | ≤ 5 mV | preset |
| ring start from the latched state, vctrl rising from 0 V | runs in 0.70 ns | runs in 1.16 ns | runs in 0.52 ns | runs | ring_start |
| loop bench wall time, whole sign-off run on 8 cores | 31 min | 31 min | 34 min | 45 min planned | loop (CI run) |

The loop, preset and ring_start figures are from `signoff sim` runs of those benches at each corner on
2026-12-21, and the clean-clone CI run of the same day (`make test`) printed the same values; the bench wall
times are that CI run's (the preset and ring_start figures from the same benches run through private configurations
naming the same cells). The whole-loop runs start at the band and voltage the bench finds,
reach lock, average 32 reference cycles, step the reference by 100 ps at 280 ns and stop at 420 ns. The static
phase error is the mean over the 32 cycles before the step, while the loop's slow zero is still creeping in:
it read −1.9 ps just before the step and +0.4 ps at the end of the tt run, so the figure is an upper bound.

Ring range, from the ring's characterisation runs of 2026-12-21 (all 16 bands, five control voltages, stand-in
node loads; not yet the osc bench that will judge it):

| condition | band 0 at the window top | band 15 at the window bottom | least band overlap |
|---|---|---|---|
| tt, 25 °C | 7.15 GHz | 2.48 GHz | 11.3 % |
| ss, 125 °C | 5.03 GHz | 1.92 GHz | 10.0 % |
| ss, −40 °C | 6.25 GHz | 2.45 GHz | 12.8 % |
| ff, −40 °C | 9.92 GHz | 3.01 GHz | 11.2 % |
| ff, 125 °C | 7.82 GHz | 2.38 GHz | 8.1 % |

Rows of the specification that are not met yet, and parts not built yet, are listed with their reasons in
`signoff/pending`, which CI prints.

## Getting started

You need the machine's `signoff` command (the project's sign-off tool), ngspice 45, the ASAP7 kit under
`$PDK_ROOT`, CMake and a C++17 compiler. The last line that `signoff` prints is its verdict, and only
`SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means every failure is on the pending list.

Run the main job, the whole transistor loop at the typical corner (about 35 minutes):

    make run

Run the tests (measurement unit tests, then the whole sign-off over every corner; about 45 minutes on 8 cores):

    make test

Any bench can be run alone at one corner, for example `make bench B=ring_start CORNER=ss`.

## Blocks

| block | file | job |
|---|---|---|
| refbuf | `analog/refbuf.sp` | two inverters that square the reference |
| pfd | `analog/pfd.sp` | nine-NAND tri-state detector, one matched inverter on each input so rising edges are compared, delayed reset |
| cp | `analog/cp.sp` | current-steering pump, dummy branch held at vctrl, 2-bit trim 50/75/100/150 µA, preset path to vmid |
| lpf | `analog/lpf.sp` | 5.6 kΩ and 11 pF in series, 0.7 pF across |
| bias | `analog/bias.sp` | beta multiplier with start-up, 20 µA to the pump, buffered vmid |
| ring | `analog/ring.sp` | skewed ten-phase ring, NMOS footers on vctrl, 4-bit switched gate-load bank |
| phbuf | `analog/phbuf.sp` | ten identical phase buffers, divider tap on n0 and dummy taps on n1..n9 |
| div16 | `analog/div16.sp` | four TSPC divide-by-2 stages with reset |

`analog/pll.sp` wires the leaves. `beh/` holds a behavioural twin of each block with the same ports, used to
close the loop quickly while designing; no twin is part of the product netlist.

## Ports

| port | direction | description |
|---|---|---|
| ref_in | in | reference, 212.5 to 287.5 MHz, rail to rail |
| bias_en | in | enables bias and vmid |
| preset | in | steers the pump into its dummy branch and ties vctrl to vmid |
| pfd_en | in | low holds the detector in reset |
| div_rst | in | high holds the divider in reset, fdiv low |
| trim1, trim0 | in | pump current 50, 75, 100, 150 µA for 00, 01, 10, 11 |
| band3..band0 | in | ring load code, 0 is the fastest band |
| ph0..ph9 | out | ten phases in time order, each driving a sampler clock pin |
| fdiv | out | reference-rate feedback clock |
| vctrl | out | control voltage, for test |
| vdd, vss | supply | 0.7 V ±5 % |

## Benches

| bench | file | what it measures |
|---|---|---|
| loop | `benches/loop.sh` | finds the band and control voltage for 4.0 GHz at the corner, measures the sampler clock-pin charge, then runs the whole transistor loop from a 500 ps phase error through lock and a 100 ps reference step |
| preset | `benches/preset.sh` | vctrl against vmid in the band search's count windows with preset high (design review R1) |
| ring_start | `benches/ring_start.sp` | ring start-up from the latched state with vctrl rising from 0 V |
| pfd_pulse, cp_dc, phbuf_load, div16_range | `benches/` | block characterisation, run with `make bench` |

The measurement tool `nskmeas` (`meas/`) reads ngspice waveforms and prints the loop's figures; it has its own
unit tests.

## Documents

Design notes, each a failure met on the way with its cause and fix, are in `notes/`. The design review and its
status are in `doc/design_review.rst` and `doc/review.md`.
