# Measurements

`nskmeas` reads the waveforms that the benches write and prints the figures that signoff judges. It reads
the text written by ngspice's `wrdata` after `set wr_singlescale` and `set wr_vecnames`, which is one header
line of vector names (the first is `time`) and then one row of numbers a time point. Columns are named as in
the header (`v(fdiv)`, `i(vdd)`). A supply current can be given as `i(vdd)` or `vdd#branch`, whichever the
file uses.

The line-oriented inputs (kick lists, span lists, bias-point lists, stage files, the ISF table and the
flicker sweeps) go through one reader, `parse_records` in `records.cpp`: a record is a non-blank line split
at whitespace or at a separator, `#` lines skipped where the format has comments, each named `file:line` for
its messages, and every number field through one parser that refuses anything but a whole finite number.

## Building and testing

```
cmake -S meas -B build/meas
cmake --build build/meas -j2
ctest --test-dir build/meas --output-on-failure
```

The tool is `build/meas/nskmeas`. The test runner `build/meas/meas_tests` runs every case on synthetic
waveforms with known answers and ends with a `N passed, N failed` line. It takes the path of the built
`nskmeas` as its argument (ctest passes it) and runs the tool too. Without that path the command-line cases
fail.

## Commands

| command | prints |
|---|---|
| `nskmeas loop --wave FILE --ref COL --fb COL --supply COL --vdd V --level V --step-at S [--window-from S] [--tol-ps 25] [--hold 32] [--end-hold 4] [--fb-level V] [--band V] [--edges-out CSV]` | `locked`, `locked_before_step`, `held`, `slipped`, `window_edges`, `edges_after_step`, `lock_time_ns`, `static_phase_error_ps`, `static_phase_error_signed_ps`, `falling_edge_offset_ps`, `power_mw`, `step_peak_ps` |
| `nskmeas step-compare --measured CSV --model CSV --step-ps PS [--least-edges 8]` | `step_error_pct`, `worst_edge`, `edges_compared`, `measured_baseline_ps`, `model_baseline_ps` |
| `nskmeas correction --wave FILE --ref COL --fb COL --level V --from S [--cycles 10] [--clk COL --ratio N] [--fb-level V] [--band V]` | `reference_cycles`, `all_paired`, `feedback_cycles`, `clock_per_feedback_min`, `clock_per_feedback_max`, `count_ok`, `first_error_ps`, `first_correction_ps`, `last_error_ps`, `sign_ok`, `shrinks`, `correction_ok` |
| `nskmeas period --wave FILE --col COL --level V [--last N] [--band V]` | `period_ps`, `freq_ghz`, `edges` |
| `nskmeas edges --wave FILE --col COL --level V --edge rise\|fall [--band V]` | crossing times in seconds, one a line |
| `nskmeas power --wave FILE --supply COL --vdd V --from S --to S` | `power_mw` |
| `nskmeas slope --wave FILE --col COL --level V --span V --edge rise\|fall --from S` | `slope_v_per_ps` |
| `nskmeas noise-loop --pump-on FILE --pump-off FILE --filter FILE --r1 OHM --c-zero F --reset-ps PS --ref-hz HZ --stages FILE --divider-stages FILE --trim T --icp-ua UA --out CSV --title TEXT` | writes `noise_loop.csv`; prints `on_fraction`, `pump_on_noise_pa_rthz`, `pump_noise_pa_rthz`, `bias_noise_pa_rthz`, `loop_current_noise_pa_rthz`, `off_time_share_pct`, `r1_noise_nv_rthz`, `detector_noise_fs_rthz`, `detector_jitter_ps`, `divider_noise_fs_rthz`, `divider_jitter_ps` |
| `nskmeas lock-point --points FILE --target-ghz F [--middle V]` | `band`, `lock_vctrl_v`, `kvco_ghz_per_v`, `lock_inside`; with `--middle` also `bracketed`, or `bracketed` = 0 and `next_band` |
| `nskmeas ripple --wave FILE --col COL --freq-hz F --from S --cycles N [--window hann\|rect] [--kvco-ghz-per-v K]` | `ripple_mv`, `ripple_phase_deg`, `ripple_mean_v`, `ripple_pp_mv`, `ripple_cycles`, and with the gain `ref_spur_dbc` |
| `nskmeas isf --wave FILE --cols COL,COL,.. --level V --kicks FILE --from S [--settle S] [--band V] [--table-out CSV]` | `isf_period_ps`, `isf_kicks`, `isf_edges`, `isf_fit_rms_ps`, `isf_fit_worst_ps`, `isf_rms_rad_per_fc`, `isf_dc_rad_per_fc` |
| `nskmeas cycle-points --wave FILE --cols COL,COL,.. --level V --from S --points N --out CSV [--band V]` | `cycle_period_ps`, `cycle_start_ns` |
| `nskmeas osc-noise --isf CSV --points FILE --nodes N --vdd V --f0-hz HZ --corner NAME --writer TEXT --table-out CSV` | `node_capacitance_ff`, `isf_rms`, `isf_dc`, `phase_noise_1mhz_dbc`, `phase_noise_1mhz_thermal_dbc`, `phase_noise_1mhz_flicker_dbc`, `flicker_corner_khz` |
| `nskmeas spacing --wave FILE --cols COL,COL,.. --level V --from S --cycles N [--band V]` | `period_ps`, `spacing0_ps` .. `spacing{n-1}_ps`, `spacing_error_ps`, `spacing_error_signed_ps`, `worst_pair`, `first_edge_s`, `last_edge_s` |
| `nskmeas spacing-stats --table CSV [--nodes CSV]` | `seeds`, `spacing_error_ps`, `worst_seed`, `worst_pair`, `sigma{k}_ps`, `sigma_max_ps`, `sigma_rms_ps`; with `--nodes` also `node_sigma{k}_ps`, `buffer_sigma{k}_ps`, `node_spacing_error_ps`, `node_sigma_rms_ps`, `buffer_share_rms_ps`, `buffer_sigma_rms_ps`, `buffer_sigma_max_ps` |
| `nskmeas mismatch --netlist FILE --instances INST:SUBCKT,.. --seed N --sigma-mv MV [--count-only 1]` | one `alter @n.PATH[delvtrand]=V` line a FinFET, or `finfets` |
| `nskmeas snapshot --wave FILE --at S` | one `.ic v(NODE)=V` line a column, each column's value at that time |
| `nskmeas spans --wave FILE --col COL --level V --spans FILE [--settle S] [--periods first\|all] [--band V]` | `span,freq_ghz`, a line a span |
| `nskmeas tone --wave FILE --col COL --level V --freq-hz F --from S --periods N [--band V]` | `tone_peak_ps`, `tone_phase_deg`, `tone_freq_ghz`, `tone_fit_rms_ps`, `tone_edges`, `tone_periods` |
| `nskmeas rotator --wave FILE --ring-cols COL,.. --out-cols COL,.. --level V --updates CSV --sweep-codes FIRST:LAST --settle S --glitch-tol S --least-pulse RATIO [--band V] [--positions-out CSV]` | `period_ps`, `update_phase_min_ps`, `update_phase_max_ps`, `clean_outputs`, `dnl_ps`, `inl_ps`, `dnl_output`, `dnl_code`, `glitch_period_error_ps`, `glitch_fall_period_error_ps`, `glitch_output`, `glitch_at_ns`, `glitch_least_pulse_ratio`, `glitch_ok` |
| `nskmeas edge-charge --wave FILE --current-cols COL,.. --edge-cols COL,.. --level V --vdd V --at S,S,.. --half-window S [--band V]` | `cin_max_ff`, `cin_min_ff`, `cin_worst_col` |
| `nskmeas edge-jitter --stages FILE --rate-hz F --from-hz F --to-hz F` | `jitter_NAME_ps` a stage, `jitter_ps` |

