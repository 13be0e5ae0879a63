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
| `nskmeas spacing --wave FILE --cols COL,COL,.. --level V --from S --cycles N [--band V]` | `period_ps`, `spacing0_ps` .. `spacing{n-1}_ps`, `spacing_error_ps`, `spacing_error_signed_ps`, `worst_pair`, `first_edge_s`, `last_edge_s` |
| `nskmeas spacing-stats --table CSV [--nodes CSV]` | `seeds`, `spacing_error_ps`, `worst_seed`, `worst_pair`, `sigma{k}_ps`, `sigma_max_ps`, `sigma_rms_ps`; with `--nodes` also `node_sigma{k}_ps`, `buffer_sigma{k}_ps`, `node_spacing_error_ps`, `node_sigma_rms_ps`, `buffer_share_rms_ps`, `buffer_sigma_rms_ps`, `buffer_sigma_max_ps` |
| `nskmeas mismatch --netlist FILE --instances INST:SUBCKT,.. --seed N --sigma-mv MV [--count-only 1]` | one `alter @n.PATH[delvtrand]=V` line a FinFET, or `finfets` |
| `nskmeas snapshot --wave FILE --at S` | one `.ic v(NODE)=V` line a column, each column's value at that time |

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
