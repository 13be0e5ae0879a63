# Loop model

The loop model is an event-driven simulation of the whole PLL: the reference, the detector, the pump, the filter,
the ring, the divider and the logic. The logic is the RTL itself (`rtl/nsk_logic.sv`), compiled by Verilator and
stepped on its clock edges. Every analog block takes its numbers from the tables that the characterisation
writes at a corner, so the model runs the same loop as the transistors, and you can use it for what a transistor
run can't reach in time: cold starts with the band search, the linear loop at every lock point, and the logic's
own bench.

## What it models

Events are reference edges, fdiv edges, detector and pump transitions, logic clock edges and the bias's settling.
Between two events nothing switches, and each block moves by its own equation.

- **Reference.** `ref_in` edges every half period, each moved by a fresh Gaussian offset when you turn jitter on;
  `ref_clk` follows after `refbuf_delay_ps`. A phase step moves every later edge; the reference can stop and
  start again.
- **Detector.** Tri-state, on rising edges of `ref_clk` and `fdiv`: a `ref_clk` rise sets up `pfd_up_delay_ps`
  later, an `fdiv` rise sets dn `pfd_dn_delay_ps` later (both optional, 0 when absent); once both are set they
  stay on together for `pfd_reset_ps`, then both clear. `pfd_en` low holds both clear.
- **Pulse-width window.** A pulse starts when the first of up and dn sets; `pfd_window_ps` (W) later the
  window's flip-flop reads `wide = up or dn` and hands it to the logic's `pfd_wide_i`. If at that instant dn is
  set, up is not, `hold_en` is high and the detector is enabled, the cut holds the detector reset, the pump off,
  until the next rising `ref_clk` edge, whose own detector edge is lost; `hold_en` low clears the cut. Fixed
  logic keeps `hold_en` low, as the transistor loop deck ties it low.
- **Pump.** `i_cp = up·Iup(trim, vctrl) − dn·Idn(trim, vctrl)`, from `pump.csv` at the present vctrl and trim;
  zero while `preset` steers both currents into the dummy branch, and zero until the bias has settled. Outside
  the measured vctrl each current holds its end value, except that Iup falls linearly to zero at vdd and Idn
  to zero at 0 V, where their sources run out of headroom; so vctrl stays between the rails.
- **Filter.** R1 in series with C1, C2 across, and with `preset` high a resistance `preset_ohm` from vctrl to vmid:

      C2·dv2/dt = i_cp − (v2 − v1)/R1 − g_preset·(v2 − vmid)
      C1·dv1/dt = (v2 − v1)/R1

  With the pump current held over a step this is `x' = A·x + b`, solved exactly through the two real eigenvalues
  of A. A step with the pump on is at most 50 ps long, so the pump current follows vctrl.
- **Oscillator.** Its phase in cycles is the integral of `f(band, vctrl(t))`, with `f` from `osc.csv`
  interpolated in vctrl by monotone cubic pieces (Fritsch and Carlson), so the local gain between two
  measured points never overshoots them (the design review, R8). Outside the measured vctrl the frequency
  holds its end value, so no band locks on a gain that was never measured. `ring_start` high freezes the phase.
- **Divider.** By 16 on both edges: fdiv toggles at the eighth rising divclk edge after the last toggle, found by
  root finding on the phase integral, and appears `div_delay_ps` later. `div_rst` high holds fdiv low; on its
  release the count starts again from the next divclk edge.
- **Bias.** vmid and the pump's bias are valid `bias_settle_ns` after `bias_en` rises.
- **Logic.** `bias_en`, `preset`, `pfd_en`, `hold_en`, `div_rst`, `ring_start`, `band`, `trim` and `lock` drive
  the blocks above; the RTL sees both edges of `ref_clk`, `fdiv` and `reg_clk`, and the window's reading.

The phase error at a reference cycle is the nearest fdiv rising edge minus the `ref_clk` rising edge.

The **linear loop** at a lock point is the open-loop gain

    G(s) = Icp · Z(s) · Kvco / (N · s) · exp(−s·T/2),   Z(s) = (1 + s·R1·C1) / (s·(C1 + C2)·(1 + s·R1·C1·C2/(C1 + C2)))

with N = 16, T the reference period, Kvco the local slope of the interpolated table at the lock vctrl and Icp
the mean of Iup and Idn there. The crossover is where |G| = 1 (bisection), and the phase margin is
`atan(ω·R1·C1) − atan(ω·R1·C1·C2/(C1 + C2)) − ω·T/2` there.

