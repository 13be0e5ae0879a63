# namskewring

namskewring is a multiphase clock generator for the oversampling receiver of a serial link on ASAP7. It is an
integer-N charge-pump PLL that multiplies a 250 MHz reference by 16 to 4.0 GHz and hands the sampler bank ten
phases 25 ps apart. Its oscillator is a pseudo-differential five-stage skewed-delay ring: two five-inverter
rails held in antiphase by weak latches, every stage's PMOS taking its gate from the node one phase earlier
than its NMOS. Control logic brings it up by itself: it starts the ring, searches the band, picks the pump
current, detects lock and watches both clocks. The supply is 0.7 V ±5 % over −40 to 125 °C. This release is a
pre-layout design on the predictive ASAP7 FinFET models, simulated in ngspice 45, with the logic in
SystemVerilog and an event-driven loop model in C++.

```
 ref_in ─1k─▶ refbuf ─ref_clk─┬──▶ pfd ─up,dn─▶ cp ──vctrl──┬──▶ ring (footers on vctrl, 4-bit load bank)
                              │     ▲   ▲ pfd_en  ▲ ibias    lpf        │ n0..n9        ▲ ring_start
                              │     │   │         │ preset, vmid        ▼
                              │   fdiv ◀─ div16 ◀─ divclk ◀──────── phbuf ──▶ ph0..ph9 ─▶ samplers
                              │     │       ▲ div_rst      bias ─ ibias, vmid
                              ▼     ▼       │
 reg port, rst_n ──────▶ logic (sequencer, band search, lock detect, pump trim, registers, watchdogs)
                          ─▶ bias_en preset pfd_en div_rst ring_start band[3:0] trim[1:0] lock
```

## Results

Each figure below names its source (the transistor schematic or the loop model fed by the same corner's
transistor characterisation) and the run that made it. No layout exists: the specification's wire loads
stand in for extraction. The sign-off runs are the clean-clone CI run of 2026-12-22 (`make test`, which ends
in `signoff run`); the figures match the single-bench `signoff sim` runs of the same day where both exist.

