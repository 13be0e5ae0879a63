# Rotator bench: a select and the next word half a ring cycle apart

The bench compresses time, one update a ring cycle. With the selects changing half a ring cycle before the
word of the same update, the side whose select had just changed was not yet settled when its first leg came
on: the steps at codes 0 -> 1 and 16 -> 17 read 2.26 and 0.99 ps, two steps split unevenly across two
updates (single-cell scratch deck, ideal phases, tt, 2026-12-24). In the logic the selects change on fdiv's
rising edge, 2 ns before the word.

Fix: an update whose selects change takes two ring cycles, the selects changing at the select register's
phase in the first and the word at the word register's phase in the second. The same deck then read 1.39 and
1.77 ps. Only three updates of the run change a select, so this costs three ring cycles.
