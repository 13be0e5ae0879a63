# Review status

Each finding of the design review, the test or run in this project that covers it, and that test's latest
result. The findings themselves, with their failing cases and fixes, are on the page *Design review*.

| finding | covered by | latest result |
|---|---|---|
| R1 search against preset | `preset` bench, row `preset_hold` (every corner), with the planted fault `tests/faults/preset_no_steer.patch`; logic bench not built yet | 0.093, 1.02 and 0.032 mV at tt, ss and ff against 5 mV (preset bench, sign-off tool, 2026-12-21); the planted fault gave 15.5 mV at tt in a hand-run copy |
| R2 per-side reach | osc bench and model cold starts | not built yet; the ring's hand-run table is in the note on ring speed (R11) |
| R3 slipping loop read as locked | logic bench | not built yet |
| R4 dead reference | logic bench around the model | not built yet |
| R5 torn reference count | logic bench | not built yet |
| R6 loop run time | `loop` bench logs `loop_sim_minutes` and `bench_minutes`; the timed slice is in the note *Loop bench run time* | whole loop over 420 ns: 30.8, 30.8 and 34.4 min a bench at tt, ss and ff in the clean-clone CI run of 2026-12-21, inside the planned 45 min; the same benches took 52 to 56 min on a machine carrying other runs beside them |
| R7 phase-spacing statistics | phases bench | not built yet; phase-buffer mismatch alone measured by hand (note on phase-buffer mismatch) |
| R8 chord gain | model unit test | not built yet; the loop bench prints the local gain at its start point |
| R9 active detector edge | `meas` unit tests with unequal duty cycles (both orders); `loop` prints `falling_edge_offset_ps` beside the rising-edge error | unit tests pass; loop: rising-edge error −4.3, −6.9, −1.2 ps against falling-edge −12.8, −20.0, −7.1 ps at tt, ss, ff |
| R10 gain range | `loop` prints `kvco_ghz_per_v` at the band and voltage it starts from | 3.30, 3.09, 3.74 GHz/V at tt, ss, ff; the ring table shows local slopes up to 4.83 GHz/V at ss −40 °C in bands that reach the range (note on the Kvco peak), still open |
| R11 bank span | note on ring speed (R11); osc range rows not built yet | measured ff/ss ratio 2.18 with the bank off and 1.75 with it on, first-cut ring; bank sized from it |
| S1 ring latched at vctrl = 0 V | `ring_start` bench, row `ring_start` (every corner) | start_ok 1 at tt, ss, ff and ss −40 °C, start in 0.70, 1.16, 0.52, 0.85 ns (ring_start bench, 2026-12-21); the plan's ring gave 0 |