**Noise and jitter** go through the same linear loop, at the same lock points. With s = j·2π·f, each source
reaches the output's excess phase φ_out (rad) through its closed-loop transfer:

    oscillator's own phase φ_osc               φ_out = φ_osc / (1 + G)
    current i into vctrl (pump, bias)          φ_out = i · Z(s) · (2π·Kvco / s) / (1 + G)
    voltage v in series with R1                φ_out = v · H1(s) · (2π·Kvco / s) / (1 + G),
                                               H1(s) = (C1/(C1 + C2)) / (1 + s·R1·C1·C2/(C1 + C2))
    detector timing t at the reference input   φ_out = 2π·fref·t · N·G / (1 + G)
    divider timing t of fdiv's rising edge     the same as the detector's

So the oscillator's phase is high-passed (1 far above the crossover), a current is cancelled by a phase error
of 2π·i/Icp at the divider and appears N times larger at the output, R1's voltage moves vctrl only through
C1's current, and the detector's timing reaches the output edge as itself at low frequency (N times its phase
at the reference); fdiv's edge meets the reference's at the detector, so the divider's timing goes the same
way. The one-sided PSDs of the noise tables go through |transfer|²; the reference itself is
taken as noiseless. Each part is integrated from 10 kHz to 125 MHz on a log grid of 200 points a decade
(trapezoids of S·f over ln f), the tables read as power laws between their rows, and its rms phase becomes
time at the output, σ_t = √(∫ S_φ df) / (2π·N·fref). The total is the integral of the sum of the parts.

The noise tables come from one lock point a corner: the 250 MHz lock band, with the trim that the logic picks
for it. At the other lock points the model holds the oscillator's excess-time spectrum (it scales the table's
phase PSD by (N·fref / f0)²) and the filter's, detector's and divider's spectra as they are, while Icp, Kvco
and the reference period change with the point. The pump's and bias's spectra scale by (Icp / Icp_table)²,
Icp_table the current of the table's trim at its lock voltage (`pump_trim=`, `pump_icp_ua=` in its comment
line): the pump's noise at vctrl is mostly its replica's and servo's, which reach vctrl through the trim's
mirror ratio (power as Icp²), with the segments' own devices (power as Icp) and the enabled segments' gate
switches besides. In a hand run of the pump's `.noise` at all four trims at tt (the model bench's pump deck
with the trim changed, 2026-12-22), each trim's own spectrum lay within −18 to +18 % of the square law's
estimate from any other trim, at 10 kHz, 1 MHz, 100 MHz and 1 GHz (note *Loop noise: the pump's noise taken
at the reset trim*); the pump's jitter moves by half that. The result is an estimate from the
simulated impulse sensitivity and device noise, not from a transient: ngspice's devices are silent in a
transient, and it has no periodic noise analysis.

The **supply transfer** goes through the same linear loop, at the same lock points. The ring runs from a
regulated local rail, vring. A tone on vdd of 1 mV peak at f gives the locked output a peak time deviation

    t(f) = |K_push · H(f) · E(f)| · 1 mV / (2π · f · f0),   E(f) = 1 / (1 + G(j·2πf)),   f0 = N · fref

with H = vring/vdd the rail's small-signal transfer from `supply.csv`, K_push = d f_ring / d vring the ring's
pushing at the lock point, and G the open-loop gain above (Kvco and Icp at the lock vctrl, as for the crossover).
The tone moves the ring's frequency by K_push·H·1 mV, which integrates to a phase of that over f, and the phase is
time at the output over 2π·f0; the loop takes the ring's phase through the oscillator's own transfer E. Far below
the crossover E falls as f², so t rises as f·|H|; far above it E is 1 and t falls as |H|/f; with H flat the worst
lies near the crossover, where |E| peaks above 1. Between the table's rows |H| is interpolated in log and the
phase, unwrapped, linearly, both against log f; a frequency outside the rows stops the command. The figure is the
worst t over 100 kHz to 1 GHz (100 points a decade) and over every lock point, in ps per mV; the same worst with
H ≡ 1 is the ring on vdd with the same pushing and loop, the figure before the rail. With E ≡ 1 (no loop) t is the
free-running ring's transfer, which a transistor run with a supply tone is compared with.

## Tables

