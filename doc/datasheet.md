# namskewring datasheet

namskewring is an integer-N charge-pump PLL for the oversampling receiver of a serial link on ASAP7. It
multiplies a 250 MHz reference by 16 to 4.0 GHz and gives the sampler bank ten phases 25 ps apart, from a
pseudo-differential five-stage skewed-delay ring. Its logic starts the ring, searches the band, picks the pump
current, detects lock, watches both clocks and holds the output through a short reference gap. This release is
a pre-layout design on the predictive ASAP7 FinFET models: every analog figure comes from the transistor
schematic in ngspice 45 with the specification's wire loads, or from the loop model fed by that schematic's
characterisation at the same corner, and each table says which.

## Operating conditions

| parameter | minimum | typical | maximum | unit |
|---|---|---|---|---|
| supply vdd | 0.665 | 0.70 | 0.735 | V |
| junction temperature | −40 | 25 | 125 | °C |
| reference frequency at ref_in | 212.5 | 250 | 287.5 | MHz |
| output frequency (16 × reference) | 3.4 | 4.0 | 4.6 | GHz |
| register clock reg_clk | 10 | | 200 | MHz |
| load on each phase output | | one kit flip-flop's clock pin (DFFHQNx1) | | |

The three corners that every row is judged at are tt (0.70 V, 25 °C), ss (0.665 V, 125 °C) and ff (0.735 V,
−40 °C), with the ideal resistors and capacitors 15 % high at ss and 15 % low at ff. The oscillator rows are
judged at both temperature ends of each process corner. The reference is driven rail to rail through 1 kΩ with
20 ps edges in every bench.

## Ports

| port | direction | description |
|---|---|---|
| ref_in | in | reference, 212.5 to 287.5 MHz, rail to rail |
| rst_n | in | asynchronous reset of the logic, active low |
| reg_clk, reg_en, reg_we, reg_addr[3:0], reg_wdata[7:0] | in | register port on its own clock, 10 to 200 MHz |
| reg_rdata[7:0] | out | register read data, valid after the reg_clk edge that samples a read |
| ph0..ph9 | out | ten phases in time order, each driving a sampler clock pin |
| fdiv | out | reference-rate feedback clock; it also feeds the detector, and a load on it moves the static phase error (fdiv leading): the figures hold with the detector and its wire alone on fdiv, so drive every other load through a buffer, the logic's clock input included |
| lock | out | the lock detector's verdict while both clocks are alive; falls within four reference periods of a reference gap |
| rot_step[1:0] | in | the receiver's tracking loop to the phase rotator, synchronous to fdiv and sampled on its rising edge: 00 and 11 hold, 01 one step later, 10 one step earlier |
| vctrl | out | control voltage, for test |
| vdd, vss | supply | 0.7 V ±5 % |

Between the logic and the analog blocks run `bias_en`, `preset`, `pfd_en`, `hold_en`, `div_rst`,
`ring_start`, `band[3:0]` and `trim[1:0]`, and back from the window `wide`; to the phase rotator run its word
`rot_w[15:0]` and its selects `rot_sa[4:0]` and `rot_sb[4:0]`. Band code 0 is the fastest band. Trim codes 00 to 11 give 60, 70, 85 and 100 µA;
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
| 0x9 | ROT_CTRL | read/write, reset 0x00 | bit 0 manual: the rotator walks to ROT_CODE's target and rot_step is ignored |
| 0xA | ROT_CODE | read/write, reset 0x00 | read: the rotator's code, 0 to 159; write: the manual walk's target, 0 to 159 (a value above 159 is not taken) |
| 0xF | ID | read | 0x4E |

The phase rotator's code c (0 to 159) sets each rotated output c × 1.5625 ps after its phase; 160 codes are
one output period. It lives in the fdiv domain (`rtl/nsk_rot.sv`) and moves at most one step an fdiv cycle:
by rot_step, or in manual mode one step a cycle toward ROT_CODE's target, the shorter way round (at half a
turn, 80 codes, it goes up). On each rising fdiv edge the code takes its next value and each side of the
rotator with no leg on takes the select of the new code; on the falling edge after it the word takes the new
code's legs, so a select changes only on a side with no leg on and one leg changes an update. Reset gives
code 0, every leg on side A and both selects on their first phase; a stopped fdiv holds the code, the word and
the selects. In a reference gap fdiv runs on with the ring until the re-arm's divider reset stops it, so
rot_step is followed through the gap and the code held while fdiv is stopped. ROT_CODE reads the code through
a Gray code that is cyclic over the 160 codes, so a read taken while the code moves is a code it had a few
reg_clk cycles before; ROT_CTRL and the target reach the fdiv domain on the third fdiv edge after their write,
and the rotator acts on them from the fourth. Write the target before setting ROT_CTRL.manual, or the walk
heads for the last target first.

The trim in use is `TRIM_TABLE[reference range][band]` (`rtl/nsk_pkg.sv`) unless manual trim is set. The
bring-up code (`sw/`, described in the README) sets the reference range from the reference count and the
reg_clk frequency it is given.


## Performance

Each row is a row of the specification or one the project adds for the design review's findings. The
minimum and maximum are over every condition the row is judged at (three corners, and both temperature ends
or doubled wire loads where the row names them); the typical column is the tt corner's. "Model" means the
event-driven loop model with the RTL inside, fed by that corner's transistor characterisation; "schematic"
means the transistor netlist in ngspice.

<!-- generated by make datasheet: performance -->
Generated by `make datasheet` from the figures of the release run of 23853cd (signoff run --release on a clean clone, SIGNOFF PASS), 2026-12-23.

