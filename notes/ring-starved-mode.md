# Ring: wrong mode when starved hard

A first trial with 8-fin lvt footers on vctrl alone (no always-on path) ran at vctrl = 0.2 V in a mode where
the ten phases came in pairs (rising edges 0, 45, 48, 93, 96 ps ... in a 241 ps period) instead of 25 ps
apart (tt, scratch run of 2026-12-21). The footer was deep in subthreshold, so the falling edges were far
slower than the rising ones and the rails lost their even spacing. Fix: light starving. An always-on rvt
footer carries most of the pull-down and a small slvt footer on vctrl adds about 20 % over the window, so
every band keeps the fundamental mode with the phases in order at both window ends at every corner.
The ring of 2026-12-22 keeps that balance with its tuning share split into 3 slvt and 2 lvt fins beside a
4-fin always-on footer (see the note on the Kvco peak). In the sweeps of that day (every band at both window
ends and vmid, tt and ss and ff at both temperature ends) n1 rose 0.100 of a period after n0 in every
segment, as the fundamental mode has it.