A table folder holds three CSV files, two noise tables where the noise benches have written them and the supply
table where the rail's `.ac` run has written it; lines starting with `#` are comments, and the first other line
is the header. A missing file, column or value, a field that is not a number, or a band with vctrl not strictly
increasing stops every command with an error. The noise
tables are required by `bench` and `noise` and optional for the other commands, and the supply table by `supply`
and `supply-tone` (which reads it alone); but a noise or supply table that is there and garbled stops every
command that reads the folder.

| file | columns | content |
|---|---|---|
| `osc.csv` | `band,vctrl_v,freq_ghz` | every band 0..15, three or more points (nine or more for the bands in use) |
| `pump.csv` | `trim,vctrl_v,iup_ua,idn_ua` | every trim 0..3, five or more points, current magnitudes |
| `blocks.csv` | `name,value` | `vdd_v`, `vmid_v`, `r1_ohm`, `c1_f`, `c2_f`, `preset_ohm`, `pfd_reset_ps`, `pfd_window_ps`, `refbuf_delay_ps`, `div_delay_ps`, `bias_settle_ns`, `ref_mhz_nominal`; optional `pfd_up_delay_ps`, `pfd_dn_delay_ps` |
| `noise_osc.csv` | `freq_hz,thermal_rad2_per_hz,flicker_rad2_per_hz` | one-sided PSD of the free-running oscillator's excess phase at its output, at the lock band and vctrl, from the devices' thermal and flicker noise; a comment line gives `f0_hz=` once |
| `noise_loop.csv` | `freq_hz,pump_a2_per_hz,bias_a2_per_hz,filter_v2_per_hz,detector_s2_per_hz,divider_s2_per_hz` | one-sided PSDs in lock: current into vctrl from the pump's devices and from the bias's (through the pump's mirrors), averaged over the reference period; R1's voltage as a source in series with it; the detector's active-edge timing referred to the reference input; the timing of fdiv's rising edge from ring node n0 (the divclk tap and div16); a comment line gives `pump_trim=` (0 to 3) and `pump_icp_ua=` (positive) once each |
| `supply.csv` | `freq_hz,re,im` | the complex small-signal transfer H = vring/vdd of the ring's rail at the corner, from an ngspice `.ac` run, log-spaced; two rows or more, frequency strictly increasing, \|H\| above zero; it must span the frequencies asked of it, 100 kHz to 1 GHz for `supply` |

A noise table runs from 1 kHz or below to 1 GHz or above with frequency strictly increasing, in 61 rows or more
(ten a decade), every value finite and not negative.

The characterisation (`benches/characterise.sh`) writes the first three at each corner, the noise benches
the noise tables, and the model bench's rail `.ac` runs (`benches/supply_lib.sh`) the supply table. `model/tests/noise_synthetic/` holds synthetic noise tables of plausible shape (1/f² and 1/f³
for the oscillator), made up for the unit tests and not simulated; `make model-noise-tables` rewrites them with
their generator, `model/tests/make_noise_tables.sh`.

## Commands

Build with `make model` (into `build/model`); `make model-test` runs the unit tests.

    nskmodel bench --tables DIR [--jitter yes|no] [--lockpoints-out CSV]