Figures are printed as `name = number`. Times on the command line are in seconds and voltages in volts.
A missing file, a missing column, a field that is not a number, fewer than two rows, time that does not
increase, or a bad option stops the tool with a message on stderr and exit status 2.

## How the figures are measured

An edge is the time at which a column crosses `--level`, interpolated linearly between samples. A crossing
counts only after the signal has been beyond the level by the hysteresis band (`--band`, 20 mV unless
given), so noise near the level gives one edge.

The per-cycle phase error of a reference edge is the time of the nearest feedback edge of the same polarity
minus the time of the reference edge, so a late feedback gives a positive error. A reference edge with no
feedback edge within half the median reference period is unpaired.

`loop` judges lock on the rising edges, on the cycles before the reference step. The window runs from
`--window-from` (by default `--hold` reference periods before the step) to `--step-at`; edges at or after
`--step-at` belong to the step response. The loop is locked before the step when the window holds at least
`--hold` edges and each is paired and within `--tol-ps` of zero. It has held when no cycle slipped from the
window's start to the end of the run and the last `--end-hold` edges are again within the tolerance. A slip
is a reference edge with no feedback edge within half a period, or two successive reference edges whose
nearest feedback edges are not successive. `locked` is 1 only when both hold, so a step that is still
settling at the end, or a slip anywhere after the window opens, reads 0. Set the window's start after the
loop zero's tail has died, so that the static error is not biased by it. The lock time is the first edge
of the run of edges within tolerance that reaches the step, and is printed only when the loop is locked
before the step. `--fb-level` times the feedback on its own level, for a feedback column that is not a
0 to vdd clock (the sine of a phase-domain twin, which crosses 0).