| row | minimum | typical (tt) | maximum | limit | met | source |
|---|---|---|---|---|---|---|
| 1 when the whole transistor loop, started from a preset band and a 500 ps phase error, reaches lock and holds it | 1 (tt) | 1 | 1 (tt) | ≥ 1 | yes | schematic: the whole transistor deck at tt, the split run at ss and ff |
| 1 when the whole transistor loop at tt, started from a preset band and a 500 ps phase error, reaches lock and holds it | 1 (tt) | 1 | 1 (tt) | ≥ 1 | yes | schematic, the whole transistor deck |
| magnitude of the mean feedback-to-reference edge offset at the detector inputs in lock, pump trim at reset | 4.59 ps (tt) | 4.59 ps | 5.52 ps (ss) | ≤ 20 ps | yes | schematic: the whole transistor deck at tt, the split run at ss and ff |
| largest difference between model and transistors in the response to a 100 ps reference phase step, as a share of the step | 0.733 % (ff) | 1.49 % | 2.07 % (ss) | ≤ 20 % | yes | model against the schematic's loop runs |
| supply power of the locked loop at 4.0 GHz with the phase buffers driving sampler loads | 0.562 mW (tt) | 0.562 mW | 0.562 mW (tt) | ≤ 12.5 mW | yes | schematic, the whole transistor deck |
| violations left after detailed routing of the logic in the kit's stock OpenROAD flow | 0 (tt) | 0 | 0 (tt) | ≤ 0 | yes | routed logic, stock OpenROAD flow |
| worst setup slack of the routed logic over the slow and fast corners, with a 5 % derate | 285.8 ps (tt) | 285.8 ps | 285.8 ps (tt) | ≥ 0 ps | yes | routed logic, stock OpenROAD flow |
| worst hold slack of the routed logic over the slow and fast corners, with a 5 % derate | 22.90 ps (tt) | 22.90 ps | 22.90 ps (tt) | ≥ 0 ps | yes | routed logic, stock OpenROAD flow |
| rms jitter integrated from 10 kHz to 125 MHz, from the impulse sensitivity function and .noise | 1.2 ps (ff) | 1.76 ps | 2.81 ps (ss) | ≤ 5 ps | yes | model, fed by the schematic's characterisation at the corner |
| from reset release to lock, band search included | 3.3 µs (ff) | 3.33 µs | 3.43 µs (ss) | ≤ 10 µs | yes | model, fed by the schematic's characterisation at the corner |
| worst deviation of an adjacent-phase spacing from a tenth of the period, over every seed of the mismatch run, ring at 4.0 GHz, sampler loads, no trim | 1.9 ps (tt) | 1.9 ps | 2.12 ps (ss) | ≤ 4 ps | yes | schematic |
| reference spur | −92.36 dBc (ff) | −87.91 dBc | −87.39 dBc (ss) | ≤ −32 dBc | yes | schematic |
| lowest frequency of the slowest band over the control window | 1.89 GHz (ss, 125 °C) | 2.82 GHz (−40 °C), 2.15 GHz (125 °C) | 3.02 GHz (ff, −40 °C) | ≤ 3.4 GHz | yes | schematic |
| highest frequency of the fastest band over the control window | 5.22 GHz (ss, 125 °C) | 8.59 GHz (−40 °C), 6.66 GHz (125 °C) | 10.69 GHz (ff, −40 °C) | ≥ 4.6 GHz | yes | schematic |
| least overlap of two adjacent bands over the control window, as a share of the lower band's top | 5.59 % (ff, 125 °C) | 9.39 % (−40 °C), 6.95 % (125 °C) | 9.91 % (ss, −40 °C) | ≥ 2 % | yes | schematic |
| jitter stretch | 1.2 ps (ff) | 1.76 ps | 2.81 ps (ss) | ≤ 4 ps (stretch) | yes | model, fed by the schematic's characterisation at the corner |
| power stretch | 0.562 mW (tt) | 0.562 mW | 0.562 mW (tt) | ≤ 9 mW (stretch) | yes | schematic, the whole transistor deck |
| overlap wire2x | 7.85 % (ss, wires doubled) | 8.64 % (wires doubled) | 8.64 % (tt, wires doubled) | ≥ 2 % (stretch) | yes | schematic |
| spacing wire2x | 1.91 ps (tt, wires doubled) | 1.91 ps (wires doubled) | 2.16 ps (ss, wires doubled) | ≤ 4 ps (stretch) | yes | schematic |
| ring and phase buffers at 4.0 GHz with sampler loads, the baseline of power_wire2x | 0.221 mW (ss) | 0.337 mW | 0.538 mW (ff) | none (printed) | printed | schematic |
| power wire2x | 0.241 mW (ss, wires doubled) | 0.357 mW (wires doubled) | 0.557 mW (ff, wires doubled) | none (printed) | printed | schematic |
| failed checks of the self-checking logic bench that closes its loops around the model, a case where calibration can't succeed among them | 0 (tt) | 0 | 0 (tt) | ≤ 0 | yes | RTL around the model |
| cases run by the logic bench: cold start at both reference ends, calibration that can't succeed, a slipping loop, a stopped reference, loss of lock and relock, pump trim, register access | 83 (tt) | 83 | 83 (tt) | ≥ 8 | yes | RTL around the model |
| outputs of the logic that are unknown or floating after reset in the Icarus reset test | 0 (tt) | 0 | 0 (tt) | ≤ 0 | yes | RTL in Icarus |
| 1 when the ring runs with its ten phases in order after ring_start is released, from the latched state and from a supply ramp, at band codes 0 and 15 | 1 (tt) | 1 | 1 (tt) | ≥ 1 | yes | schematic |
| largest \|vctrl - vmid\| in the search's count windows with preset high, the detector held, fb static or 8 % and 40 % off, C1 started at either rail | 0.036 mV (ff) | 0.102 mV | 1.5 mV (ss) | ≤ 5 mV | yes | schematic |
| worst first phase error at the detector after the falling-edge release, over eight ring phases spanning one period | 114.4 ps (tt) | 114.4 ps | 161.4 ps (ss) | ≤ 400 ps | yes | schematic |
| magnitude of the mean first phase error over the eight ring phases, within half an oscillator period at 4.0 GHz | 5.02 ps (tt) | 5.02 ps | 52.05 ps (ss) | ≤ 125 ps | yes | schematic |
| lowest open-loop crossover of the model's lock points (212.5, 250 and 287.5 MHz and the mid-band references) with the trim the logic picks | 8.16 MHz (ss) | 8.18 MHz | 9.36 MHz (ff) | ≥ 7 MHz | yes | model, fed by the schematic's characterisation at the corner |
| highest open-loop crossover of the model's lock points with the trim the logic picks | 10.18 MHz (ss) | 10.67 MHz | 10.67 MHz (tt) | ≤ 14 MHz | yes | model, fed by the schematic's characterisation at the corner |
| least phase margin of the model's lock points, the detector's half-period lag included | 52.91 ° (ff) | 54.41 ° | 54.80 ° (ss) | ≥ 50 ° | yes | model, fed by the schematic's characterisation at the corner |
| least per-side reach from vmid over every band (design review R2): each side at least half the vmid step to the neighbour on that side plus 0.8 % and 1 % | 0.801 % (ss, −40 °C) | 1.32 % (−40 °C), 1.4 % (125 °C) | 1.41 % (ff, −40 °C) | ≥ 0 % | yes | schematic |
| lowest crossover over every band the search can choose for 212.5 to 287.5 MHz, from the osc bench's tables, with the trim the logic picks and the corner's pump current | 7.78 MHz (ss, −40 °C) | 8.13 MHz (−40 °C), 11.06 MHz (125 °C) | 11.06 MHz (tt, 125 °C) | ≥ 7 MHz | yes | schematic |
| highest crossover over every band the search can choose, from the osc bench's tables | 9.92 MHz (ss, 125 °C) | 9.99 MHz (−40 °C), 12.73 MHz (125 °C) | 12.73 MHz (tt, 125 °C) | ≤ 14 MHz | yes | schematic |
| least phase margin over every band the search can choose, from the osc bench's tables, the detector's half-period lag included | 52.48 ° (ff, 125 °C) | 55.20 ° (−40 °C), 52.96 ° (125 °C) | 55.20 ° (tt, −40 °C) | ≥ 50 ° | yes | schematic |
| worst static phase error at the detector inputs over 30 seeds of threshold mismatch on reference buffer, detector, pump and bias, each from its operating point: the fb offset at zero net charge a reference cycle, vctrl held at the 4.0 GHz lock voltage, trim as the logic picks it at 250 MHz | 6.39 ps (ff) | 6.96 ps | 7.22 ps (ss) | ≤ 20 ps | yes | schematic |
| least pulse-width window (fdiv leading or lagging) less the widest pulse in lock, the corner's reset pulse + 20 ps static phase error + 100 ps reference step (design review R24) | 63.86 ps (ff) | 64.89 ps | 87.83 ps (ss) | ≥ 0 ps | yes | schematic |
| reference cycles a 0.1 % slip at 250 MHz (4 ps a cycle) takes to widen the pulse from the reset pulse to the widest window, at most 64, so that a slip sweeping the error through the whole window, fdiv lagging then leading (twice this), stays under the logic's run of 160 narrow pulses (design review R24); 1000 when a sweep finds no threshold | 46.76 (ff) | 47.15 | 52.83 (ss) | ≤ 64 | yes | schematic |
| 1 when a DN pulse that outlasts the window with no reference edge holds the detector reset (no UP pulse, DN ended early) at hold high, is not cut at hold low, and a DN pulse within the window is not cut (design review R23) | 1 (tt) | 1 | 1 (tt) | ≥ 1 | yes | schematic |
| vctrl's droop over 5 µs of holdover with the pump held off, as a frequency at the plan's highest Kvco (4.5 GHz/V): the worst of the window's ends and vmid at the three trims the logic picks | 0.0025 % (tt) | 0.0025 % | 0.077 % (ss) | ≤ 1 % | yes | schematic |
| largest \|vctrl(5 µs) - vctrl(0)\| of the hold bench's starts and trims; 8.9 mV is 1 % of 4.0 GHz at 4.5 GHz/V | 0.023 mV (tt) | 0.023 mV | 0.682 mV (ss) | ≤ 8.9 mV | yes | schematic |
<!-- end of generated table -->

