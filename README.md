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

RESULTS_TABLE

Rows of the specification that are not met yet, and parts not built yet, are listed with their reasons in
`signoff/pending`, which CI prints.

## Getting started

You need the machine's `signoff` command (the project's sign-off tool), ngspice 45, the ASAP7 kit under
`$PDK_ROOT`, CMake and a C++17 compiler. The last line that `signoff` prints is its verdict, and only
`SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means every failure is on the pending list.

Run the main job, the whole transistor loop at the typical corner (about 45 minutes):

    make run

Run the tests (measurement unit tests, then the whole sign-off over every corner; about 70 minutes on 8 cores):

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