`static_phase_error_ps` is the magnitude of the mean rising-edge error in the window, and
`falling_edge_offset_ps` is the signed mean falling-edge error over the falling edges in the same window.
The two differ by the duty-cycle difference of the two clocks, so you can see which edge the detector
aligns. `power_mw` is the mean of −i·vdd from the window's first edge to the step by trapezoidal
integration, because ngspice gives a delivering source a negative current. `step_peak_ps` is the largest
deviation from the signed static error after the step. `--edges-out` writes `cycle,t_ref_ns,error_ps,edge_kind`
for every rising reference edge, with `acquire` before the window, `window` in it and `step` after the
step, and an empty error for an unpaired edge.

`step-compare` compares the step response of an edge table from `loop --edges-out` with the model's table
(`cycle,error_ps`, cycle 0 the first reference edge after the step, negative cycles before it). Each
response is taken relative to its own error before the step: the mean of the `window` edges, and the mean
of the model's negative cycles (0 when it has none, since the model then starts in lock). Edge n of one is
compared with edge n of the other over the edges both hold, which must number at least `--least-edges`.
`step_error_pct` is the largest difference as a share of `--step-ps`, and `worst_edge` says where it was.
An unpaired edge after the step, a window or step part that is missing, a cycle missing from the model or
a field that is not a number fails.

`correction` checks a short run started off lock. From the first reference edge at or after `--from` it
takes `--cycles` + 1 rising reference edges and pairs each with its nearest feedback edge. The count is
right (`count_ok`) when every edge is paired, the feedback advances exactly one edge a reference cycle,
and, with `--clk` and `--ratio`, each feedback cycle holds exactly `--ratio` rising edges of the divider's
input clock. The correction is right (`correction_ok`) when the first change of the error has the sign
opposite to the starting error (`sign_ok`) and the last error is smaller in magnitude than the first
(`shrinks`). Each cycle's error goes to stderr.

`ripple` takes the Fourier coefficient of a column at `--freq-hz` over `--cycles` whole cycles from
`--from`, integrated over the simulator's uneven steps (trapezoidal on the product, the ends
interpolated). `ripple_mv` is the fundamental's peak amplitude and `ripple_phase_deg` its phase φ in
A·cos(ω(t − from) − φ), so a sine that starts at `--from` reads 90°. The default Hann window passes the
fundamental of a periodic signal over whole cycles exactly and none of its offset or harmonics, and takes
a slow drift (a loop still settling) down by about the square of the cycle count against a rectangular
window (`--window rect`). `ripple_pp_mv` is the largest minus the smallest sample in the cycles. With
`--kvco-ghz-per-v`, `ref_spur_dbc` is the narrowband FM sideband, 20·log10(Kvco·A / (2·f)). Fewer than
eight samples a cycle or cycles outside the wave fail; a ripple of exactly zero prints no spur.

`spans` reads a list of windows, `start_s end_s` a line, and gives each window's frequency from the column's
rising edges after `--settle`: with `--periods first` (the default) the first whole period, with `--periods
all` the mean over every whole period from the first edge after settling to the last edge in the window. A
window with no whole period after settling fails.

`tone` measures a clock's phase modulation by a tone of known frequency, such as a supply tone. The rising
edges inside `--periods` whole tone periods from `--from` are fitted by least squares as edge k at
t_k = a + k·T + c·cos(ω(t_k − from)) + d·sin(ω(t_k − from)), ω = 2π·`--freq-hz`: a line (the clock's offset
and mean period T) and a sinusoid at the tone. `tone_peak_ps` is √(c² + d²), the edges' peak time
deviation at the tone; `tone_phase_deg` is φ in peak·cos(ω(t − from) − φ); `tone_freq_ghz` is 1/T and
`tone_fit_rms_ps` what the fit leaves. The line takes a constant frequency offset but not a drift: a clock
whose frequency still settles leaves a quadratic in the residual and reads in the rms. Periods outside the
wave, fewer than four edges a tone period, edges that do not reach within a clock period of the periods'
ends (a stopped clock, a run that ended early), or an edge more than a tenth of a clock period off the fit
(a lost edge) fail.

