# Review status

Each finding of the design review, the test or run in this project that covers it, and that test's latest
result. The findings themselves, with their failing cases and fixes, are in the design review page
(`doc/design_review.rst`).

| finding | covered by | latest result |
|---|---|---|
| R1 search against preset | `preset` bench, row `preset_hold` (every corner), with the planted fault `tests/faults/preset_no_steer.patch`; logic bench not built yet | R1_RESULT |
| R2 per-side reach | osc bench and model cold starts | not built yet; the ring's hand-run table is in the note on ring speed (R11) |
| R3 slipping loop read as locked | logic bench | not built yet |
| R4 dead reference | logic bench around the model | not built yet |
| R5 torn reference count | logic bench | not built yet |
| R6 loop run time | `loop` bench logs `loop_sim_minutes` and `bench_minutes`; the timed slice is in the note on loop run time | R6_RESULT |
| R7 phase-spacing statistics | phases bench | not built yet; phase-buffer mismatch alone measured by hand (note on phase-buffer mismatch) |
| R8 chord gain | model unit test | not built yet; the loop bench prints the local gain at its start point |
| R9 active detector edge | `meas` unit tests with unequal duty cycles (both orders); `loop` prints `falling_edge_offset_ps` beside the rising-edge error | R9_RESULT |
| R10 gain range | `loop` prints `kvco_ghz_per_v` at the band and voltage it starts from | R10_RESULT |
| R11 bank span | note on ring speed (R11); osc range rows not built yet | measured ff/ss ratio 2.18 with the bank off and 1.75 with it on, first-cut ring; bank sized from it |
| S1 ring latched at vctrl = 0 V | `ring_start` bench, row `ring_start` (every corner) | S1_RESULT |
