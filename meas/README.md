# Measurements

`nskmeas` reads the waveforms that the benches write and prints the figures that signoff judges. It reads
the text written by ngspice's `wrdata` after `set wr_singlescale` and `set wr_vecnames`, which is one header
line of vector names (the first is `time`) and then one row of numbers a time point. Columns are named as in
the header (`v(fdiv)`, `i(vdd)`). A supply current can be given as `i(vdd)` or `vdd#branch`, whichever the
file uses.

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
| `nskmeas isf --wave FILE --cols COL,COL,.. --level V --kicks FILE --from S [--settle S] [--band V] [--table-out CSV]` | `isf_period_ps`, `isf_kicks`, `isf_edges`, `isf_fit_rms_ps`, `isf_fit_worst_ps`, `isf_rms_rad_per_fc`, `isf_dc_rad_per_fc` |
| `nskmeas cycle-points --wave FILE --cols COL,COL,.. --level V --from S --points N --out CSV [--band V]` | `cycle_period_ps`, `cycle_start_ns` |
| `nskmeas osc-noise --isf CSV --points FILE --nodes N --vdd V --f0-hz HZ --corner NAME --writer TEXT --table-out CSV` | `node_capacitance_ff`, `isf_rms`, `isf_dc`, `phase_noise_1mhz_dbc`, `phase_noise_1mhz_thermal_dbc`, `phase_noise_1mhz_flicker_dbc`, `flicker_corner_khz` |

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

A figure that cannot be measured, such as a static error when the window holds an unpaired edge, is not
printed. Its reason goes to stderr and the exit status stays 0, so the missing figure fails in signoff.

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