`lock-point` reads a ring run's points, one a line as `band vctrl_v length_ns freq_ghz`, two for each
band. A band's lock voltage is where the chord through its two points meets `--target-ghz`, and
`kvco_ghz_per_v` is the chord's slope; `lock_inside` is 1 when the lock voltage lies between the two
points. Without `--middle` the file must hold one band. With it, the band whose lock voltage lies
nearest the middle is printed when the bands' lock voltages bracket the middle (`bracketed` = 1);
otherwise no band is chosen, and `next_band` names the one to measure next: one code up (slower) from
the highest band when all lock under the middle, one code down when all lock over it. A band with other
than two points, a frequency that does not rise with vctrl, a garbled line, or a next band beyond 0 to
15 fails.

A figure that cannot be measured, such as a static error when the window holds an unpaired edge, is not
printed. Its reason goes to stderr and the exit status stays 0, so the missing figure fails in signoff.

## Loop noise sources

`noise-loop` turns ngspice's `.noise` sweeps into the loop's noise table, `noise_loop.csv`, which
`benches/noise_loop.sh` writes at each corner for the model. ngspice has no periodic noise analysis, so each
source is taken at a fixed operating point and the switching is put back by arithmetic, as below. Each
sweep is the `noise1` plot written by `wrdata ... all` after a `.noise` with a summary count, so that it
holds every device's total and its generators as amplitude densities. A device's total is a column that has
generator columns (`_id`, `_1overf`, `_thermal` and the other names that the kit's BSIM-CMG and ngspice's
resistor use); the squares of the totals must add up to `onoise_spectrum` squared within 1e-6 at every
frequency, or the command fails (an unknown generator name would count a device twice). A selector picks the
devices whose instance path (the name without its one-letter type, `xcp.nsink_base`) begins with it, and
each selector must pick at least one.

- **Pump and bias.** The pump's sweeps read the current into vctrl, held at the lock voltage, through a
  1 V/A sense. While up and dn are both on (the reset pulse in lock) the PSD is S_on; with both off it is
  S_off (the off switches' and the preset switch's leakage). Averaged over the reference period,
  `S = d·S_on + (1 − d)·S_off` with `d` the reset pulse over the period. This is exact for white noise
  (the charge of a pulse of width τ has variance S_on·τ/2) and overstates flicker, whose low-frequency part
  a duty cycle d scales by d², not d. `xcp.` devices go in `pump_a2_per_hz` and `xbias.` devices in
  `bias_a2_per_hz`. `off_time_share_pct` is the off-time term's largest share of the sum.
- **Filter.** R1's current into the held vctrl flows through R1 and C1 (with C1's wire) in series, so its
  source voltage is `S_i·(R1² + 1/(2πf·C)²)`: 4kT·R1 for a plain resistor.