Cold starts at 212.5, 250 and 287.5 MHz and at each reference that puts 16 times the reference midway between
two adjacent bands' frequencies at vmid, then the linear loop at each lock point with the band and trim the logic
picked. Each cold start resets the RTL and runs the C bring-up code (`sw/nsk_bringup.c`, linked into the
library) through the register port at 200 MHz: the code enables the loop with the reset's reference range, reads
the reference monitor's first count while the search runs and writes the range from it, judges a whole
window's count against the 212.5 to 287.5 MHz limits, writes the range again if that count gives another,
polls lock and reads back band and trim (it returns 10.4 µs after reset release at 200 MHz, two monitor
windows). The run then goes on to 20 µs counted in reference cycles. `cold_lock_us` is the time from reset
release to the start of the last stretch of cycles whose phase error stays under 25 ps, so a range write that
moved the error would show in it; `cold_lock_flag_us` is the time from reset release to the RTL's `lock` output
rising for the last time (it stays high to the end of the run; design review, R30), and a run whose `lock` never
rises is not locked. The bench also runs the code at 212.0 and 288.0 MHz, at 300 MHz and with no
reference, each run stopping at the code's error; it prints a line for each on stderr, and `bringup_cases`
(every run of the code) and `bringup_wrong` (those whose result was not the expected one: OK in a cold start,
too slow, too fast, too fast and absent outside) on stdout. It prints
`cold_lock_us` and `cold_lock_flag_us` (each the worst), `crossover_min_mhz`, `crossover_max_mhz`,
`phase_margin_deg` (least), and `lock_band`, `lock_trim` and `lock_vctrl_v` of the 250 MHz start; a line per point goes to stderr. It then prints the jitter
from 10 kHz to 125 MHz at the worst of the same lock points: `jitter_ps` (rms, all sources) and `jitter_osc_ps`,
`jitter_pump_ps`, `jitter_bias_ps`, `jitter_filter_ps`, `jitter_detector_ps`, `jitter_divider_ps` there, with a stderr line saying
that it is an estimate. It exits 1 when the bring-up code returns a result other than the expected one, when a
cold start does not lock, when the RTL does not read locked at the end, when it reads locked at a cycle whose error is outside 25 ps, or when a noise table is missing (after
printing the other figures). With `--jitter no` (the loop bench, which has no jitter row and measures no
noise) it prints no jitter and needs no noise table. With `--lockpoints-out CSV` it writes the lock points at
which the ring's pushing is measured, when every cold start locked: one line a cold start,
`ref_mhz,band,trim,vctrl_v` after a `#` comment line, vctrl being the linear loop's lock vctrl at the band (the
point of `loopgain`); when the bench fails it leaves no such file.

    nskmodel loopgain --tables DIR --ref-mhz F --band B --trim T|auto

The linear loop at the band's lock point: `crossover_mhz`, `phase_margin_deg`, `kvco_ghz_per_v`, `icp_ua`,
`lock_vctrl_v`. With `auto` the trim is the one the RTL puts out after a start with the band set through the register port.

    nskmodel step --tables DIR --ref-mhz 250 --band B --trim T --vctrl V --step-ps 100 --cycles N --out CSV

Starts in lock at vctrl V with the logic's outputs held, settles for 1000 cycles (`--settle-cycles`), moves the
reference 100 ps later and writes `cycle,error_ps` from 32 cycles before the step (`--before-cycles`) to N
cycles after it; cycle 0 is the first reference edge after the step. With `--start-ps E --start-cycles S` the
reference first moves by E ps after the settling and the step comes S cycles later, so the model runs the
transistor loop bench's own start (E = −500, fdiv 500 ps late) and the zero's tail is in its window too.

    nskmodel cold --tables DIR --ref-mhz F [--reg-mhz 200] [--run-us 20] [--trace CSV]

One cold start, the bring-up code's result on stderr: `cold_lock_us`, `cold_lock_flag_us` (when `lock` rose),
`band`, `trim`, `rtl_locked`. With `--trace` it also writes the lock transient,
one line a reference cycle: `time_us,vctrl_v,error_ps,band,trim,lock`, time from reset release.

    nskmodel noise --tables DIR [--ref-mhz F --band B --trim T|auto] --csv FILE

