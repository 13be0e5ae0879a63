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
 ref_in ─1k─▶ refbuf ─ref_clk─┬──▶ pfd ─up,dn─┬──▶ cp ──vctrl──┬──▶ ring (footers on vctrl, 4-bit load bank)
                              │     ▲   ▲      │     ▲ ibias    lpf       │ n0..n9        ▲ ring_start
                              │     │   │      ▼     │ preset, vmid       ▼
                              │     │   └─── pwin (window, cut)         phbuf ──▶ ph0..ph9 ─▶ samplers
                              │     │ pfd_en  ▲    │ wide                 │ divclk
                              │   fdiv ◀──────┼────┼────── div16 ◀───────┘
                              │     │         │    │         ▲ div_rst      bias ─ ibias, vmid
                              ▼     ▼         │    ▼         │
 reg port, rst_n ──────▶ logic (sequencer, band search, lock detect, gap detect, pump trim, registers, watchdogs)
                          ─▶ bias_en preset pfd_en hold_en div_rst ring_start band[3:0] trim[1:0] lock
```

## Results

Each figure below names its source (the transistor schematic or the loop model fed by the same corner's
transistor characterisation) and the run that made it. No layout exists: the specification's wire loads
stand in for extraction. The sign-off run is the clean-clone CI run of commit 1cb2a24 on 2026-12-23 (`make
test`, which ends in `signoff run`; 61.4 min on 8 cores, over CI's 60 minutes and listed as `ci-time`;
SIGNOFF OPEN with every open item listed, faults 4 of 4 caught), with the pulse-width window and the
holdover of design review R23 and R24 in the circuit, the logic and the model.

| row of the specification | tt | ss | ff | limit | source, run |
|---|---|---|---|---|---|
| lock reached and held from a preset band and 500 ps | 1 | 1 | 1 | 1 | schematic; tt whole deck, ss and ff split run (settling run with the ring and divider twin, then ten cycles of every block), `loop` (CI run of 1cb2a24) |
| static phase error, rising edges, matched devices, reset trim | 4.59 ps | 5.51 ps | 4.95 ps | ≤ 20 ps | schematic, `loop` (ss and ff: the settling run's; CI run of e49071a) |
| power, whole IP with phase buffers driving sampler pins | 0.56 mW | | | ≤ 12.5 mW at tt (stretch 9 mW) | schematic, `loop` whole deck (CI run of 1cb2a24) |
| ring and phase buffers' power at 4.0 GHz with sampler loads (printed, no limit) | 0.337 mW | 0.221 mW | 0.538 mW | none; architecture: ring ≤ 5 mW, phbuf ≤ 2.5 mW | schematic, `phases` (CI run of 1cb2a24) |
| model against transistors, 100 ps reference step | 1.49 % | 2.08 % | 0.72 % | ≤ 20 % | model against schematic, `loop` (ss and ff: the settling run's; CI run of e49071a) |
| lock from cold start, band search included | 3.32 µs | 3.42 µs | 3.28 µs | ≤ 10 µs | model, `model` (CI run of 1cb2a24) |
| output range, low end (both temperature ends) | 2.82 GHz | 2.49 GHz | 3.02 GHz | ≤ 3.4 GHz | schematic, `osc` (CI run of 1cb2a24) |
| output range, high end (both temperature ends) | 6.66 GHz | 5.22 GHz | 8.28 GHz | ≥ 4.6 GHz | schematic, `osc` (CI run of 1cb2a24) |
| adjacent bands overlap (both temperature ends) | 6.95 % | 7.77 % | 5.59 % | ≥ 2 % | schematic, `osc` (CI run of 1cb2a24) |
| phase spacing, worst of the mismatch run | 1.90 ps | 2.12 ps | 2.11 ps | ≤ 4 ps | schematic, 30 seeds of threshold mismatch at 4.0 GHz with sampler loads, `phases` (CI run of 1cb2a24; `doc/phases.md`) |
| reference spur | −87.9 dBc | −87.4 dBc | −92.4 dBc | ≤ −32 dBc | schematic: transistor refbuf, pfd, cp, lpf and bias in lock, with the ring's local gain measured in the same bench, `spur` (CI run of 1cb2a24) |
| integrated jitter, 10 kHz to 125 MHz | 1.76 ps | 2.81 ps | 1.20 ps | ≤ 5 ps rms (stretch 4 ps) | model: an estimate from the ring's simulated impulse sensitivity and `.noise` of the schematic's devices through the linear loop, worst lock point, the divider included; `model` (CI run of 1cb2a24) |
| logic bench around the model | 0 failures in 77 cases (no listed miss) | | | 0 failures, ≥ 8 cases | model with the RTL, `logic` (CI run of 1cb2a24) |
| logic reset test in Icarus | 0 unknown outputs | | | 0 | RTL, `reset` (CI run of 1cb2a24) |
| logic through the stock OpenROAD flow | not built | | | no violation, slack ≥ 0 | flow script not built yet |

The osc figures are the worst of the two temperature ends at each process corner, from the CI run. The
project adds rows of its own for the design review's findings:

| project row | tt | ss | ff | limit | source, run |
|---|---|---|---|---|---|
| static phase error, worst of 30 seeds of threshold mismatch at the lock point and the trim the logic picks | 6.96 ps | 7.22 ps | 6.39 ps | ≤ 20 ps | schematic refbuf, pfd (with pwin's input gates), cp and bias, `offset` (CI run of 1cb2a24; `doc/offset.md`) |
| crossover at the model's lock points, with the trim the logic picks | 8.18 to 10.67 MHz | 8.16 to 10.17 MHz | 9.35 to 10.64 MHz | 7 to 14 MHz | model, `model` (CI run of 1cb2a24) |
| phase margin at those points, half-period lag included | 54.4° | 54.8° | 52.9° | ≥ 50° | model, `model` (CI run of 1cb2a24) |
| crossover over every band the search can choose, both temperature ends | 8.13 to 12.73 MHz | 7.78 to 10.02 MHz | 8.93 to 11.62 MHz | 7 to 14 MHz | schematic tables and the linear loop, `osc` (CI run of 1cb2a24) |
| phase margin there | 52.96° | 54.68° | 52.48° | ≥ 50° | `osc` (CI run of 1cb2a24) |
| least per-side reach from vmid, both temperature ends | 1.32 % | 0.80 % | 0.94 % | ≥ 0 % over the rule | schematic, `osc` (CI run of 1cb2a24) |
| ring start after ring_start, latched state and supply ramp, codes 0 and 15 | 1 | 1 | 1 | 1 | schematic, `ring_start` (CI run of 1cb2a24) |
| first phase error after the falling-edge release, worst of eight ring phases | 114.4 ps | 161.4 ps | 145.8 ps | ≤ 400 ps | schematic, `release` (CI run of 1cb2a24) |
| mean of those eight errors | 5.0 ps | 52.0 ps | 36.4 ps | ≤ 125 ps | schematic, `release` (CI run of 1cb2a24) |
| vctrl against vmid under preset, worst of 8 count windows | 0.10 mV | 1.50 mV | 0.036 mV | ≤ 5 mV | schematic, `preset` (CI run of 1cb2a24) |
| pulse-width window less the widest pulse in lock (reset pulse + 20 ps + 100 ps), fdiv leading or lagging | 64.9 ps | 87.8 ps | 63.9 ps | ≥ 0 ps | schematic refbuf, pfd and pwin, `window` (CI run of 1cb2a24; `doc/window.md`) |
| cycles of a 0.1 % slip from the reset pulse to the wider window | 47.2 | 52.8 | 46.8 | ≤ 64 | schematic, `window` (CI run of 1cb2a24) |
| a lone DN pulse past the window cut at hold_en high, not at hold_en low | 1 | 1 | 1 | 1 | schematic, `window` (CI run of 1cb2a24) |
| vctrl's droop over 5 µs of holdover, pump held off, as a frequency at 4.5 GHz/V | 0.0025 % (0.023 mV) | 0.077 % (0.68 mV) | 0.0055 % (0.049 mV); 0.091 % (0.81 mV) at 125 °C | ≤ 1 % (≤ 8.9 mV) | schematic cp, lpf and bias, `hold` (CI run of 1cb2a24; ff 125 °C by `make hold-hot`, 2026-12-23; `doc/hold.md`) |

The static phase error row is judged with matched devices at the reset trim (10), which the transistor loop
runs keep; the project's offset row takes 30 seeds of threshold mismatch at the trim the logic picks for the
lock band at 250 MHz (tt 10, ss 01, ff 11), and so does the noise table behind the jitter row (design review
R26). The offset bench agrees with the closed loop: its worst, median and best seeds at ss, each run in the
spur bench's loop with the same mismatch, read −7.03, −1.84 and +0.03 ps on the bench and −7.10, −2.34 and
−0.59 ps in the loop (`make offset-loop CORNER=ss`, 2026-12-23, on the pump as it is now; `doc/offset.md`). In the loop runs (the tt whole deck and the ss and ff settling runs) the window starts where the model's
16-cycle window mean is within 4 ps of its end value (2 ps before the pulse-width window slowed the whole
deck), so the figure carries up to about 4 ps of the loop filter zero's tail, of the same sign as the loop's
own error: it read 2.75 ps at tt with the 2 ps bound in the CI run of 64301c1 and 4.59 ps with 4 ps (note
*Loop: the zero's tail in the window and in the step comparison*). The transistor loop decks hold hold_en
low, as the model's step comparison does, so the window's cut is judged by the `window` bench and, with the
logic, by the logic bench's ±100 ps steps in lock.

Rows of the specification that are not met yet, and parts not built yet, are listed with their reasons in
`signoff/pending`, which CI prints.

### The whole transistor loop at ss and ff

In CI the ss and ff loop rows come from the specification's split run. The whole transistor deck was run
once at each of those corners in the loop bench's full mode (`LOOP_MODE=full`, which `make loop-full` sets),
on copies of that corner's characterisation tables, 2026-12-22, on the pump and detector before the static
phase error fix of design review R25; `make loop-full` itself was not run, and has not been run since:

| corner | locked | static phase error | falling-edge offset | step against the model | lock time | power | simulated, wall |
|---|---|---|---|---|---|---|---|
| ss | 1 | 3.30 ps | −8.59 ps | 0.97 % | 124 ns | 0.43 mW | 439.6 ns, 34.9 min |
| ff | 1 | 0.45 ps | −2.97 ps | 1.32 % | 116 ns | 0.77 mW | 331.5 ns, 50.1 min |

### Reference spur

The spur bench (`benches/spur.sh`) finds the band that reaches 4.0 GHz nearest the middle of the control
window, measures the ring's local gain there with phase buffers and sampler loads at two control voltages
20 mV either side of lock, and closes transistor refbuf, pfd, cp, lpf and bias around a phase-domain twin
of ring and divider with that gain, using the trim the logic picks for the band at 250 MHz. After 16
reference cycles it takes vctrl's fundamental at 250 MHz over 8 whole cycles; the spur is the narrowband
FM sideband, Kvco·A / (2·f_ref). From the `signoff sim` runs of 2026-12-22, on the pump and detector
before the static phase error fix of design review R25 (after it: −88.55, −88.56 and −96.64 dBc at tt, ss
and ff, `signoff sim` runs of 2026-12-23; the results table gives the CI run's):

| corner | band | trim | local Kvco | lock vctrl | ripple fundamental | ripple peak to peak | spur | bench time |
|---|---|---|---|---|---|---|---|---|
| tt | 7 | 2 | 3.279 GHz/V | 0.3471 V | 6.07 µV | 0.34 mV | −88.0 dBc | 1.13 min |
| ss | 2 | 1 | 3.079 GHz/V | 0.3055 V | 8.82 µV | 0.25 mV | −85.3 dBc | 1.20 min |
| ff | 11 | 3 | 3.490 GHz/V | 0.3515 V | 2.62 µV | 0.33 mV | −94.7 dBc | 1.20 min |
| tt, wire loads doubled | 7 | 2 | 3.155 GHz/V | 0.3652 V | 11.4 µV | 0.44 mV | −82.8 dBc | 1.15 min |

The ripple is a dip of about 0.2 mV lasting some 80 ps at each active edge, while the pump's up and down
pulses overlap for the detector's reset pulse; the charge they move comes back within the same pulse, so the
fundamental is microvolts against the architecture's design budget of 2 mV peak. At that size the figure is
near the run's numerical floor: at the 10 ps step the twin's edges move by up to 0.3 ps from cycle to cycle
at ff. A 5 ps hand run of an ff deck read 2.40 µV and −95.5 dBc against 2.50 µV and −95.2 dBc at 10 ps, but
runs of the bench's earlier versions at ff with the passives 15 % high read −96.5 and −89.2 dBc, so a figure
under about −85 dBc says the spur is that small, not its last few decibels; the margin to the row is over 45
dB everywhere. The bench's chain reads a known disturbance: a 1 µA sink on vctrl added to a copy of the tt
deck gave 1.18 mV and −42.2 dBc, against about 1.1 mV from the pulse height Q/C2 and the filter's 3.8 ns
decay (hand run, 2026-12-22). The twin draws no current from vctrl; the ring's footer gates draw 3 to 7 nA
there at tt (gate tunnelling, the mean over single ring periods of a hand run of the gain pair), and 6 nA
added to a copy of the deck gave −85.5 dBc at tt.

At the range crossings (`signoff sim` runs of 2026-12-22) the spur is −87.3 dBc at ss and −40 °C, −90.3 dBc
at ff, 125 °C and 0.665 V, −83.5 dBc at ss with resistors and capacitors 15 % low, and −92.8 dBc at ff with
them 15 % high; those four runs took 1.22 to 1.75 min with two to four other ngspice runs on the machine.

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
ff −40 °C, and band 0's top at ss 125 °C falls from 5.22 to 5.05 GHz (osc bench, CI run); the worst phase
spacing is 1.91, 2.16 and 2.08 ps and the ring and phase buffers take 0.357, 0.241 and 0.557 mW at tt, ss
and ff (`phases`, `signoff sim` runs of 2026-12-22). `doc/wire_loads.md` reports where these changes come
from and what they leave for a drawn ring: it covers 4.6 GHz at ss, 125 °C only while it keeps 0.91 of its
schematic speed. At ss, 125 °C and equal loads the fully skewed stage runs 47 to 48 % faster than a conventional inverter stage, and the
half-skewed stage of the first release 16 to 18 % (note *Ring: speed of the skewed stage*).

### Oscillator phase noise

ngspice has no periodic noise analysis, so the free-running ring's phase noise is an estimate from
simulated sensitivities and device noise (`benches/noise_ring.sh`, run by the model bench at each corner
after the characterisation). At the band and control voltage of lock at 250 MHz, the ring with its phase
buffers, divider and sampler loads runs once with 20 charge kicks of 75 aC into n0, each at a different
phase of the cycle; each kick's phase shift comes from a least-squares fit of all ten nodes' edge times,
which gives the impulse sensitivity function (ISF). At 12 points of one unkicked cycle every ring node is
held at its voltage and `.noise` gives the noise current into n0 from 1 kHz to 1 GHz, its white part and
each device's flicker part. The white part is the cycle mean of h(t)²·S(t, f); the flicker part is, device
by device, the square of the cycle mean of h(t)·√S(t, f), so each device keeps its own modulation. Ten alike
nodes are summed. The model reads the result, `tables/noise_osc.csv`; the method and the figures' names are
in `meas/README.md` and the checks of kick size, a second node, settling and the number of bias points in
the note *Ring noise: checks of the kicks and the bias points*.

Free-running ring at the lock point, from the schematic (sign-off tool runs of the model bench,
`signoff sim ... model`, 2026-12-22):

| corner | lock band, vctrl | node capacitance | ISF rms, mean (normalised) | L(1 MHz) | thermal, flicker at 1 MHz | flicker corner |
|---|---|---|---|---|---|---|
| tt, 0.70 V, 25 °C | 7, 0.347 V | 9.30 fF | 0.267, −0.064 | −84.2 dBc/Hz | −85.0, −92.2 dBc/Hz | 190 kHz |
| ss, 0.665 V, 125 °C | 2, 0.306 V | 5.36 fF | 0.257, −0.059 | −80.4 dBc/Hz | −80.9, −90.3 dBc/Hz | 116 kHz |
| ff, 0.735 V, −40 °C | 11, 0.352 V | 14.90 fF | 0.266, −0.071 | −87.4 dBc/Hz | −88.5, −93.7 dBc/Hz | 303 kHz |

L is single-sideband, half the phase PSD; the 12 bias points and the kick size leave it uncertain by about
0.3 dB (the note above). The ISF is normalised by the node's charge swing, its cycle-mean
capacitance times vdd. The flicker part is set by the stage PMOS (two thirds at tt), then the always-on
footer and the latch NMOS. This is not the jitter: the loop suppresses the oscillator's noise inside its
bandwidth (below).
`make noise-plot` draws `doc/plots/ring_isf.png` and `doc/plots/osc_phase_noise.png` from the tables
recorded in `doc/plots/data/` (`make noise-record`), and `make noise-check` reruns the noise part in a copy
of a model run's folder for the checks of that note.

### Jitter

The jitter row is an estimate, never the jitter of a noiseless transient. The model bench measures the
loop's other sources at the lock point with `.noise` (`benches/noise_loop.sh`): the pump's current noise
into vctrl with up and dn both on, averaged over the reference period by the reset pulse's share of it, at
the trim the logic picks for the 250 MHz lock band (design review R26; the transistor loop runs keep the
reset trim, which the static phase error row names) and scaled to each lock point's pump current by the
square of the ratio; the bias block's share through the pump's mirrors; the filter resistor's noise
voltage; the timing noise of the reference buffer's and detector's active edges from `.noise` at their
switching points over the edges' slopes (an upper bound); and the timing noise of fdiv's rising edge from
ring node n0 through the divclk tap and div16, from `.noise` at each stage's switching point over its slope
and, at the retiming stage's output, which nothing opposes as it falls, the noise charge of its discharge,
folded by the reference's sampling like the detector's (an estimate). The model passes each source through its closed-loop transfer at every lock point
of the bench (212.5, 250 and 287.5 MHz and the mid-band references, with the trim the logic picks) and
integrates from 10 kHz to 125 MHz; the figures are the worst lock point's (`signoff sim ... model` runs of
2026-12-22 at commit 1f4edde, on the pump before the static phase error fix of design review R25; the
results table gives the CI run's jitter on the pump as it is now):

| corner | trim in the table | jitter | oscillator | pump | filter R1 | detector | divider | bias | worst lock point |
|---|---|---|---|---|---|---|---|---|---|
| tt | 10 (89.3 µA) | 1.76 ps | 1.67 ps | 0.32 ps | 0.43 ps | 0.15 ps | 0.14 ps | 0.01 ps | 271.9 MHz |
| ss | 01 (81.0 µA) | 2.81 ps | 2.71 ps | 0.39 ps | 0.48 ps | 0.27 ps | 0.25 ps | 0.04 ps | 242.6 MHz |
| ff | 11 (105.5 µA) | 1.22 ps | 1.08 ps | 0.37 ps | 0.39 ps | 0.12 ps | 0.10 ps | 0.00 ps | 212.5 MHz |

With the table at the reset trim, as before R26, the pump's part at ss was 0.52 ps and the jitter 2.82 ps.
The square law holds within ±18 % of each trim's own spectrum (hand run of the pump's `.noise` at all four
trims at tt, note *Loop noise: the pump's noise taken at the reset trim*).

The oscillator sets the jitter at every corner, most of it near the loop's crossover. At ss it is over the
architecture's oscillator share of 1.5 ps, inside the row's 5 ps and the stretch row's 4 ps. The pump's
flicker is averaged like its white noise, by the on-time fraction d (1.0 to 2.1 %), where d² would be exact,
so its low-frequency part is overstated.
`doc/plots/loop_phase_noise.png` shows the locked output's phase noise by source at ss (the 250 MHz lock
point, 2.685 ps, with the divider), from the recorded tables in `doc/plots/data/tables_ss/` (`make noise-plot`).

### Range crossings

Each block's shortest bench was run once at the crossings of the specification's ranges that the corner
table leaves out (`make crossings`, `signoff sim` runs of 2026-12-22, listed in full in `doc/crossings.md`),
on the pump and detector before the static phase error fix of design review R25; the crossings have not
been run again since that fix.
Every row met its limit at every crossing. The ring noise bench first found no operating point at ss, −40 °C
(note *Ring noise: the held ring's operating point failed at ss and −40 °C*); the model run there is the
one after that fix. The closest figures:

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
| integrated jitter (model, estimate) | 2.08 ps | 1.99 ps | 2.66 ps | 1.18 ps | ≤ 5 ps |
| phase spacing, worst of 30 seeds | 2.22 ps | 1.97 ps | 2.14 ps | 2.11 ps | ≤ 4 ps |
| reference spur | −87.3 dBc | −90.3 dBc | −83.5 dBc | −92.8 dBc | ≤ −32 dBc |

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
(about 50 minutes on one core; the loop bench took 48.6 min at tt in the CI run of 1cb2a24):

    make run

Run the tests (measurement, model and lint unit tests, then the whole sign-off over every corner with its
planted faults; 52 minutes on 8 cores and 194 core-minutes in its last clean-clone run, see below):

    make test

Any bench can be run alone at one corner, for example `make bench B=ring_start CORNER=ss` or
`make spur CORNER=tt AT=cwire=0.3e-15`. Longer runs are
make targets whose results are recorded below: `make loop-full CORNER=ss` (the whole transistor loop at ss or
ff), `make logic-tables` (the logic bench's oscillator tables from the characterisation at ss, tt and ff),
`make model-bench` (CPU time of a 10 µs cold start of the model) and `make phases-200` (200 seeds of the phase
spacing at ss in eight batches, recorded in `doc/phases.md`; `make -j2` runs two at once). `make crossings` runs each block's shortest
bench once at the crossings of the specification's ranges, two simulators at a time (about an hour), and writes
`doc/crossings.md`; it keeps each run under `build/crossings` and reruns only those that are missing, so
`make crossings-clean` starts it afresh.
`make offset-groups CORNER=ss` runs the offset bench once for each device group's mismatch alone, and `make
offset-loop CORNER=ss` runs the offset bench's worst, median and best seeds in the spur bench's closed loop;
both are recorded in `doc/offset.md`.

## Blocks

| block | file | job |
|---|---|---|
| refbuf | `analog/refbuf.sp` | two inverters that square the reference |
| pfd | `analog/pfd.sp` | nine-NAND tri-state detector, one matched inverter on each input so rising edges are compared, reset delayed through an RC stage whose spread over the corners is 1.58:1 (41 to 66 ps) |
| pwin | `analog/pwin.sp` | pulse-width window: a kit flip-flop reads each detector pulse one window (223 to 269 ps over the corners) after it starts and sends `wide` to the logic; with `hold_en` high a DN pulse past the window with no reference edge holds the detector reset until the next reference edge (design review R23, R24) |
| cp | `analog/cp.sp` | current-steering pump, dummy branch held at vctrl, trim 60/70/85/100 µA, preset path to vmid; sources, sinks, mirror and a 40 µA replica 320 nm long for matching (design review R25) |
| lpf | `analog/lpf.sp` | 3.6 kΩ and 18 pF in series, 1.125 pF across |
| bias | `analog/bias.sp` | beta multiplier with start-up, 20 µA to the pump, buffered vmid at 0.48·vdd |
| ring | `analog/ring.sp` | fully skewed ten-phase ring, NMOS footers on vctrl, 4-bit switched gate-load bank, ring_start switches |
| phbuf | `analog/phbuf.sp` | ten identical 4+4-fin phase buffers, divider tap on n0 and dummy taps on n1..n9 |
| div16 | `analog/div16.sp` | TSPC divide-by-16 with reset and a retimed output |
| logic | `rtl/*.sv` | sequencer, band search, lock detect (slip count and a run of narrow pulses), pump trim, registers, watchdogs, reference monitor, and the fdiv-domain gap detector with the re-arm in holdover |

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
| lock | out | the lock detector's verdict while both clocks are alive; falls within four reference periods of a reference gap |
| vctrl | out | control voltage, for test |
| vdd, vss | supply | 0.7 V ±5 % |

Between the logic and the analog blocks run `bias_en`, `preset`, `pfd_en`, `hold_en`, `div_rst`,
`ring_start`, `band[3:0]` and `trim[1:0]`, and back from the window `wide`. Band code 0 is the fastest band. Trim codes 00 to 11 give 60, 70, 85 and 100 µA;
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
| 0x8 | EVENTS | read, write 1 to clear bit 0 | 0 ref_gap: a reference gap was taken while locked (sticky; a new gap wins over the clear) |
| 0xF | ID | read | 0x4E |

The trim in use is `TRIM_TABLE[reference range][band]` (`rtl/nsk_pkg.sv`) unless manual trim is set. Your
bring-up code sets the reference range from the reference count and the reg_clk frequency it knows.

## Benches

| bench | file | what it measures |
|---|---|---|
| osc | `benches/osc.sh` | ring, phase buffers, divider tap and sampler loads from a supply ramp: every band at the window ends and vmid, per-side reach, local gain, pump currents, and the linear loop over every band the search can choose |
| model | `benches/pll.sh model` | the corner's characterisation (`benches/characterise.sh`: vmid, preset path, bias settling, sampler pin charge, pump currents, detector and divider timing, f(band, vctrl)), the oscillator's phase noise at the lock point (`benches/noise_ring.sh`: impulse sensitivity from charge kicks, `.noise` at the cycle's bias points, `noise_osc.csv`), the loop's noise sources in lock (`benches/noise_loop.sh`: pump, bias, filter resistor and detector, `noise_loop.csv`) and the model's cold starts and lock points |
| loop | `benches/pll.sh loop` | the same, then `benches/loop_runs.sh`: at tt the whole transistor deck from 500 ps through lock and a 100 ps reference step; at ss and ff the settling run with the ring and divider twin and ten cycles of every block from +150 ps |
| preset | `benches/preset.sh` | vctrl against vmid in the band search's count windows with preset high (design review R1) |
| ring_start | `benches/ring_start.sh` | ring start after ring_start, from the latched state and from a supply ramp, band codes 0 and 15 |
| release | `benches/release.sh` | first phase error after the falling-edge release, over eight ring phases |
| offset | `benches/offset.sh` | lock band, vctrl and trim as in spur (`benches/lock_band.sh`); refbuf, pfd, cp and bias with vctrl held at the lock voltage; net charge over three reference cycles at three fb offsets, 30 seeds of threshold mismatch on every FinFET, each from its operating point: the static phase error each seed's charge sets (design review R25; `doc/offset.md`) |
| window | `benches/window.sh` (deck in `benches/window_deck.sh`) | refbuf, pfd and pwin with the pump's switch gates as loads: the window's threshold with fdiv lagging and leading, the reset pulse, the margin over the widest pulse in lock and the cycles a 0.1 % slip takes to cross it, and the cut at hold_en high and low (design review R23, R24; `doc/window.md`) |
| hold | `benches/hold.sh` | cp, lpf and bias with the pump held off as the window's cut leaves it, preset low: vctrl's droop over 5 µs from 0.20 V, vmid and vdd − 0.20 V at trims 01, 10 and 11, each from its own operating point (design review R23; `doc/hold.md`, where `make hold-hot` records ff at 125 °C) |
| spur | `benches/spur.sh` | band nearest the window's middle at 4.0 GHz, the ring's local gain there, then transistor refbuf, pfd, cp, lpf and bias in lock around a twin of that gain: vctrl's ripple at 250 MHz and the reference spur |
| phases | `benches/phases.sh` | ring, phase buffers, div16 on the tap and kit sampler flip-flops at 4.0 GHz: band and vctrl found at the corner, the no-mismatch spacings and ring power, then 30 seeds of threshold mismatch on every FinFET, spacing at the buffer outputs and at the ring nodes (design review R7, R14; `doc/phases.md`) |
| logic | `tb/logic.sh` | self-checking Verilator bench of the RTL around the loop model, on slow, typical and fast tables |
| reset | `tb/reset.sh` | unknown outputs of the RTL after reset, in Icarus |
| pfd_pulse, cp_dc, phbuf_load, div16_range | `benches/` | block characterisation, run with `make bench` |
| offset_loop | `benches/spur.sh` | the spur bench's closed loop with one seed's threshold mismatch, run by `make offset-loop` |

CI prints each bench's time and the sum (`scripts/signoff-run.sh`). The clean-clone CI run of commit 1cb2a24
(2026-12-23, nothing else running on the machine) took 61.4 min on 8 cores from start to end, of which
`signoff run` 59.9 min (rows 48.6 min, set by the tt loop bench, then the four faults 11.2 min), and 224.6
core-minutes: within the 250 core-minutes but over the 60 minutes, so `ci-time` is on the pending list. The
pulse-width window's kit flip-flop made the tt whole deck slower (35.5 min for 359.6 ns in the run of
e49071a, 43.2 min in the run of 64301c1 with the window as it is now, 42.8 min for 327.6 ns in this run with
the looser tail bound, on a machine busier at the start because every osc condition ran); note *pwin: the
window's cost in the loop decks*. The faults run side by side, two corners of each at a time, so the model
bench's fault (two rounds of about 6 min) sets their time. Shares of this run, of the run of e49071a (52.0
min, 193.5 core-minutes) and the plan:

| bench | tt | ss | ff | run of e49071a | planned |
|---|---|---|---|---|---|
| loop | 48.6 min (whole deck 42.8) | 16.0 min | 20.4 min | 39.9, 11.4, 14.2 | 45, 15, 15 |
| model (with the noise benches) | 6.1 min | 5.8 min | 6.5 min | 4.8, 4.6, 5.0 | 5 |
| osc, three conditions a corner | 9.5 min | 9.0 min | 10.2 min | 9.0, 9.0, 10.3 | 4 a condition |
| phases, two conditions a corner | 8.7 min | 7.9 min | 8.9 min | 8.3, 7.7, 8.8 | 5 a condition |
| offset | 2.3 min | 2.0 min | 2.3 min | 2.0, 1.9, 2.1 | 2 |
| spur | 2.2 min | 2.2 min | 2.3 min | 0.9, 0.9, 1.0 | 2 |
| window (new) | 0.5 min | 0.4 min | 0.6 min | | 1 |
| hold (new) | 0.1 min | 0.1 min | 0.2 min | | 1 |
| preset | 2.4 min | 2.5 min | 2.9 min | 2.8, 2.5, 2.7 | 3 |
| ring_start | 2.9 min | 2.7 min | 3.0 min | 3.2, 3.3, 3.6 | 8 |
| release | 2.8 min | 2.7 min | 2.8 min | 2.6, 2.8, 2.8 | 2 |
| logic, reset | 0.5 min | | | 0.6 | 3, 1 |
| fault: pump diode fins, `model` rerun | 5.8 min | 5.6 min | 5.6 min | 5.8, 5.5, 5.2 | 5 |
| fault: preset steering, `preset` rerun | 2.6 min | 2.5 min | 2.9 min | 2.8, 2.8, 2.6 | 3 |
| fault: lock window, `logic` rerun | 0.6 min | | | 0.5 | 3 |
| fault: window clocked undelayed, `window` rerun (new) | 0.2 min | 0.2 min | 0.3 min | | 1 |

Preset, ring_start and release ran each transient twice before: in batch mode ngspice runs a deck's `.tran`
again after a `.control` block that does not end in `quit` (note *Benches: batch ngspice ran each transient twice*).
Release still runs over its planned 2 minutes a corner.

The measurement tool `nskmeas` (`meas/`) reads ngspice waveforms and prints the benches' figures, and the
loop model `nskmodel` (`model/`) runs cold starts, lock points and step responses on a corner's tables. Each
has its own unit tests, which `make test` runs before the sign-off.

## Documents

Design notes, each a failure met on the way with its cause and fix, are in `notes/`. The design review and its
status are in `doc/design_review.rst` and `doc/review.md`. Phase spacing and its 200-seed run are in
`doc/phases.md`, the study of doubled wire loads in `doc/wire_loads.md`, and the runs at the crossings of the
specification's ranges in `doc/crossings.md`, which `make crossings` writes. The loop model is described in `model/README.md`
and the measurements in `meas/README.md`.