- **Detector.** Each stage on the active edges' paths is a `.noise` sweep at its switching point (its
  output at mid-rail) with the devices that drive its node selected, and the slope of that node's edge in
  lock. An edge samples the node's noise once a reference period, so the timing noise of the sequence of
  edges, one-sided in s²/Hz, is `Σ_k S_v(|f + k·f_ref|) / slope²`: the node's noise up to its roll-off
  (tens to hundreds of GHz) folds into 0 to f_ref/2. The sum runs over 2000 images each side, then as an
  integral; below the sweep S_v holds its first value, above it S_v falls as 1/f², and the command fails
  where that tail is more than 1 % of the sum (a sweep that stops before the node rolls off). Above f_ref/2
  the table carries the same sum, the images of the band: at exactly 4·f_ref (1 GHz) it is the flicker held
  at 1 kHz. Stages are independent and added; the time delay of a chain is a constant, so each edge's
  timing refers to the reference input unchanged. `detector_jitter_ps` is the square root of the sum over
  stages of each node's integrated noise over its slope squared: the rms timing noise of one up-and-dn edge
  pair, from 1 kHz up. The static switching point makes this an upper bound: there a node's noise builds up
  over its small-signal time constant (50 to 100 ps at tt, from the sweeps' −3 dB corners at 1.6 to 3.2 GHz),
  while a real edge crosses its middle fifth in 2 to 6 ps.

- **Divider.** The fdiv rising edge that the detector uses is summed the same way over its own stages
  (`--divider-stages`): the divclk tap from ring node n0 and div16's stages to fdiv, into
  `divider_s2_per_hz`. One of them, the retiming stage's output, is a held node: a dynamic node that nothing
  opposes while it falls (its pull-up is off), so it has no switching point. Its sweep is the noise current
  S_i into it, held at mid-rail with its inputs at their levels of that moment, and I is the current that
  discharges it there. The edge's error is the noise charge over the discharge divided by I. With S_i taken
  in proportion to the current as it builds up, the charge's variance to mid-rail is S_i·τ/2 with
  τ = (vdd/2)/slope, the time that I takes to move the node's charge; so the edge's timing PSD before
  sampling is S_i·τ²/I² through the window 1/(1 + (π·f·τ)²), which has the low-frequency value and the noise
  bandwidth, 1/(2τ), of the window's own sinc². It is then folded like the other stages.
- **Pump's trim.** `--trim` and `--icp-ua` name the trim at which the pump and bias were taken and the
  pump's current there (mean of Iup and Idn at the lock voltage); the table's comment line carries them as
  `pump_trim=` and `pump_icp_ua=`, and the model scales from that current.

The stage file has one line a stage, `name noise_file slope_v_per_s selector,selector` at a switching point
or `name noise_file slope_v_per_s selector,selector held_current_a half_swing_v` at a held node, and `#`
comments.
`slope` takes the edge's slope between `level − span` and `level + span` at the first crossing in the given
direction at or after `--from`. The table's frequencies are 1 kHz to 1 GHz at 10 a decade; the pump and
filter sweeps must be on exactly that grid. A missing or garbled file, a stage file with a slope, current or
swing that is not a positive number, a trim that is not 0 to 3, a grid that is not the table's, or a value
that is negative or not finite fails with exit status 2.

## Oscillator phase noise

`isf` takes the impulse sensitivity function (ISF) of a ring node from one transient with charge kicks
into that node. The kick list has one line a kick, `start_s end_s charge_c`, in time order and not
overlapping. `--cols` names every ring node, the kicked one first. Every node's rising edges from `--from`
on are fitted together by least squares as edge m of node j = offset_j + m·T + shift_w, with one period T,
one offset a node and one shift a window, a window being the time between two kicks less `--settle` after
the kick. Edges inside a kick or its settling time are left out. Kick k's phase shift is
−2π (shift_(k+1) − shift_k)/T, so a kick that makes the edges come earlier is a positive shift, and its
ISF is that shift over the kick's charge, in rad/C. Its phase is the kick's centre in cycles after the
kicked node's rising edge. A window with fewer edges than there are nodes, or an edge more than 5 % of T
off the fit (a lost edge, or a ring still settling), fails. The table `phase,shift_rad,isf_rad_per_c` is
written in phase order; its rms and mean are those of the periodic piecewise-linear function through it.

`cycle-points` samples every column at N evenly spaced phases of the first whole cycle of the first
column's rising edges from `--from`, linearly interpolated: the bias points for `.noise`.

`osc-noise` combines the ISF with the noise current into the node at the bias points. The list `--points`
has one line a point, `phase noise_file capacitance_f`, files relative to the list. A noise file is
ngspice's `wrdata` of a noise run (`set wr_vecnames`, `set wr_singlescale`): `frequency`, then
`onoise_spectrum`, then any number of per-device flicker densities `onoise_NAME_1overf`; the output is the
held node's current through a 1 Ω transresistance, so each density squared is a current PSD in A²/Hz. The
white part at a point is the whole less the sum of its flicker parts. With h(t) the ISF in rad/C
interpolated to the bias points and ⟨⟩ the mean over the cycle (trapezoids through the points), the
one-sided PSD of the excess phase is, for `--nodes` alike nodes with uncorrelated sources,

    white:   S(f) = nodes · ⟨h(t)² S_white(t, f)⟩ / (2πf)²
    flicker: S(f) = nodes · Σ over devices ⟨h(t) √S_device(t, f)⟩² / (2πf)²

The flicker part keeps each device's own modulation, so a device's effective sensitivity is the cycle
mean of h times its noise amplitude; devices are summed in power. The table must hold 61 frequencies,
1 kHz to 1 GHz at 10 a decade. `phase_noise_1mhz_dbc` is 10 log10 of half the PSD at 1 MHz (single
sideband). `isf_rms` and `isf_dc` are the normalised ISF, h times the node's charge swing, the cycle mean
of the capacitance in the list times `--vdd`. `flicker_corner_khz` is where the flicker part falls to the
white part, interpolated on log scales; it is not printed when they do not cross.

`spacing` takes the columns as phases in time order (phase 0 first). From the first phase-0 rising edge at
or after `--from` it takes `--cycles` phase-0 cycles; in each, every other phase must rise exactly once and
after the phase before it, or the tool stops (a swapped, missing or doubled phase). Spacing k is the time
from phase k's edge to phase k+1's, the last one to the next phase-0 edge, averaged over the cycles; the
error of a spacing is its distance from a tenth (one n-th) of the run's own mean period, and
`spacing_error_ps` is the largest magnitude. `first_edge_s` and `last_edge_s` bound the cycles measured.

`spacing-stats` reads a table with the header `seed,period_ps,spacing0_ps,...` (one row a seed, in ps) and
prints the worst error over every row and pair with where it was, and each pair's sample standard deviation
over the rows. With `--nodes`, a second table of the same seeds taken at an inner set of nodes (the ring
nodes where the first is at the buffer outputs), it also prints that table's sigmas, the sigma of each
pair's outer minus inner spacing over the seeds (`buffer_sigma{k}_ps`, the stage between them on its own)
and the quadrature share sqrt(sigma_outer^2 - sigma_inner^2). A table with a short or garbled row, fewer
than two rows, columns out of order, or seeds that the two tables don't share stops the tool.

`mismatch` reads the subcircuits of a netlist and lists every FinFET (an N line with `nfin=`) under the given
top instances, through every level of X instances, by ngspice's name for it (`n.xphbuf.xphase0.nin_p`).
Each gets a threshold offset of a standard normal draw times the sigma over the square root of nfin. The draw
is a function of the seed and the device's name alone (FNV-1a of the name mixed with the seed by splitmix64,
then Box-Muller), so it is the same on every machine, and a device keeps its draw when others are added. An
unknown subcircuit, a device with no fin count, a continuation line or a netlist with no FinFET stops it.