The output phase noise by source at one lock point, 1 kHz to 1 GHz at 20 points a decade:
`freq_hz,osc_thermal_rad2_per_hz,osc_flicker_rad2_per_hz,pump_rad2_per_hz,bias_rad2_per_hz,filter_rad2_per_hz,detector_rad2_per_hz,divider_rad2_per_hz,total_rad2_per_hz,total_dbc_per_hz`
(one-sided PSDs of the output's excess phase, and L(f) = S_φ/2 in dBc/Hz). The reference is `ref_mhz_nominal`
unless given; without `--band` the band and trim are those of a cold start at that reference. It prints the
jitter figures of that point as `bench` does, with its `band` and `trim`.

    nskmodel sweep --tables DIR --csv FILE [--from-mhz 212.5 --to-mhz 287.5 --step-mhz 0.5] [--reg-mhz 200]

The reference sweep (design review R2): a cold start at each reference step, run as `bench` runs its cold starts
(20 µs counted in reference cycles, through the bring-up code at reg_clk 200 MHz), then the linear loop at its lock point with the
band and trim the logic picked. One CSV line a step:
`ref_mhz,result,cold_lock_us,rtl_locked,rtl_false_lock,band,trim,vctrl_v,end_error_ps,crossover_mhz,phase_margin_deg,kvco_ghz_per_v,icp_ua`,
`result` being `ok`, `no_lock`, `rtl_disagrees` (the RTL not locked at the end, or locked at a cycle whose error
was outside 25 ps) or `no_linear_loop`; a step that fails is written as it is and the sweep goes on. The last
line, `# end: N steps, M failed`, says it ran to its end. It prints `steps` and `failed_steps` and exits 1 when a
step failed. `make reference-sweep` runs it at tt, ss and ff and writes the generated part of the page *Reference sweep
through the model*.

    nskmodel supply --tables DIR --push FILE [--curve-out CSV]

The supply transfer at each lock point of FILE, `ref_mhz,band,trim,vctrl_v,push_ghz_per_v` (the bench's lock points
with the ring's pushing measured at each from two settled points): `supply_ps_per_mv` (the worst t over the grid
and the lock points), `supply_worst_mhz` and `supply_worst_ref_mhz` (the tone's frequency and the reference there),
and `supply_vdd_ps_per_mv` (the worst with H ≡ 1, over the same grid and lock points); a line per lock point goes
to stderr. `--curve-out` writes `freq_hz,vring_ps_per_mv,vdd_ps_per_mv` at the worst lock point over the grid. It
stops on a missing or garbled table, a push file with no lock point, a band that can't reach 16 times the
reference, a vctrl more than 2 mV from the linear loop's lock vctrl (the pushing taken at another point), or a
figure that is not finite.

    nskmodel supply-tone --tables DIR --push-ghz-per-v K --freq-hz F --f0-ghz F0

`open_ps_per_mv` = K·|H(F)|·1 mV / (2π·F·F0) in ps: the free-running ring's transfer from a supply tone, with no
loop. It reads `supply.csv` alone from DIR, so a bench that measures only the rail and the ring can ask it.

`make model-bench MODEL_TABLES=DIR` prints the CPU time of one cold start asked for 10 µs; the bring-up code's
two monitor windows make it run 10.4 µs, the figure it prints as `cold_start_run_us`.

## Using the library

`pllmodel.hpp` is the interface; add this folder with `add_subdirectory` and link `pllmodel`. A `nsk::Pll` starts
with reset asserted, the reference at `ref_mhz_nominal` and `reg_clk` at 200 MHz. You drive reset, the register
port (`reg_write`, `reg_read`, `reg_idle`), the reference (`set_ref_mhz`, `step_ref_phase_ps`, `stop_ref`,
`start_ref`, `set_ref_jitter_ps`), the oscillator (`set_osc_factor`, `set_ring_dead_until_pulse`, `stop_fdiv`,
`force_fdiv_ratio`), the phase rotator's `rot_step_i` (`set_rot_step`, which may be called from an
`on_logic_eval` callback), and run by time or by reference cycles; you read vctrl, band, trim, lock, the phase error
of every cycle and the Verilated top itself. A register write on the first `reg_clk` edge after reset release
is lost in the RTL's reset synchroniser; leave a few idle cycles first. `bringup_port(pll)` gives the register port as the C
bring-up code's `nsk_io` (a read, a write and a wait counted in reg_clk cycles).

## Files

| file | block |
|---|---|
| `interp.hpp`, `interp.cpp` | monotone cubic interpolation, and power-law interpolation of spectra |
| `tables.hpp`, `tables.cpp` | the table reader |
| `reference.hpp`, `detector.hpp`, `pump.hpp`, `divider.hpp`, `bias.hpp` | reference, detector, pump, divider, bias |
| `filter.hpp`, `filter.cpp` | the filter's exact step |
| `oscillator.hpp`, `oscillator.cpp` | the phase integral and its root |
| `logic.hpp`, `logic_rtl.cpp` | the RTL under Verilator, or held controls |
| `loop.cpp` | the event loop and the `Pll` interface |
| `linear.cpp` | the linear loop |
| `noise.hpp`, `noise.cpp` | the noise transfers, phase noise by source and the jitter integral |
| `supply.hpp`, `supply.cpp` | the supply transfer through the rail and the loop |
| `cold.cpp` | the cold start, and the register port that the bring-up code (`../sw/`) drives |
| `nskmodel.cpp`, `bench_time.cpp` | the command line and the timing benchmark |
| `test_*.cpp` | unit tests |
| `tests/` | synthetic noise tables for the unit tests, and their generator |

Not modelled yet: the pump's switching transients beyond the reset pulse's overlap, leakage on vctrl, and
noise tables taken at each lock point (they come from one point a corner, as said above).
