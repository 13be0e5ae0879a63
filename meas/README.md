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
| `nskmeas loop --wave FILE --ref COL --fb COL --supply COL --vdd V --level V --step-at S [--tol-ps 25] [--hold 32] [--band V] [--edges-out CSV]` | `locked`, `lock_time_ns`, `static_phase_error_ps`, `static_phase_error_signed_ps`, `falling_edge_offset_ps`, `power_mw`, `step_peak_ps`, `edges_after_step` |
| `nskmeas period --wave FILE --col COL --level V [--last N] [--band V]` | `period_ps`, `freq_ghz`, `edges` |
| `nskmeas edges --wave FILE --col COL --level V --edge rise\|fall [--band V]` | crossing times in seconds, one a line |
| `nskmeas power --wave FILE --supply COL --vdd V --from S --to S` | `power_mw` |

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

`loop` judges lock on the rising edges. The lock time is the first reference edge from which every edge up
to `--step-at` is within `--tol-ps` of zero, for at least `--hold` edges. `locked` is 1 when that lock time
exists and the last `--hold` edges of the run, after the step, are again within the tolerance. Edges at or
after `--step-at` belong to the step response. A run with fewer than `--hold` edges after the step reads 0.

The static window is the `--hold` reference cycles just before the step, starting at a rising reference
edge. `static_phase_error_ps` is the magnitude of the mean rising-edge error in that window, and
`falling_edge_offset_ps` is the signed mean falling-edge error over the falling edges in the same window
that come before the step. The two differ by the duty-cycle difference of the two clocks, so you can see
which edge the detector aligns. `power_mw` is the mean of −i·vdd over the window by trapezoidal
integration, because ngspice gives a delivering source a negative current. `step_peak_ps` is the largest
deviation from the signed static error after the step.

A figure that cannot be measured, such as a static error when the window holds an unpaired edge, is not
printed. Its reason goes to stderr and the exit status stays 0, so the missing figure fails in signoff.
`--edges-out` writes `cycle,t_ref_ns,error_ps,edge_kind` for every rising reference edge, with `lock` before
the step and `step` after it, and an empty error for an unpaired edge.
