# Rotator: figures at each corner

Runs: `signoff sim signoff/namskewring.toml rot --corner X` on 2026-12-24 with the rotator of this branch
(analog/rot.sp), phbuf's output stage at 8 fins and the logic's own build/tb/rot_seq (tt and ss two runs at a
time, ff beside one other run). Samplers on pr0..pr9 are capacitors of the kit flip-flop's measured clock pin
charge (bench header). No mismatch in these runs.

| figure | tt | ss | ff | row |
|---|---|---|---|---|
| dnl_ps, worst step error over codes 0..32 | 0.544 | 0.517 | 0.484 | <= 0.78 |
| inl_ps, worst deviation from the line | 0.797 | 0.809 | 0.927 | <= 3.1 (stretch 1.56) |
| glitch_ok | 1 | 1 | 1 | = 1 |
| worst period error, rising edges (ps) | 2.44 | 2.27 | 2.45 | within 2.6 |
| worst period error, falling edges (ps), printed apart | 2.64 | 2.47 | 2.59 | none |
| shortest high or low time over T | 0.473 | 0.438 | 0.440 | >= 0.4 |
| jitter_ps, added, 10 kHz to 125 MHz | 0.233 | 0.317 | 0.145 | <= 0.5 |
| power_mw, the rotator's own supply | 0.705 | 0.649 | 0.719 | <= 2 (tt) |
| rot_cin_ff, input charge a phase, worst over phases and codes 0, 8, 16, 24 | 2.35 | 2.33 | 2.34 | none |
| outputs clear of the word changes at every code (clean_outputs) | 4 | 5 | 5 | |
| worst step at code | 0 -> 1 | 0 -> 1 | 0 -> 1 | |
| bench minutes | 3.28 | 2.88 | 4.12 | 2.5 planned |

The worst step at every corner is the first one after the B select moves (0 -> 1), and the single-cell
deck's steps at 0 -> 1 and 16 -> 17 are 0.3 ps long too (1.87 and 1.84 ps, ideal phases at tt). The likely
cause is that the empty side still reaches the mixing node a little through its sixteen open switches, so
the output moves when that side changes phase; this was not isolated by a run. The rising periods' worst is
at the select changes too. The jitter is mostly the mux and
pre-inverter stage (0.22, 0.28, 0.14 ps at tt, ss, ff), taken at its switching point, an upper bound; the
driver's ramp as a held node adds 0.02 to 0.03 ps.

The sweep run (ring, phbuf and 1032 rotator FinFETs, 14.65 ns) took 149, 129 and 198 s at tt, ss and ff:
about 10 s of run a nanosecond at a 3.5 ps maximum step (ff at 2.5 ps, note rot-bench-ff-step), against
about 1.9 s for ring and phbuf alone at 2.5 ps (a hand run at tt, 2026-12-24). The band search and the
fdiv run take about 45 s of the bench and the noise decks about 5 s, so the bench is over the 2.5 minutes
a corner planned.

phbuf at 8 fins (was 4): the phases bench's spacing_error_ps read 1.902 ps before and 1.941 ps after at tt
(signoff sim phases --corner tt, 2026-12-24, both), 1.907 and 1.903 ps with doubled wires; at ss 2.158 ps
after (the same run, 2.165 ps with doubled wires) against 2.12 ps before in the release run of 23853cd; the
ring's power with its buffers went from 0.337 to 0.348 mW at tt.

The planted fault (tests/faults/rot_leg_wrong_bit.patch) applied to a copy read dnl_ps = 1.79 ps and
glitch_ok = 0 at tt (signoff sim rot --corner tt on the patched copy, 2026-12-24); not run at ss or ff.
