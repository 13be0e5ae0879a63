# Model bench and loop bench start: the ring runs cut for CI's time

Seen in the clean-clone CI run of 1cb2a24 (2026-12-23): the model bench took 6.1, 5.8 and 6.5 min at tt,
ss and ff, the characterisation 5.0, 4.6 and 5.3 min of it, and the loop bench 5.2 min at tt before its
whole deck. The three ring runs of the characterisation (probe, all bands, fine points) simulated 72.9,
73.8 and 66.7 ns of ring and took 3.9, 3.7 and 4.0 min. With a fifth planted fault each fault's rerun gets
one core, and the pump fault would run the model bench three times in a row.

Cause: every span waited for a rising edge of n0, up to a whole period, before it measured one; the fine
points went to every band whose window reaches into 3.4 to 4.6 GHz (8, 6 and 8 bands at tt, ss and ff),
where the model's lock points use 6, 5 and 6; and the loop bench measured the same fine bands and ran the
model's cold starts at eight references, though it reads only the 250 MHz band.

Fix, in the characterisation (the decks, their 2.5 ps step and the 0.1 ns settling after a step of vctrl
are as before):
- Each span measures the first whole period after settling of whichever of the ten ring nodes rises
  first. The nodes rise a tenth of a period apart and share the ring's period, so a span holds the
  settling, 0.15 of a period for the edge and the period, with the same margins as before (5 % on the
  bands, 2 % on the fine points): 1.15 periods against 2 after the settling.
- The first span of each band settles for 0.22 ns, 0.45 ns where bit 3 turns on (note
  char-band-change-settling).
- The fine points go to the bands that the model locks in on the three points a band: the model bench's
  eight references in model mode, the 250 MHz cold start in loop mode. The logic picks the band at vmid,
  where those three points already hold the measured frequency. On the whole table the model must lock in
  the same bands, else the bench fails; if it fails on the three points, every band reaching the targets
  is measured as before.
- The probe's spans are 1.0 and 0.6 ns (they hold periods of 0.66 and 0.31 ns; ss reads 0.53 and 0.23).
- The timing deck stops at 4.7 ns, after fdiv's first fall at about 4.15 ns, instead of 5.5 ns; its
  printed values are the same to the last digit at tt, ss and ff (hand runs of the CI run's decks).
- The loop bench runs no model bench: none of its rows reads the model's figures, and its band and lock
  voltage come from the characterisation as before.

Why it is safe: on the CI run's tables, the model's figures without the fine points of the bands it does
not lock in are the same to the last digit at all three corners, and the model picks the same bands on the
three points a band as on the whole table (nskmodel bench by hand, 2026-12-23). On the same decks, the
period of the first node to rise agrees with n0's within 1.4e-4 except after a band change (the note
above). The model's figures move by about as much when each table point alone moves by 1e-4: with every
point of the CI run's tables scaled by a uniform random factor within 1 +- 1e-4 (six fixed seeds), cold
lock ranged 3.309 to 3.328, 3.413 to 3.422 and 3.276 to 3.291 us at tt, ss and ff, the highest crossover
10.637 to 10.711, 10.143 to 10.242 and 10.594 to 10.668 MHz, the lowest 8.146 to 8.207, 8.153 to 8.196 and
9.341 to 9.393 MHz, the margin over 0.01 to 0.11 deg, lock vctrl over 0.2 mV and jitter over 0.001 to 0.005 ps.

Tried and not kept: leaving out the two fine points of each band nearest the window's ends (four a band)
moved the crossovers by up to 1.6 % at tt and 1.7 % at ss on the CI run's tables; a settling of 0.06 ns
moved band 8 at 0.20 V by 4.6 % at ff; a longer step (note char-ring-step-ci-time).

Runs: before, the clean-clone CI run of 1cb2a24 (2026-12-23, every bench of the sign-off on 8 cores);
after, `signoff sim signoff/namskewring.toml model --corner tt` (and ss, ff), 2026-12-23, beside two to
four other simulator runs. The noise runs that follow the characterisation, decks unchanged, took 53, 53
and 59 s in these runs against 66, 70 and 75 s in the CI run: this machine ran them 1.25 to 1.3 times as
fast as CI did.

| | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| bench minutes | 6.1 | 3.5 | 5.8 | 3.5 | 6.5 | 3.9 |
| characterisation minutes | 5.0 | 2.6 | 4.6 | 2.6 | 5.3 | 2.9 |
| ring simulated, ns | 72.9 | 45.1 | 73.8 | 47.1 | 66.7 | 41.4 |
| ring runs, s | 236 | 115 | 222 | 116 | 239 | 122 |
| fine bands | 8 | 6 | 6 | 5 | 8 | 6 |
| cold_lock_us | 3.324 | 3.324 | 3.418 | 3.418 | 3.281 | 3.291 |
| crossover_min_mhz | 8.182 | 8.180 | 8.163 | 8.162 | 9.345 | 9.359 |
| crossover_max_mhz | 10.671 | 10.667 | 10.170 | 10.177 | 10.640 | 10.637 |
| phase_margin_deg | 54.39 | 54.41 | 54.81 | 54.80 | 52.91 | 52.91 |
| jitter_ps | 1.758 | 1.758 | 2.813 | 2.813 | 1.198 | 1.196 |
| lock_band, lock_trim | 7, 2 | 7, 2 | 2, 1 | 2, 1 | 11, 3 | 11, 3 |
| lock_vctrl_v | 0.3471 | 0.3471 | 0.3057 | 0.3057 | 0.3515 | 0.3516 |

The previous characterisation on a copy of the same sources, run the same way at tt beside the runs
above (2026-12-23), took 4.7 min (characterisation 3.8, ring runs 182 s) and printed the CI run's figures
to the last digit: on one machine the cut is 4.7 to 3.5 min, a quarter. The bench stays over the 3 minutes
a corner asked of it: the decks before the ring runs take 38 to 51 s, the ring runs about 2 min and the
noise runs about 1 min, and the ring runs are near their floor of one period a point after settling.

Every move is within the spread above. At ff the cold lock is 10 ns later (two reference cycles at
212.5 MHz, band 14, whose table points moved by 1.3e-4 at most), and the mid-band reference between
bands 9 and 10 (271.68 MHz) now locks in band 9 instead of band 10: it lies where the search's choice turns
on the last digits of the two bands' frequencies at vmid, by construction. The table points that moved
most are band 8's after the change from band 7 at tt and ss (up to 3.5e-3 and 4.3e-3, at 0.20 and 0.23 V):
the CI run measured them 0.1 ns after that change, too early (note char-band-change-settling), and
read them high; no lock point reads them closely enough to move a figure beyond the spread.

The loop bench (`signoff sim signoff/namskewring.toml loop --corner tt`, 2026-12-23, stopped when its
whole deck began, twice) reached the whole deck after 2.0 min (122 and 123 s), against 5.2 min in the CI
run: the characterisation took 2.0 min, measuring fine points on band 7 alone. Its values for the loop runs
(band 7, trim 2, vctrl 0.3471 V, vmid, the sampler load, the reference buffer's delay) are the CI run's to
the last digit, so its whole deck is the CI run's. The model side of its step comparison, rerun by hand on
the new tables with the CI run's measured edges (`nskmodel step` and `nskmeas step-compare` as the bench
calls them), moved by at most 0.0007 ps a cycle: step agreement 1.49273 % against 1.49265 %. The whole
bench at ss and ff (`signoff sim ... loop --corner ss`, and ff, 2026-12-23) took 10.4 and 13.2 min
against 16.1 and 20.4 min in the CI run, and read locked 1 and 1, static phase error 5.525 and 4.916 ps
(CI run 5.507 and 4.952) and step agreement 2.068 and 0.733 % (2.083 and 0.719): its settling run's ring
is the twin fitted to the table, whose lock band points moved by at most 3.7e-5 at ss and 1.3e-4 at ff,
and the lock vctrl by 0.1 mV at ff. Both runs exit non-zero because `signoff sim` asks for the power
rows, which the split run does not print and which the sign-off reads at tt alone, as in the CI run.

The planted pump fault (tests/faults/circuit_pump_diode_fins.patch on a copy, `make meas model` there,
`signoff sim signoff/namskewring.toml model --corner ss`, 2026-12-23) is still caught: crossover_max_mhz
16.666 at ss against 16.655 in the CI run's fault run, over the 14 MHz limit, in 3.3 min.

The whole loop bench at tt (`signoff sim signoff/namskewring.toml loop --corner tt`, 2026-12-23, beside
zero to two other runs) then took 39.2 min, the characterisation 2.0 and the whole deck 36.5, and read
locked 1, static phase error 4.595 ps, power 0.562 mW (the CI run's figures to the digits printed) and step
agreement 1.49273 %, as the hand rerun above gave.