The cold lock row is the time from reset release to the phase error's last entry under 25 ps, the loop's own
lock. The `lock` output rises later, once the lock detector has seen two whole 256-cycle windows with the
slip count within ±1 and a run of 160 narrow detector pulses. The model bench prints both: the phase is
within 25 ps after 3.33, 3.43 and 3.30 µs and `lock` is high after 5.65 µs at tt, ss and ff, the worst of
the bench's references in each case (`signoff sim ... model`, 2026-12-23).

The static phase error row is judged with matched devices at the reset trim (10), which the transistor loop
runs keep. In every loop and offset bench fdiv carries the detector's input and its wire and nothing else; a
further load slows fdiv's edge at the detector and the loop settles with fdiv leading, so the row's figures
are for that load alone, and every other load on fdiv, the logic's clock input included, is driven through a
buffer. The project's offset row takes 30 seeds of threshold mismatch at the trim the logic picks for the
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


## Plots

`make plots` draws these from the data that `make plots-record` copied from a sign-off run into
`doc/plots/data/` (its `SOURCE` names the run); `make flow-plot` draws the logic's layout from a flow run.

![Tuning curves](plots/tuning_curves.png)

The 16 bands over the control window at tt (the model bench's characterisation), ss at 125 °C and ff at
−40 °C (the osc bench), the two ends of the range. The shaded strip is 3.4 to 4.6 GHz.

![Lock transient](plots/lock_transient.png)

Left: the whole transistor loop at tt from a preset band and a 500 ps phase error, with a 100 ps reference
step after it, against the model's run of the same start and step. Right: the model's cold start at tt
through the register port, with the band search.

![Phase noise by source](plots/loop_phase_noise.png)

The locked output's phase noise by source at tt and at the corner with the highest jitter in the recorded run.

![Doubled wire loads](plots/wire_loads.png)

Every wire load doubled against the specification's, at the range's two ends.

![Ring ISF](plots/ring_isf.png) ![Free-running phase noise](plots/osc_phase_noise.png)

![Logic layout](plots/logic_layout.png)

The routed logic with the phase rotator's logic inside (4238 cells, 561.65 µm² of cells, die 37.3 µm square),
metals M1 to M7, drawn by `make flow-plot` from the final GDS of the flow bench's run of 2026-12-24
(`signoff sim ... flow --corner tt`: setup slack 42.1 ps, hold slack 18.4 ps, no route violations; the page
*The logic's flow* has its constraints and figures). The performance table above is from the release run
of 23853cd, before the rotator.

## Ring supply regulator (not in the loop yet)

`analog/vreg.sp` (design 5) makes a local rail for the ring at 0.85·vdd. Its reference is a divider of vdd that
is low-passed at 20 kHz and shorted while `ring_start` is high, so the rail is settled when the band search
starts. An NMOS pair compares vring itself with the reference (unity feedback, no divider to multiply its
noise), and its PMOS mirror from vdd drives the gate of a 1200-fin rvt pass device, which therefore follows
vdd. The rail is decoupled by 27 pF (tt) of MOS capacitance. It adds 0.54 mW at tt. The ring still runs from
vdd in this release: the 30 nm stages that reach `range_high` on this rail (its floor at ss 125 °C is 0.537 V,
`make ring-push`) need the loop filter and trim table sized again, and the phase buffers' input stages must
move onto vring (`signoff/pending`). `make vreg-char` runs it carrying the ring as built, into a resistor that
draws the ring's own current for the small-signal part (`signoff sim ... vreg_char`, 2026-12-25):

| corner | vring | dip at ring start | vdd to vring at 5 MHz | noise at 10 MHz |
|---|---|---|---|---|
| tt | 0.597 V | 2.0 mV | −49.7 dB | 3.2 nV/√Hz |
| ss | 0.571 V | 2.0 mV | −41.3 dB | 4.5 nV/√Hz |
| ff | 0.626 V | 2.0 mV | −44.2 dB | 2.4 nV/√Hz |

Into a load that draws the 30 nm ring's current with its dynamic resistance (scratch runs of 2026-12-25, note
*Regulator: four designs against the supply row*) the same regulator passes −37.7, −36.3 and −33.5 dB at
5 MHz, with a margin of 51, 65 and 49°.

## The phase rotator

`analog/rot.sp` moves all ten phases together for the receiver's tracking loop: code c (0 to 159) sets each
output pr(j) c × 1.5625 ps after ph(j) plus the rotator's own delay (56.6 ps at tt in the rot bench), and 160
codes are one period, so the code wraps without end in either direction. Each of its ten identical cells
mixes a phase of its own parity (side A) and one of the other (side B), chosen by one-hot selects that all
cells share. Each side's mux is five tri-state inverters onto one node, so a phase line carries only gates
whatever the selects; an inverter after it drives a ramp driver (24 fF, ramps long enough that A's and B's
overlap across the 25 ps between them), and sixteen unit legs, one for each bit of the thermometer word, join
one driver or the other to the mixing node through equal resistors, so the node's time constant and slope are
the same at every code. One 16-fin inverter reads the mixing node and drives the sampler's clock pin. The
stages on the rising output edge's path (the samplers' edge) are slvt, for mismatch (below). The logic
(`rtl/nsk_rot.sv`, section *The phase rotator's logic*) changes a select only on a side with no leg on and
one leg an update, the selects on fdiv's rising edge and the word on its falling edge; an idle side's select
changes only on an update that moves the code, and from any state (an upset) the selects are the code's own
after one update. rot_step passes two flip-flops in the fdiv domain, so a step moves the code on the third
rising fdiv edge after rot_step changes, 8 to 12 ns at 250 MHz, two cycles more than without them. The code holds wherever
fdiv stops (the divider reset of a gap's re-arm, a dead ring, standby); through a reference gap's holdover
fdiv runs on, and so does the rotator under rot_step.

Two uses stand. In the product the samplers sit on pr0..pr9 and the rotator alone loads ph0..ph9; in the blind
oversampling use the samplers sit on ph0..ph9. phbuf's output stage is 8 fins (was 4) for the rotator's
inputs, its input stage and so the ring's load unchanged; every bench that loads the phases with a capacitor
takes the heavier of the two uses (section *Benches*).

The rot bench (`benches/rot.sh`) drives the rotator from the ring and phbuf at 4.0 GHz with real edges, its
word and selects from the logic's own sequence (`build/tb/rot_seq`). Each code is held two ring cycles, the
word changing at the ring phase where fdiv's falling edge lands (and the selects, where they change, a cycle
earlier at its rising edge's phase), and all ten outputs are read on their first rising edge from 7/8 of a
cycle after the word change; a run that can't read one fails. The walk goes from code 152, a hold, up through
both select changes (side B's at 0, side A's at 16) with holds and reversals around each (from one code
below: up, hold, hold, up, down, hold, down, up, up) to 24, then 26 codes down to 158: 73 updates, 66 of
them moving and 6 holds. Step error and deviation come from every moving update in the walk's direction, and
the path spread is the worst spread of one output's position at one code over all its visits (design review
R41, R42). Samplers on pr0..pr9 are capacitors of the kit flip-flop's clock pin charge. Figures of the
clean-clone CI run of 296e933 (2026-12-24, no mismatch; the `signoff sim` runs of the same benches before it
read the same figures to the last digit):

| row | tt | ss | ff | limit |
|---|---|---|---|---|
| `rot_dnl`, worst \|step − 1.5625 ps\| over the walk, ten outputs | 0.411 ps | 0.301 ps | 0.457 ps | ≤ 0.78 ps |
| `rot_inl`, worst deviation from each output's line | 0.814 ps | 0.693 ps | 1.160 ps | ≤ 3.1 ps (stretch 1.56) |
| `rot_path_spread`, worst spread of a position over its visits | 0.183 ps (code 17) | 0.103 ps (code 1) | 0.015 ps (code 159) | ≤ 0.39 ps, a quarter step |
| `rot_glitch`: every period within T ± 2.6 ps, no pulse under 0.4·T | 1 (2.03 ps, 0.44·T) | 1 (2.03 ps, 0.43·T) | 1 (2.07 ps, 0.44·T) | = 1 |
| `rot_jitter`, added, from .noise at its crossings, 10 kHz to 2 GHz, worse of codes 0 and 8 | 0.192 ps (code 8: 0.187) | 0.309 ps (0.294) | 0.127 ps (0.126) | ≤ 0.5 ps |
| `rot_power`, the rotator's own supply with the samplers | 1.51 mW | 1.49 mW | 1.55 mW | ≤ 2 mW at tt |
| input charge a phase over a rising edge (`rot_cin_ff`) | 4.17 fF | 3.70 fF | 4.96 fF | none |
| bench time in that CI run | 7.7 min | 6.9 min | 9.4 min | |

The path spread stayed under a quarter step at every corner, so the idle side's leak into the mixing node was
left as it is (design review R42 asked for it to be cut only past that). `rot_glitch` judges the periods
between rising edges, the edges that clock the samplers; the periods between falling edges are printed apart
(2.10, 1.91 and 2.04 ps at tt, ss and ff). The jitter is the rms the samplers see: they take every edge at
4 GHz, so the edge noise folds into 0 to 2 GHz, and the receiver's tracking loop removes nothing above a few
MHz (design review R43). At code 8 each side's stages count by that side's weight, the output's move for a
move of its input in the same cell's transient: 0.37 and 0.64 at tt, 0.42 and 0.59 at ss, 0.30 and 0.71 at ff
(side A, side B). `doc/plots/rot_steps.png` draws every output's deviation and every moving update's step
along the walk at each corner, up and down apart (`make rot-record`, `make rot-plot`, from that CI run). The
first bench (f27a419: upward only, on 4 or 5 of the ten outputs, jitter to 125 MHz at
code 0) read step errors of 0.41, 0.28 and 0.44 ps and jitter of 0.049, 0.078 and 0.033 ps at tt, ss and ff.

The rot_cell bench (`benches/rot_cell.sh`, 0.6 to 0.7 min a corner in that CI run) runs cell 0 alone, with the rotator's line
drivers and a kit flip-flop's clock pin on its output, on ideal phase edges (25 ps ramps, 25 ps apart) through
the logic's walk from 159 up to 17 and back, each code held two cycles and read on the second. Its row
`rot_cell_dnl`, the cell's own step error held to `rot_dnl`'s 0.78 ps, read 0.271, 0.208 and 0.459 ps at tt,
ss and ff (that CI run). The planted fault `tests/faults/rot_leg_wrong_bit.patch` (leg 5 of every cell on word
bit 6) is aimed at it: that CI run's faults check read 1.73, 1.72 and 1.92 ps with glitch_ok 0 at tt, ss and
ff, 1.9 core-minutes for the three where its rerun of the rot bench took 13.5 in the run of ed60f81.

`rot_spacing` (the rotator as phbuf's load and the samplers on pr0..pr9, over the phases bench's 30 seeds of
threshold mismatch, at codes 0 and 16 and the mid-mix codes 8, 40, 72, 104 and 136, which together select
every mux input of every cell) is judged in CI at tt, ss and ff by **per-device sensitivities**, measured at
the corner and combined with each seed's offsets (`benches/rot_spacing.sh`, `meas/rot_spacing.hpp`):
- One cell deck a corner: cell 0 on two phase buffers, each fed by a smooth periodic source that repeats one
  period of ring node n0 or n1 of the phases bench's no-mismatch run and loaded by ten mux inputs as on the
  rotator, a kit flip-flop's clock pin on the output, and the word and selects stepped inside the run through
  codes 0, 8, 16 and 40. One ngspice session runs it with no mismatch, with each side's ring node edge 1 ps
  later, and with each of 44 FinFETs moved by one sigma in turn: both buffers, every device of the muxes'
  input 0 (selected) and input 1 (idle), the inverters, drivers and output, legs 0 and 8, and the sampler's
  clock-pin inverter. The deck's side reads one phase on all five inputs, so input 0 and input 1 stand for
  every selected and every idle input, and legs 0 and 8 for legs 0–7 and 8–15, which share a state at every
  code read. Code 40 checks that symmetry: 0.0019, 0.0084 and 0.0010 ps at one sigma at tt, ss and ff.
- Each seed's rotated edge is t(k) = k·T/10 + G_A·dn(a) + G_B·dn(b) + Σ S·ΔVt, where dn are the ring node
  edges of the phases bench's own run of that seed, G the measured gains, S the measured sensitivities and
  ΔVt the seed's own draws for the buffers that drive cell k, every FinFET of cell k and its sampler's clock
  inverter. The sampler's other 22 devices are left out: each moved the edge by under 0.005 ps a sigma in a
  hand run of every device of the deck at tt.
- The session takes about 2.1 to 2.4 minutes a corner on one core (47 runs of 1.2 ns).

It is checked against the full transient recorded by `make rot-spacing` (2026-12-24, seeds 1 to 10 a corner,
the design of aa5396b): ring, phbuf, div16, the rotator and ten samplers, one run a seed from the no-mismatch
state at code 0, the code stepped inside the run through 0, 16, 8, 40, 72, 104 and 136, each code read on a
whole cycle after its first. CI's phases runs print the largest difference between their sensitivities and
that record on the same seeds as `rot_spacing_check_ps`.

| corner | worst \|spacing − T/10\|, seeds 1–10, full transient | the same from sensitivities | largest difference on one spacing (rms) | code 0: first cycle against second, largest |
|---|---|---|---|---|
| tt | 2.528 ps (code 16) | 2.585 ps | 0.455 ps (0.117) | 0.014 ps |
| ss | 3.114 ps (code 16) | 3.103 ps | 0.712 ps (0.162) | 0.009 ps |
| ff | 2.474 ps (code 16) | 2.595 ps | 0.487 ps (0.150) | 0.021 ps |

The differences on one spacing follow the phase rather than the cell (the same pattern at code 16 one output
earlier than at code 0), so they come from the ring and phase buffers' part; the sensitivities take its ring node
edges from the phases bench's seeds, whose phases carry samplers rather than the rotator (the two parts were
not measured apart). The worst over the seeds agrees within 0.12 ps. The first cycle after a seed's start is within 0.021 ps of the second
(note *Rotator spacing: the first cycle after a seed's start against the second*).

The clean-clone CI run of e384672 (2026-12-24, nothing else running) judged it over the 30 seeds:

| corner | worst \|spacing − T/10\| at codes 0, 16, 8, 40, 72, 104, 136 | `rot_spacing` (limit 4 ps) | sigma of a spacing, rms, at codes 0, 16, 8 | `rot_spacing_check_ps` | the same seeds on ph0..ph9 with samplers (`phase_spacing`) | session |
|---|---|---|---|---|---|---|
| tt | 2.09, 2.59, 1.86, 1.67, 1.62, 1.42, 1.89 ps | 2.59 ps | 0.86, 0.92, 0.60 ps | 0.455 ps | 1.94 ps | 2.2 min |
| ss | 2.55, 3.10, 2.30, 2.02, 2.19, 2.07, 2.56 ps | 3.10 ps | 1.08, 1.19, 0.77 ps | 0.712 ps | 2.16 ps | 2.3 min |
| ff | 2.21, 2.59, 1.69, 1.56, 1.49, 1.30, 1.66 ps | 2.59 ps | 0.76, 0.83, 0.56 ps | 0.487 ps | 2.12 ps | 2.5 min |

Code 16 is the worst at every corner, in the full transient too. At ss the margin is 0.90 ps; the largest difference of the
method from the full transient on one spacing there is 0.71 ps, and on the worst over the seeds 0.01 ps.

The first cell missed it: two seeds at ss (a scratch run of the session, 2026-12-24) read a worst spacing of
5.44 ps at code 0, the rotator adding 2.35 ps rms to a spacing. The rot_sens bench (`make bench B=rot_sens
CORNER=ss`, by hand) moves each FinFET's threshold by one sigma in turn in one cell and sums the moves of the
rising output edge: 1.76 ps a sigma on the first cell at ss (a scratch version of the bench), most of it a
2-fin pre-inverter that read the slow node behind the mux's 30 kΩ. The cell as built reads 0.41 ps at ss at
code 0, 0.35 ps at code 8, 0.26 ps at tt and 0.19 ps at ff (rot_sens, on f27a419's cell, 2026-12-24; note
*Rotator: threshold mismatch moved the first cell's rising edge by 1.76 ps a sigma*). The session's start
was mended twice on the way (note *Phases bench's rotator session: seeds that started inside the rotator's
own transient*).

## Bring-up code

`sw/nsk_bringup.c` (C99, no dynamic memory, no floating point) brings the PLL up through the register port
alone. Give it the port as `nsk_io` (a register read, a register write, a wait counted in reg_clk cycles and a
context pointer) and a configuration from `nsk_default_config(&config, reg_clk_khz)`, then call
`nsk_bringup(&io, &config, &result)` from the third reg_clk edge after reset release. It enables the loop at
once, reads the reference count while the band search runs, sets the reference range from the count and the
reg_clk frequency, judges a whole window's count against 212.5 to 287.5 MHz, polls lock with a time-out, and
reads back band and trim. Call `nsk_check(&io)` from time to time afterwards. On an error after the enable it
clears CTRL.enable. At reg_clk 200 MHz it returns about 10.4 µs after reset release, because it waits for a
whole monitor window, while the loop itself is locked after about 3.3 µs. The model bench's cold starts are
this code's runs, and `make sw-test` runs its unit tests.

| status | returned when |
|---|---|
| `NSK_OK` | locked; band, trim and the reference count are in the result |
| `NSK_NO_DEVICE` | ID is not 0x4E, or CTRL does not read back |
| `NSK_REG_CLK_RANGE` | the reg_clk frequency given is outside 10 to 200 MHz; no register is touched |
| `NSK_REF_ABSENT` | STATUS shows the reference absent, or no count arrives |
| `NSK_REF_TOO_SLOW`, `NSK_REF_TOO_FAST` | the whole window's count lies below 212.5 MHz or above 287.5 MHz (212.0 and 288.0 MHz are refused at every reg_clk) |
| `NSK_SEARCH_FAILED` | the band search ended with no band that locks |
| `NSK_LOCK_TIMEOUT` | no lock within the time-out |
| `NSK_LOCK_LOST`, `NSK_REF_GAP` | from `nsk_check`: lock was lost, or a reference gap was taken |
| `NSK_ROT_CODE_RANGE` | from `nsk_rot_move`: a code above 159; no register is touched |
| `NSK_ROT_TIMEOUT` | from `nsk_rot_move`: ROT_CODE did not read the code within the time-out (fdiv stopped) |

`nsk_rot_move(&io, &config, code, &code_read)` moves the phase rotator to a code in manual mode and reads it
back: it writes ROT_CODE's target, sets ROT_CTRL.manual and checks that it reads back (`NSK_NO_DEVICE` if
not), waits 8 reg_clk cycles for the crossings, so that no code read before manual mode reached the fdiv
domain is taken for arrival, and polls ROT_CODE until it reads the code. The walk takes at most 80 fdiv
cycles; the time-out, `nsk_rot_timeout(reg_clk_khz)`, is twice the walk at 212.5 MHz plus the crossings (182
reg_clk cycles at 200 MHz), so only a stopped fdiv reaches it. The rotator stays at the code, rot_step
ignored, until `nsk_rot_release(&io)` clears ROT_CTRL.manual. Its unit tests (`make sw-test`) walk a model of
the registers to five codes at three reg_clk frequencies, each the shorter way round, call it while rot_step
moves the code, and check the errors; the logic bench's case `rot_move_call` runs it on the RTL.

## Benches

| bench | file | what it measures |
|---|---|---|
| loop | `benches/pll.sh loop` | the whole transistor loop at tt from a preset band and 500 ps through lock and a 100 ps step; the split run at ss and ff |
| model | `benches/pll.sh model` | the corner's block characterisation, the ring's and the loop's noise, and the model's cold starts through the bring-up code |
| osc | `benches/osc.sh` | every band at the window ends and vmid, per-side reach, local gain and the linear loop, at both temperature ends; by hand (`make osc-rail`) with the ring's stages at 30 nm on vreg's output |
| phases | `benches/phases.sh`, `benches/rot_spacing.sh` | phase spacing over 30 seeds of threshold mismatch and the ring's power, at 4.0 GHz with sampler loads; at the corners' own wire load the rotator's spacing over the same seeds at codes 0, 16, 8, 40, 72, 104 and 136 from one cell deck's per-device sensitivities; with `PHASES_ROT=full` (`make rot-spacing`, by hand) the same seeds in full transient as well |
| rot | `benches/rot.sh` | the phase rotator driven by ring and phbuf at 4.0 GHz through the logic's own ramp (build/tb/rot_seq): step error and deviation over codes 0..32, periods and pulses through the ramp up and down, power, input charge a phase, added jitter from .noise |
| rot_sens | `benches/rot_sens.py`, by hand (`make bench B=rot_sens CORNER=ss`) | one rotator cell at one code on ideal phases, each FinFET's threshold moved by one sigma in turn: the rising and falling output edges' sigma and each device group's share |
| spur | `benches/spur.sh` | vctrl's ripple in lock and the reference spur |
| offset | `benches/offset.sh` | static phase error over 30 seeds of threshold mismatch |
| window | `benches/window.sh` | the pulse-width window's margin and slip time, and its cut on a lone DN pulse |
| hold | `benches/hold.sh` | vctrl's droop in holdover |
| supply_tone | `benches/supply.sh`, by hand (`make supply-tone`) | ring, vreg and phbuf free-running with a 200 MHz tone on vdd, against the model's open-loop transfer from the ring's pushing and vreg's transfer at the same point |
| vreg_char | `benches/vreg_char.sh` | by hand (`make vreg-char`): vreg carrying the ring, its transfer and noise |
| ring_push | `benches/ring_push.sh`, by hand (`make ring-push CORNER=ss RING_STAGE_L=30n RING_RAIL_V=0.565`) | the ring on a forced rail: band 0's top against the rail (the rail's floor), and at the three lock points and band 0's top the pushing from the rail and from phbuf's own supply, and the local Kvco, by settled pairs |
| preset | `benches/preset.sh` | vctrl against vmid in the search's count windows |
| ring_start | `benches/ring_start.sh` | ring start after ring_start |
| release | `benches/release.sh` | first phase error after the falling-edge release |
| logic | `tb/logic.sh` | self-checking Verilator bench of the RTL around the model |
| reset | `tb/reset.sh` | unknown outputs of the RTL after reset, in Icarus |
| flow | `flow/run.sh` | the logic through the stock OpenROAD flow: route violations, setup and hold slack at the slow and fast corners |