| row of the specification | tt | ss | ff | limit | source, run |
|---|---|---|---|---|---|
| lock reached and held from a preset band and 500 ps | 1 | 1 | 1 | 1 | schematic; tt whole deck, ss and ff split run (settling run with the ring and divider twin, then ten cycles of every block), `loop` |
| static phase error, rising edges | 2.10 ps | 3.72 ps | 1.92 ps | ≤ 20 ps | schematic, `loop` (ss and ff: the settling run's); tt from the `signoff sim` run of 2026-12-22 at `trtol=30`, after the CI run (2.05 ps there) |
| power, whole IP with phase buffers driving sampler pins | 0.55 mW | | | ≤ 12.5 mW at tt (stretch 9 mW) | schematic, `loop` whole deck |
| model against transistors, 100 ps reference step | 0.99 % | 1.05 % | 0.93 % | ≤ 20 % | model against schematic, `loop` (ss and ff: the settling run's); tt from the `signoff sim` run at `trtol=30` (0.70 % in the CI run) |
| lock from cold start, band search included | 3.32 µs | 3.42 µs | 3.28 µs | ≤ 10 µs | model, `model` |
| output range, low end (both temperature ends) | 2.82 GHz | 2.49 GHz | 3.02 GHz | ≤ 3.4 GHz | schematic, `osc` |
| output range, high end (both temperature ends) | 6.66 GHz | 5.22 GHz | 8.28 GHz | ≥ 4.6 GHz | schematic, `osc` |
| adjacent bands overlap (both temperature ends) | 6.95 % | 7.77 % | 5.59 % | ≥ 2 % | schematic, `osc` |
| phase spacing, worst of the mismatch run | not built | | | ≤ 4 ps | `phases` bench not built yet |
| reference spur | not built | | | ≤ −32 dBc | `spur` bench not built yet |
| integrated jitter, 10 kHz to 125 MHz | not built | | | ≤ 5 ps rms (stretch 4 ps) | the model's noise inputs are not built yet |
| logic bench around the model | 0 failures in 31 cases (2 listed misses) | | | 0 failures, ≥ 8 cases | model with the RTL, `logic` |
| logic reset test in Icarus | 0 unknown outputs | | | 0 | RTL, `reset` |
| logic through the stock OpenROAD flow | not built | | | no violation, slack ≥ 0 | flow script not built yet |

The osc figures are the worst of the two temperature ends at each process corner, from the CI run. The
project adds rows of its own for the design review's findings:

| project row | tt | ss | ff | limit | source, run |
|---|---|---|---|---|---|
| crossover at the model's lock points, with the trim the logic picks | 8.29 to 10.81 MHz | 8.33 to 10.37 MHz | 9.44 to 10.74 MHz | 7 to 14 MHz | model, `model` |
| phase margin at those points, half-period lag included | 54.3° | 54.5° | 52.9° | ≥ 50° | model, `model` |
| crossover over every band the search can choose, both temperature ends | 8.21 to 13.00 MHz | 7.86 to 10.13 MHz | 9.02 to 11.83 MHz | 7 to 14 MHz | schematic tables and the linear loop, `osc` |
| phase margin there | 52.7° | 54.5° | 52.4° | ≥ 50° | `osc` |
| least per-side reach from vmid, both temperature ends | 1.32 % | 0.80 % | 0.94 % | ≥ 0 % over the rule | schematic, `osc` |
| ring start after ring_start, latched state and supply ramp, codes 0 and 15 | 1 | 1 | 1 | 1 | schematic, `ring_start` |
| first phase error after the falling-edge release, worst of eight ring phases | 114.4 ps | 161.4 ps | 145.8 ps | ≤ 400 ps | schematic, `release` |
| mean of those eight errors | 5.0 ps | 52.0 ps | 36.4 ps | ≤ 125 ps | schematic, `release` |
| vctrl against vmid under preset, worst of 8 count windows | 0.10 mV | 1.51 mV | 0.036 mV | ≤ 5 mV | schematic, `preset` (`signoff sim` runs of 2026-12-22, after the CI run) |

Rows of the specification that are not met yet, and parts not built yet, are listed with their reasons in
`signoff/pending`, which CI prints.

### The whole transistor loop at ss and ff

In CI the ss and ff loop rows come from the specification's split run. The whole transistor deck was run
once at each of those corners in the loop bench's full mode (`LOOP_MODE=full`, which `make loop-full` sets),
on copies of that corner's characterisation tables, 2026-12-22; `make loop-full` itself was not run:

| corner | locked | static phase error | falling-edge offset | step against the model | lock time | power | simulated, wall |
|---|---|---|---|---|---|---|---|
| ss | 1 | 3.30 ps | −8.59 ps | 0.97 % | 124 ns | 0.43 mW | 439.6 ns, 34.9 min |
| ff | 1 | 0.45 ps | −2.97 ps | 1.32 % | 116 ns | 0.77 mW | 331.5 ns, 50.1 min |

### Ring range and speed

From the osc bench (CI run of 2026-12-22, and at tt 25 °C its single-condition run of the same day), every
band at the window ends and vmid, with sampler loads:

| condition | band 0 at the window top | band 15 at the window bottom | least band overlap | local Kvco at the lock points |
|---|---|---|---|---|
| tt, 25 °C | 7.57 GHz | 2.47 GHz | 8.53 % | 2.4 to 4.3 GHz/V over every corner and temperature end |
| ss, 125 °C | 5.22 GHz | 1.89 GHz | 7.77 % | |
| ss, −40 °C | 6.66 GHz | 2.49 GHz | 9.91 % | |
| ff, −40 °C | 10.69 GHz | 3.02 GHz | 8.19 % | |
| ff, 125 °C | 8.28 GHz | 2.33 GHz | 5.59 % | |

With every wire load doubled (cwire 0.3 fF) the least overlap is 8.64, 7.85 and 8.31 % at tt, ss 125 °C and
ff −40 °C, and band 0's top at ss 125 °C falls from 5.22 to 5.05 GHz (osc bench, CI run). At ss, 125 °C and
equal loads the fully skewed stage runs 47 to 48 % faster than a conventional inverter stage, and the
half-skewed stage of the first release 16 to 18 % (note *Ring: speed of the skewed stage*).

### Range crossings

Each block's shortest bench was run once at the crossings of the specification's ranges that the corner
table leaves out (`make crossings`, `signoff sim` runs of 2026-12-22, listed in full in `doc/crossings.md`).
Every row met its limit at every crossing, and only the jitter rows, whose model inputs are not built yet,
printed nothing. The closest figures:

| figure | ss, −40 °C | ff, 125 °C, 0.665 V | ss, R and C −15 % | ff, R and C +15 % | limit |
|---|---|---|---|---|---|
| least per-side reach over the rule | 0.80 % | 0.03 % (band 0, downward) | 0.85 % | 1.47 % | ≥ 0 % |
| least band overlap | 9.91 % | 4.88 % | 7.74 % | 8.23 % | ≥ 2 % |
| crossover at the model's lock points | 7.41 to 10.20 MHz | 8.92 to 13.43 MHz | 9.11 to 10.19 MHz | 11.07 to 12.52 MHz | 7 to 14 MHz |
| phase margin there | 54.4° | 52.5° | 52.9° | 50.9° | ≥ 50° |
| phase margin over every band the search can choose (osc) | 54.5° | 52.6° | 52.9° | 50.5° | ≥ 50° |
| vctrl against vmid under preset | 0.11 mV | 0.15 mV | 0.92 mV | 0.02 mV | ≤ 5 mV |
| first phase error after the release, worst and mean | 155.5, 46.1 ps | 111.8, 2.4 ps | 156.2, 46.9 ps | 143.3, 34.0 ps | ≤ 400, 125 ps |
| lock from cold start (model) | 3.33 µs | 3.29 µs | 3.31 µs | 3.36 µs | ≤ 10 µs |
| ring start (ring_start) | 1 | 1 | 1 | 1 | 1 |

At ff, 125 °C and 0.665 V the tuning window (0.20 V from each rail) is 70 mV narrower than at the ff
corner's own supply, so band 0 reaches 8.07 % below vmid where the rule asks 8.04 %. The search keeps no
band that fast at that condition. With R and C 15 % high the filter's zero and its pole move down while the
pump current falls only about 5 % (trim 11: 99.9 µA against 105 µA at the ff corner), so the crossover
rises to 12.8 MHz and the margin falls to 50.5°.

## Getting started

You need the machine's `signoff` command (the project's sign-off tool), ngspice 45, the ASAP7 kit under
`$PDK_ROOT`, Verilator, Icarus Verilog, CMake and a C++17 compiler; `make setup` installs the build tools that
are missing from Debian's packages. The last line that `signoff` prints is its verdict, and only
`SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means every failure is on the pending list.

Run the main job, the characterisation, the loop model and the whole transistor loop at the typical corner
(about 45 minutes on one core):

    make run

Run the tests (measurement, model and lint unit tests, then the whole sign-off over every corner with its
planted faults; the last whole run took 88 minutes on 8 cores, before the loop and preset benches were cut
to about 39 and 5 minutes a run; see `signoff/pending`):

    make test

Any bench can be run alone at one corner, for example `make bench B=ring_start CORNER=ss`. Longer runs are
make targets whose results are recorded below: `make loop-full CORNER=ss` (the whole transistor loop at ss or
ff), `make logic-tables` (the logic bench's oscillator tables from the characterisation at ss, tt and ff) and
`make model-bench` (CPU time of a 10 µs cold start of the model). `make crossings` runs each block's shortest
bench once at the crossings of the specification's ranges, two simulators at a time (about an hour), and writes
`doc/crossings.md`; it keeps each run under `build/crossings` and reruns only those that are missing, so
`make crossings-clean` starts it afresh.

## Blocks

| block | file | job |
|---|---|---|
| refbuf | `analog/refbuf.sp` | two inverters that square the reference |
| pfd | `analog/pfd.sp` | nine-NAND tri-state detector, one matched inverter on each input so rising edges are compared, delayed reset |
| cp | `analog/cp.sp` | current-steering pump, dummy branch held at vctrl, trim 60/70/85/100 µA, preset path to vmid |
| lpf | `analog/lpf.sp` | 3.6 kΩ and 18 pF in series, 1.125 pF across |
| bias | `analog/bias.sp` | beta multiplier with start-up, 20 µA to the pump, buffered vmid at 0.48·vdd |
| ring | `analog/ring.sp` | fully skewed ten-phase ring, NMOS footers on vctrl, 4-bit switched gate-load bank, ring_start switches |
| phbuf | `analog/phbuf.sp` | ten identical 4+4-fin phase buffers, divider tap on n0 and dummy taps on n1..n9 |
| div16 | `analog/div16.sp` | TSPC divide-by-16 with reset and a retimed output |
| logic | `rtl/*.sv` | sequencer, band search, lock detect, pump trim, registers, watchdogs and reference monitor |

`analog/pll.sp` wires the analog leaves. `beh/` holds a behavioural twin of each analog block with the same
ports, used to close the loop quickly while designing, and the phase-domain twin of ring and divider that the
split loop run uses at ss and ff; no twin is part of the product netlist.

## Ports

| port | direction | description |
|---|---|---|
| ref_in | in | reference, 212.5 to 287.5 MHz, rail to rail |
| rst_n | in | asynchronous reset of the logic, active low |
| reg_clk, reg_en, reg_we, reg_addr[3:0], reg_wdata[7:0] | in | register port on its own clock, 10 to 200 MHz |
| reg_rdata[7:0] | out | register read data, valid after the reg_clk edge that samples a read |
| ph0..ph9 | out | ten phases in time order, each driving a sampler clock pin |
| fdiv | out | reference-rate feedback clock |
| lock | out | the lock detector's verdict while both clocks are alive |
| vctrl | out | control voltage, for test |
| vdd, vss | supply | 0.7 V ±5 % |

Between the logic and the analog blocks run `bias_en`, `preset`, `pfd_en`, `div_rst`, `ring_start`,
`band[3:0]` and `trim[1:0]`. Band code 0 is the fastest band. Trim codes 00 to 11 give 60, 70, 85 and 100 µA;
10 is the reset code.

## Registers

A write takes place at a rising reg_clk edge with reg_en and reg_we high. A read is sampled at a rising edge
with reg_en high and reg_we low. The register port takes accesses from the third reg_clk edge after rst_n
rises, because each clock domain has its own reset synchroniser.

| address | name | access | content |
|---|---|---|---|
| 0x0 | CTRL | read/write, reset 0x10 | bit 0 enable (bias, search and lock); 1 auto-relock; 2 manual band; 3 manual trim; 5:4 reference range (0: below 237.5 MHz, 1: 237.5 to 262.5 MHz, 2: above) |
| 0x1 | BAND | read/write | write: manual band; read: band in use |
| 0x2 | TRIM | read/write | write: manual trim; read: trim in use |
| 0x3 | STATUS | read, write 1 to clear bit 1 | 0 locked, 1 lost lock (sticky), 2 search done, 3 search failed, 4 reference absent, 5 lock time-out, 6 fdiv absent, 7 busy |
| 0x4 | REFCNT_LO | read | reference cycles in 1024 reg_clk cycles, low byte; reading it latches the high byte |
| 0x5 | REFCNT_HI | read | the latched high byte |
| 0x6 | SEARCH_COUNT | read | fdiv edges in the last search window, saturating at 255 |
| 0x7 | RESTARTS | read | ring_start pulses after a stopped ring, saturating at 255 |
| 0xF | ID | read | 0x4E |

The trim in use is `TRIM_TABLE[reference range][band]` (`rtl/nsk_pkg.sv`) unless manual trim is set. Your
bring-up code sets the reference range from the reference count and the reg_clk frequency it knows.

## Benches

| bench | file | what it measures |
|---|---|---|
| osc | `benches/osc.sh` | ring, phase buffers, divider tap and sampler loads from a supply ramp: every band at the window ends and vmid, per-side reach, local gain, pump currents, and the linear loop over every band the search can choose |
| model | `benches/pll.sh model` | the corner's characterisation (`benches/characterise.sh`: vmid, preset path, bias settling, sampler pin charge, pump currents, detector and divider timing, f(band, vctrl)) and the model's cold starts and lock points |
| loop | `benches/pll.sh loop` | the same, then `benches/loop_runs.sh`: at tt the whole transistor deck from 500 ps through lock and a 100 ps reference step; at ss and ff the settling run with the ring and divider twin and ten cycles of every block from +150 ps |
| preset | `benches/preset.sh` | vctrl against vmid in the band search's count windows with preset high (design review R1) |
| ring_start | `benches/ring_start.sh` | ring start after ring_start, from the latched state and from a supply ramp, band codes 0 and 15 |
| release | `benches/release.sh` | first phase error after the falling-edge release, over eight ring phases |
| logic | `tb/logic.sh` | self-checking Verilator bench of the RTL around the loop model, on slow, typical and fast tables |
| reset | `tb/reset.sh` | unknown outputs of the RTL after reset, in Icarus |
| pfd_pulse, cp_dc, phbuf_load, div16_range | `benches/` | block characterisation, run with `make bench` |

The measurement tool `nskmeas` (`meas/`) reads ngspice waveforms and prints the benches' figures, and the
loop model `nskmodel` (`model/`) runs cold starts, lock points and step responses on a corner's tables. Each
has its own unit tests, which `make test` runs before the sign-off.

## Documents

Design notes, each a failure met on the way with its cause and fix, are in `notes/`. The design review and its
status are in `doc/design_review.rst` and `doc/review.md`. The runs at the crossings of the specification's
ranges are summarised in `doc/crossings.md`, which `make crossings` writes. The loop model is described in `model/README.md`
and the measurements in `meas/README.md`.