`snapshot` interpolates each column linearly at the given time; every column but time must be a node
voltage `v(...)`, and the time must lie inside the waveform.

## Phase rotator

`rotator` reads a rotator run: the ring's nodes and the rotated outputs (one each, in the same order), and the
updates table `update,word_s,code` (with that header), the time each update's word changes and the code after
it. The ring's period is the mean period of the first ring column's rising edges between the first and last
update; `update_phase_min_ps` and `update_phase_max_ps` are where the word changes fall after the first ring
node's latest rising edge. The sweep is the first run of updates whose codes go FIRST, FIRST + 1, .. LAST
(mod 160). At each of its codes, an output's position is its first rising edge at or after the word change
plus `--settle` and before the next word change, less the latest rising edge of its own ring node at or
before that edge, unwrapped by whole periods from code to code; an output that has such an edge at every
code is clean (`clean_outputs`), and at least one must be. `dnl_ps` is the worst |step - period / 160| over
the clean outputs, and `inl_ps` the worst distance of a position from the line of slope period / 160
through the positions' mean. `--positions-out` writes the worst output's positions.
Through the whole run (first update to a period after the last), every output's edges must alternate;
`glitch_period_error_ps` is the largest |period - T| between rising edges (the samplers' edges),
`glitch_fall_period_error_ps` the same between falling edges, printed for information, and
`glitch_least_pulse_ratio` the shortest high or low time over T. `glitch_ok` is 1 when the first is within
`--glitch-tol` and the last at least `--least-pulse`.

`edge-charge` integrates each current column over the window of `--half-window` either side of its edge
column's first rising edge at or after each time in `--at`, and prints the charge over `--vdd` in fF, the
largest and least over columns and times. A window that leaves the wave or a time with no edge after it fails.

`edge-jitter` reads a stage file as `noise-loop` does (switching points and held nodes), takes each stage's
edge timing PSD, folds it as sampled once a period at `--rate-hz`, and integrates the folded PSD over
`--from-hz` to `--to-hz` on a log grid of 400 points (power-law segments): `jitter_NAME_ps` for each stage and
`jitter_ps` their root sum of squares. The band must lie inside half the rate.