Longer runs are make targets whose results are recorded: `make loop-full CORNER=ss` (the whole transistor
loop at ss or ff), `make reference-sweep` (the model over 212.5 to 287.5 MHz in 0.5 MHz steps at every corner,
`doc/reference-sweep.md`), `make crossings` (each block's shortest bench at the crossings of the
specification's ranges, `doc/crossings.md`), `make phases-200` (`doc/phases.md`), `make rot-spacing` and
`make rot-spacing-record` (the rotator's spacing in full transient on seeds 1 to 10 at tt, ss and ff, six
batches of five seeds, about 30 minutes with make -j6, against the sensitivities on the same seeds; the record
`doc/rot-spacing-check.csv` that CI's phases runs compare with), `make offset-groups` and `make offset-loop`
(`doc/offset.md`), `make hold-hot` (`doc/hold.md`), `make vreg-char`, `make ring-push`, `make osc-rail` and `make loop-size` (the osc bench with 30 nm stages on
vreg's output at every corner and temperature end, and the filter, trims and trim table searched on its tables;
note *The loop for the regulated rail*), `make supply-tone` and
`make logic-tables` (the logic bench's oscillator tables). `make rot-seq` builds `build/tb/rot_seq`, which
prints the phase rotator's word and selects at every fdiv edge from the verilated RTL (`rot_seq --code C0
--steps STRING`, one character a cycle: u, d or h), each edge checked against the rotator's definition.
`make plots-record RUN_NAME=...` copies a finished sign-off run's data into `doc/plots/data`, `make plots` and
`make flow-plot` draw the datasheet's plots, and `make datasheet` rewrites the results tables of the datasheet
and of the README from that data.

Every bench that stands a capacitor on ph0..ph9 for the phases' load (the characterisation, osc, the lock-band
search of spur, offset and rot, the loop decks and the ring's noise) takes the heavier of the two uses,
measured at its own corner by `benches/phase_load.sh`: a sampler's clock pin (0.47 fF at tt) or the charge
that one phase gives the rotator's tri-state mux inputs over a rising edge (4.18 fF at tt, 3.69 at ss and
4.99 at ff in the rot bench of f27a419). With the first rotator's load (about 2.5 fF) in place of the
sampler's, the ring's frequency moved by under 0.01 % (band 0's top at tt −40 °C, 8.5917 against 8.5914 GHz,
osc bench, 2026-12-24): phbuf's input stage, the ring's load, is unchanged.

The measurement tool `nskmeas` (`meas/`) reads ngspice waveforms and prints the benches' figures, and the loop
model `nskmodel` (`model/`) runs cold starts, lock points, step responses and the supply transfer on a
corner's tables.

## How the figures are made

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
and ff, `signoff sim` runs of 2026-12-23; the performance table gives the release run's):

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
`make plots` draws `doc/plots/ring_isf.png` and `doc/plots/osc_phase_noise.png` from the tables
recorded in `doc/plots/data/` (`make plots-record`), and `make noise-check` reruns the noise part in a copy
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
performance table gives the release run's jitter on the pump as it is now):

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
`doc/plots/loop_phase_noise.png` shows the locked output's phase noise by source at the 250 MHz lock point
at tt and at the corner with the highest jitter, from the recorded tables in `doc/plots/data/` (`make plots`).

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


### The phase rotator's logic

The logic bench (`signoff sim signoff/namskewring.toml logic` and the clean-clone CI run of 296e933, 2026-12-24:
94 cases, 0 failures, the same figures in both) runs eleven
rotator cases on the loop model at tt with the RTL inside, after a cold start to lock. At every evaluation of
the RTL a watch checks the rotator against its definition: at each fdiv edge a select changes only on a side
with no leg on and never on a hold, at most one leg changes, the selects are the code's own (an idle side's one
of the two its neighbouring codes give it), the state is the reference model's update of the state before
(`tb/rot_def.hpp`) with the step as the synchroniser hands it on, and after each falling edge the word is the
code's and the position decoded from the word and the selects is code/16 phases; between edges nothing moves;
in reset the state is reset's. The cases: ramps of 40 codes up and down across both select changes; 5 down from
0, a whole turn and 10 more up, then 20 down (codes 155, 5, 145); the manual walk to 100 (60 steps down), to 20
(80 up), a target of 200 not taken and rot_step ignored; a 1 µs reference gap while stepping up every cycle
(fdiv stopped for up to 19.5 ns in the re-arm); the ring stopped for 2 µs (state and ROT_CODE held); reset
while rotated; `nsk_rot_move` on the RTL; the receiver's tracking loop at +300 and −300 ppm; and two code upsets
while tracking.

The tracking loop (design review R44) reads at each falling fdiv edge the sampling error, cell 0's output
position against the nearest centre of a 125 ps/(1 ± 300 ppm) bit, adds 5 ps rms of seeded Gaussian decision
jitter, and steps against its sign. Its latency is 4 cycles from the sample to the rising edge that moves the
code: one of the receiver's own pipeline, two of the synchroniser and one of the code register. With the drift
D = 1.2 ps a cycle, the step S = 1.5625 ps, the fdiv edge's own change w (budgeted at 0.1 ps and checked) and
n_max the jitter's tail over the run (5.03 σ, 25.1 ps over 2000 decisions), the error stays within
B = n_max + 4 (S + D + w) = 36.6 ps once it is within n_max, and B + n_max stays under half a bit, so no
decision is taken on the wrong bit. From 30 ps off it came within n_max after 27 cycles at both offsets (36.4
allowed), and the worst error from then on was 24.97 ps at +300 ppm and 24.91 ps at −300 ppm, against B; every
decision moved the code exactly 4 cycles later.

The upsets: at the rising edge 15 → 16 the code register takes 31 (bit 4 set, bits 3..0 not yet cleared: 15
legs on side A, whose select is still that of 15, about 47 ps off), and at 159 → 0 it takes 16 (all 16 legs on
side B with the select of 159). In both the selects were the code's own after one update, the worst sampling
error after the upset was 34.85 and 35.08 ps (bounds of 64.0 and 65.6 ps, B plus the jump and one wrong
decision), the error never left B, so the loop was back on its bound at once (0 updates out of B, against 105
and 111 allowed), and every later decision moved the code 4 cycles after its sample. The upset is written into
the code register through the bench's own Verilator configuration (`tb/logic_bench.vlt`; note *logic bench: a
code upset written through rootp was followed by the state before it*).

`make rot-recovery-test`, among the unit tests, proves with SymbiYosys on `rtl/nsk_rot.sv` that from any value of
its registers (every code of 8 bits, every word, every select value) the first rising edge gives a code in range
with its Gray code and the code's own selects, the next falling edge the code's word, and that after that a
select changes only on an idle side and never on a hold. It is a bounded check, over 12 solver steps (several
fdiv edges) with free inputs, not an unbounded proof; a deliberately wrong check in the same harness must fail.

### Sign-off run and bench times

The figures of this datasheet come from the release run of commit 23853cd: `signoff run
signoff/namskewring.toml --release` on a clean clone, after `make meas model sw-test`, with nothing else
running on the machine's 8 cores (2026-12-23). Its verdict was SIGNOFF PASS: 35 of 35 rows met, the five
planted faults caught, the lock equal to the locked copy. `signoff run` took 47.4 min (rows 36.9 min, set by
the tt loop bench, then the faults 10.5 min), the build before it 0.9 min, and the runs' wall times add up to
194.7 core-minutes, with the flow bench and its fault each using two threads for about 7 min. That run is
not `.ci/run` itself, which runs the unit tests and then `signoff run` without `--release`; the landing's CI
run reports its own time. The whole of CI's budget is 60 min on 8 cores and 250 core-minutes.

signoff gives each planted fault's rerun 8 // 5 = 1 core of its own, so each fault runs its corners one after
another; the pump fault's three model bench runs set the faults' time. The characterisation was cut for
this (note *Model bench and loop bench start: the ring runs cut for CI's time*): the model bench fell from
6.1 to 4.0 min at tt, and the loop bench reaches its whole deck in 2 min instead of 5.2. The tt whole deck
ran 34.0 min for its 327.6 ns (42.8 min in the CI run of 1cb2a24, on a busier machine).

| bench | tt | ss | ff | CI run of 1cb2a24 | planned |
|---|---|---|---|---|---|
| loop | 36.9 min (whole deck 34.0) | 11.7 min | 14.7 min | 48.6, 16.0, 20.4 | 45, 15, 15 |
| model (with the noise benches) | 4.0 min | 3.7 min | 4.2 min | 6.1, 5.8, 6.5 | 5 |
| osc, three conditions a corner | 7.7 min | 7.5 min | 8.4 min | 9.5, 9.0, 10.2 | 4 a condition |
| phases, two conditions a corner | 6.9 min | 6.3 min | 7.3 min | 8.7, 7.9, 8.9 | 5 a condition |
| offset | 1.7 min | 1.6 min | 1.9 min | 2.3, 2.0, 2.3 | 2 |
| spur | 2.0 min | 1.9 min | 2.0 min | 2.2, 2.2, 2.3 | 2 |
| window | 0.5 min | 0.4 min | 0.5 min | 0.5, 0.4, 0.6 | 1 |
| hold | 0.1 min | 0.1 min | 0.1 min | 0.1, 0.1, 0.2 | 1 |
| preset | 2.1 min | 2.0 min | 2.2 min | 2.4, 2.5, 2.9 | 3 |
| ring_start | 2.4 min | 2.3 min | 2.5 min | 2.9, 2.7, 3.0 | 8 |
| release | 2.0 min | 2.1 min | 2.1 min | 2.8, 2.7, 2.8 | 2 |
| logic, reset | 0.5 min, 0.0 min | | | 0.5 | 3, 1 |
| flow (two threads) | 7.1 min | | | | 10 |
| fault: pump diode fins, `model` rerun | 3.4 min | 6.8 min | 7.0 min | 5.8, 5.6, 5.6 | 5 |
| fault: preset steering, `preset` rerun | 2.0 min | 3.9 min | 4.1 min | 2.6, 2.5, 2.9 | 3 |
| fault: lock window, `logic` rerun | 0.4 min | | | 0.6 | 3 |
| fault: window clocked undelayed, `window` rerun | 0.2 min | 0.4 min | 0.4 min | 0.2, 0.2, 0.3 | 1 |
| fault: fdiv period in ns, `flow` rerun (two threads) | 6.3 min | | | | 10 |

Since that run the phase rotator adds the rot bench at three corners (4.0, 3.35 and 4.92 min in the
integration run of 2026-12-24, with six other simulations on the machine) and its planted fault's rerun of
it, and every bench that loads the phases measures the phase load (about 7 s a run, 21 runs); the phases
bench's rotator session (about 75 minutes a corner on one core) runs outside CI (`make rot-spacing`). CI's sign-off run now
uses at most six cores (`scripts/signoff-run.sh`): the tt loop bench sets the rows' length at any width, and
with every core busy each run took about 1.3 times as long, which the clean-clone CI run of 86c478f
(2026-12-24, nothing else running) did not bear out: its rows' runs came to 213.5 core-minutes, the rot bench
13.0 of them (4.1, 3.5 and 5.4 min), and the whole run took 57.9 min (rows 42.8 min, the tt loop bench 42.8).
With the faults it came to 263.4 core-minutes counted from each run's start, over the 250 (`signoff/pending`,
`ci-time`); `scripts/signoff-run.sh` counted 287.3 from the run folders' creation, which took in 24.0 min of
a fault's corners queued behind each other, and now counts from each run's start. A second clean-clone run,
of 69415c7 (the same day), took 59.0 min and 272.9 core-minutes.

The clean-clone CI run of ed60f81 (2026-12-24, nothing else running, the second rotator cell) took 50.6 min
and 219.2 core-minutes, with 21.0 min of fault corners queued on top. The sign-off run took 49.3 min: rows
176.0 core-minutes (the tt loop bench 35.6 min, the rot bench 4.2, 3.9 and 5.6 min), faults 43.2 (the rot
fault's rerun 13.5, the pump fault's 12.4). It met the 60 min and the 250 core-minutes. The clean-clone CI run of df0a482 an hour later (documents
changed only, nothing else running) took 62.4 min and 285.0 core-minutes (rows 237.5, faults 47.4, the tt loop
bench 46.0 min), over both, as were the two runs before ed60f81: the machine's speed moves each bench by 20
to 30 % from run to run, more than the margin, and `ci-time` stays on `signoff/pending`.

The clean-clone CI run of 296e933 (2026-12-24, nothing else running; the walk rot bench, the rot_cell bench and
the rotator fault aimed at it) took 39.3 min and 191.6 core-minutes counted from each run's start, with 11.5 min
of fault corners queued on top: rows 165.3 (the tt loop bench 28.9 min; the rot bench 7.7, 6.9 and 9.4 min at
tt, ss and ff, 24.0 where the first bench took 13.7 in the run of ed60f81; rot_cell 0.6, 0.6 and 0.7 min), faults
26.3 (the rot fault 1.9 on rot_cell, the pump fault 9.1, the flow fault 8.4). The sign-off run took 38.1 min.
It met the 60 min and the 200 core-minutes of the sixth round. The clean-clone CI run of 9fd7ebd an hour later
(documents and the window bench's helpers changed, nothing else running) took 42.1 min and 204.9 core-minutes
(rows 179.5, faults 25.4; the tt loop bench 31.6 min, the rot bench 9.0, 8.5 and 11.1 min), over the 200. Both ran
without the phases bench's rotator
session, which is still outside CI (design review R45); with that session still to come and the 20 to 30 % that
each bench moves from run to run, `ci-time` stays on `signoff/pending`.

The clean-clone CI run of e384672 (2026-12-24, nothing else running; the phases bench's rotator session in CI
from per-device sensitivities) took 41.8 min, the sign-off run 40.6 min, and 203.4 core-minutes counted from
each run's start, with 11.3 min of fault corners queued on top: rows 174.9 (the tt loop bench 29.8 min; the
phases bench 5.9, 5.6 and 6.4 min at tt, ss and ff with the session, 2.2 to 2.5 min of it, and 3.5 to 3.9 min at
the doubled wire loads without it; the rot bench 7.6, 7.1 and 9.3 min), faults 28.3 (the flow fault 9.4, the pump
fault 10.6 on the model bench, the preset fault 5.4, the rot fault 1.8 on rot_cell). It met the 60 min and was
3.4 core-minutes over the 200: `ci-time` stays on `signoff/pending` with that figure.

The clean-clone CI run of 278579a (2026-12-24, the same benches and a note added, nothing else running) took
61.7 min, the sign-off run 60.0 min, and 300.5 core-minutes counted from each run's start, with 19.1 min of
fault corners queued on top: rows 257.9 (the tt loop bench 44.0 min, 16.9 and 13.9 at ff and ss; the rot bench
11.4, 10.9 and 15.9 min; the phases bench 7.8, 6.5 and 7.7 min with the rotator session, 5.6, 5.0 and 5.2 at the
doubled wire loads; the osc bench 3.0 to 4.2 min a condition; the model bench 4.5, 4.4 and 5.5), faults 42.5 (the
flow fault 12.2, the pump fault 15.8 on the model bench, the preset fault 9.2). Every bench took about 1.45 times
as long as in the run of e384672, with the same figures (`rot_spacing` 2.59, 3.10 and 2.59 ps). It missed both the
60 min and the 200 core-minutes. None of the benches shorter than the model bench catches the pump fault (note
*Faults: no bench shorter than the model bench catches the pump fault*), so the pump fault stays where it is.

The clean-clone CI run of e9a80dd (2026-12-25, nothing else running; the same rows and faults, with the osc
bench's hand knobs for the ring on the regulated rail, which no row's run uses) took 42.3 min, the sign-off run
40.7 min, and 207.1 core-minutes counted from each run's start, with 12.0 min of fault corners queued on top:
rows 179.1 (the tt loop bench 30.8 min, 12.8 and 10.7 at ff and ss; the rot bench 8.0, 7.3 and 10.1 min; the
phases bench 5.7, 5.7 and 6.5 min with the rotator session, 3.8, 3.5 and 4.0 at the doubled wire loads; the osc
bench 2.0 to 2.6 min a condition; the model bench 3.5, 3.4 and 3.5), faults 27.9 (the flow fault 9.4, the pump
fault 9.8 on the model bench, the preset fault 5.5, the rot fault 2.0 on rot_cell), with `rot_spacing` 2.59,
3.10 and 2.59 ps. It met the 60 min and was 7.1 core-minutes over the 200. This is the third recorded attempt:
the best, that of e384672, was 3.4 core-minutes over, and `ci-time` stays on `signoff/pending` as unmet with that
figure. The time-outs of the ring_start, flow and rot benches were raised to twice their times in the run of
278579a (8, 25 and 32 min).

A run's time counts from its folder's creation, which can come before a core is free for it. Preset, ring_start and
release once ran each transient twice (note *Benches: batch ngspice ran each transient twice*).
