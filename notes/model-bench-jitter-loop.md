# Model: the loop bench failed once the model bench required the noise tables

Seen in a clean-clone CI run of 2026-12-22 (stopped early): the loop bench failed at every corner after its
characterisation, "nskmodel bench: no noise_osc.csv or no noise_loop.csv in the table folder, so no
jitter", before any transistor loop run.

Cause: `nskmodel bench` fails without the two noise tables, as the jitter row asks, and `benches/pll.sh`
runs it in both the model and the loop bench; only the model bench measures the noise, so the loop bench's
table folder never holds them.

Fix: `nskmodel bench --jitter no` prints no jitter and needs no noise table, and the loop bench passes it. The
model bench keeps the default, so a missing noise table still fails the jitter row there.
