# Loop closed on the behavioural twins first

Before any transistor block went into the loop, the loop bench was run at tt with every leaf block replaced by
its twin from `beh/` (`LOOP_BEH` naming all eight blocks; sign-off tool `signoff sim`, bench loop, corner tt,
2026-12-21, 400 ns to the step and 600 ns in all). It found band 7 (3.978 GHz at vmid), started vctrl at
0.3529 V (4.0003 GHz), and locked from the 500 ps phase error:

| figure | value |
|---|---|
| locked | 1 |
| lock_time_ns | 86.6 |
| static_phase_error_ps | 0.55 |
| falling_edge_offset_ps | −2.07 |
| step_peak_ps | 98.9 |

The error swung from +342 ps to −82 ps within three reference cycles and then crept in under 25 ps; the 100 ps
step fell under 25 ps within four cycles. The twins carry no supply current of note, so this run's power
figure means nothing and is not reported. Nothing failed here. The transistor blocks were then swapped in one
at a time, as the note on the swap series records.
