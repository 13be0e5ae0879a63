# Detector offset: static phase error with mismatch

The static phase error at the detector's inputs must stay within 20 ps (specification, row
`static_phase_error`). The loop bench judges it with matched devices; design review R25 asks for the
worst of a 30-seed threshold mismatch run at every corner, at the trim the logic picks, from a short
bench whose agreement with the closed loop for three seeds is recorded. This page gives what the
`offset` bench runs, its figures before and after the pump's fix, each device group's share and that
agreement. The project row is
`offset_error` (max 20 ps, every corner).

## What the bench runs

`benches/offset.sh`, one run a corner:

- **Lock point.** As the spur bench (`benches/lock_band.sh`): the ring on transistors, with its phase
  buffers loaded by the sampler clock pin's charge, gives the band that reaches 4.0 GHz nearest the
  window's middle and, from two points 20 mV either side, its lock vctrl; `TRIM_TABLE` in
  `rtl/nsk_pkg.sv` gives the trim the logic picks for that band at 250 MHz.
- **Deck.** refbuf, pfd, the pulse-width window's input gates (pwin's own inverters on up, dn and ref_clk:
  in lock pwin loads the detector with these and keeps it enabled; the whole pwin has no operating point,
  note *Offset: no operating point with the whole window in*), cp and bias at that trim, preset low, pfd_en high from 0.2 ns (low at the
  operating point, so the detector starts reset), vctrl held at the lock voltage by a voltage source whose
  current is the pump's. ref_in comes through 1 kΩ with 25 ps 0–100 % edges, as in the loop runs; fb comes
  from a kit `INVx1_ASAP7_75t_R` driven with the same edges and carries the detector's input and a wire, as
  div16's output does.
- **Measure.** Three reference cycles of 4 ns, fb's rising edge at the matched error less 30 ps, at it and
  plus 30 ps. Each cycle gives the offset between ref_clk's and fb's crossings of vdd/2 at the detector's
  inputs, and the net charge into vctrl from a quarter period before the reference edge to three quarters
  after it. The static phase error is where the chord through the two neighbouring points that bracket
  zero charge meets zero (`nskmeas offset`); its slope is the pump's charge gain. The matched run comes
  first and centres the seeds' offsets. A seed whose charge keeps one sign over the three offsets fails the
  bench, as does any failed simulation or unread line.
