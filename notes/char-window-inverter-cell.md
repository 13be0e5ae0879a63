# Characterisation: the window deck found no kit inverter

Seen in `signoff sim signoff/namskewring.toml model --corner tt` (2026-12-23), the first run with the
window's threshold in the characterisation: "unknown subckt: xfb 0 vdd fb_src fb invx1_asap7_75t_r" in
window_lag.sp, and the bench stopped.

Cause: the window decks drive fb from a kit INVx1 as the offset bench does, and the model and loop benches'
`cell` lists did not name INVx1_ASAP7_75t_R, so their netlist lacked it.

Fix: INVx1_ASAP7_75t_R is in both lists.