- **Mismatch.** Seeds 1 to 30: every FinFET of refbuf, pfd, the window's input gates, cp and bias (203 devices; 197 before the window) gets `delvtrand`
  with sigma 12 mV on one fin over the square root of its nfin, by `nskmeas mismatch`, whose draw is a
  function of the seed and the device's name alone. Each seed's run starts from its own operating point
  (the matched one's node voltages as a `.nodeset`), all seeds in one ngspice session.
- **Figures.** `offset_error_ps` (worst |error|, the row's figure), `offset_matched_ps`, `offset_mean_ps`,
  `offset_sigma_ps`, `offset_worst_seed`, `charge_gain_c_per_s`, and the band, trim and lock vctrl.

Why three cycles, why 50 ps and why the detector starts reset: notes *Offset: a chord across the pulses'
swap missed the zero by 2.4 ps*, *Offset: a longer step stopped the run at the reference buffer* and
*Offset: the first bench took 26 s a seed*.

## Figures before the pump's fix

From `signoff sim signoff/namskewring.toml offset --corner X`, 2026-12-22, on the pump and detector of
commit 40b8ea2, two runs a corner with the same figures (the machine shared, load 5 to 6 on 8 cores; the
bench time is the range of the two):

| corner | band | trim | lock vctrl | charge gain | matched | mean | sigma | worst (seed) | bench time |
|---|---|---|---|---|---|---|---|---|---|
| tt | 7 | 2 | 0.3471 V | 91.4 µA | −1.17 ps | −2.09 ps | 7.43 ps | 18.22 ps (14) | 1.82–1.90 min |
| ss | 2 | 1 | 0.3055 V | 83.8 µA | −1.75 ps | −3.12 ps | 7.05 ps | 16.95 ps (11) | 1.68–1.87 min |
| ff | 11 | 3 | 0.3515 V | 106.7 µA | −1.04 ps | −2.04 ps | 6.62 ps | 14.30 ps (14) | 2.05–2.12 min |

Every corner meets the 20 ps row, tt with 1.8 ps to spare; the spread, not the matched figure, sets it.
The bench's budget is 2 minutes a corner alone (architecture, *Benches and budgets*); ff ran a little over
it on the shared machine, and its `minutes` is 3.

## Each group's share (`make offset-groups CORNER=ss`)

The bench once with every group's draws and once with each group's alone (the same draws), at ss,
2026-12-22:

| devices drawn | worst | mean | sigma | share of the variance |
|---|---|---|---|---|
| all | 16.95 ps | −3.12 ps | 7.05 ps | 100 % |
| pump: mirror, sources, sinks, switches, replica, decode, switch drivers | 17.64 ps | −3.06 ps | 6.94 ps | 96.9 % |
| pump's servo and follower amplifiers with their bias leg | 3.97 ps | −2.14 ps | 0.85 ps | 1.5 % |
| detector and reference buffer | 4.48 ps | −1.92 ps | 1.25 ps | 3.1 % |
| bias | 2.08 ps | −1.99 ps | 0.04 ps | 0.0 % |

As design review R25 found on the closed loop, the pump's own sources, sinks and switches set the spread.
A sweep of tt seed 14 gave a charge slope of 71 µA with fb leading and 58 µA with it lagging (hand run):
the seed's up and down currents differ by a fifth.

## Against the closed loop (`make offset-loop CORNER=ss`)

The bench's worst, median and best seeds at ss, each in the spur bench's closed loop (transistor refbuf,
pfd, cp, lpf and bias around the ring's twin, bench `offset_loop`) with the same alter lines on its
settling run and loop, the error averaged over the reference edges from 149 to 197 ns, 2026-12-22:

| seed | bench | loop | loop less bench |
|---|---|---|---|
| 11 (worst) | −16.95 ps | −17.05 ps | −0.10 ps |
| 13 (median) | −2.63 ps | −2.85 ps | −0.23 ps |
| 17 (best) | 0.32 ps | −0.12 ps | −0.43 ps |

The bench reads the closed loop's static phase error within half a picosecond for these seeds.

## After the pump's fix

The pump's sources, sinks, replica and mirror diode went to 320 nm at four times the fins, its replica to
40 µA, and the detector's reset delay to an RC stage that narrows the pulse's spread over the corners from
2.21:1 to 1.58:1 (note *cp: static phase error under threshold mismatch, by device group*, with its three
recorded attempts). The same bench on commit 22506ba (branch of the pump's fix), `signoff sim
signoff/namskewring.toml offset --corner X`, 2026-12-23, with one to three other ngspice runs on the
machine:

| corner | trim | matched | mean | sigma | worst (seed) | bench time |
|---|---|---|---|---|---|---|
| tt | 2 | −1.15 ps | −1.70 ps | 2.56 ps | 6.79 ps (11) | 2.00 min |
| ss | 1 | −1.12 ps | −1.86 ps | 2.37 ps | 7.03 ps (10) | 1.62 min |
| ff | 3 | −0.93 ps | −1.58 ps | 2.55 ps | 6.32 ps (11) | 2.27 min |

Each group's share at ss (`make offset-groups CORNER=ss`, 2026-12-23, the same commit):

| devices drawn | worst | mean | sigma | share of the variance |
|---|---|---|---|---|
| all | 7.03 ps | −1.86 ps | 2.37 ps | 100 % |
| pump: mirror, sources, sinks, switches, replica, decode, switch drivers | 6.23 ps | −1.81 ps | 2.05 ps | 74.9 % |
| pump's servo and follower with their bias leg | 2.92 ps | −1.70 ps | 0.54 ps | 5.2 % |
| detector and reference buffer | 3.87 ps | −1.30 ps | 1.26 ps | 28.4 % |
| bias | 1.66 ps | −1.52 ps | 0.07 ps | 0.1 % |

Against the closed loop (`make offset-loop CORNER=ss`, 2026-12-23, the same commit):

| seed | bench | loop | loop less bench |
|---|---|---|---|
| 10 (worst) | −7.03 ps | −7.10 ps | −0.07 ps |
| 22 (median) | −1.84 ps | −2.34 ps | −0.50 ps |
| 24 (best) | +0.03 ps | −0.59 ps | −0.62 ps |

Every corner meets the 20 ps row by some 13 ps. The pump's own devices still set three quarters of the
spread and the detector with the reference buffer most of the rest; the pump group's worst seed, 6.23 ps,
is just over the architecture's 6 ps share for pump mismatch times the reset pulse.

## With the pulse-width window's input gates

At tt (`signoff sim signoff/namskewring.toml offset --corner tt`, 2026-12-23, before and after the gates,
the same seeds):

| | worst of 30 | worst seed | matched | mean | sigma | FinFETs |
|---|---|---|---|---|---|---|
| without the window | 6.79 ps | 11 | −1.15 ps | −1.70 ps | 2.56 ps | 197 |
| with its input gates | 6.96 ps | 11 | −1.22 ps | −1.74 ps | 2.57 ps | 203 |

With the gates at ss and ff (`signoff sim ... offset --corner ss|ff`, 2026-12-23): 7.22 ps (seed 10,
matched −1.33 ps, sigma 2.38 ps) and 6.39 ps (seed 11, matched −0.70 ps, sigma 2.54 ps), against 7.03 and
6.32 ps without them (CI run of e49071a). Each run took 2.1 to 2.2 min.
