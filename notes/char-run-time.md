# Characterisation run time

The model bench's budget is 5 minutes a corner, characterisation and model together, and the ring's
tuning runs take most of it. Seen in the model bench through the sign-off tool at tt, 2026-12-22: the
first complete characterisation took 4.5 minutes before its third ring run, because the 48 spans of all
sixteen bands (37.8 ns of ring) took 3.5 minutes alone.

Cause: the decks shared `chgtol=1e-17`, which the bias enable edge needs. In the ring deck the tighter
charge tolerance halves the step and doubles the run: 10 ns of ring took 22 to 27 s in runs outside CI with the
default tolerance, and the bench's runs with 1e-17 went at about 57 s for 10 ns (tt). A 3.3 ps maximum
step was no faster than 2.5 ps (22 s against 20 s for 10 ns) and moved the frequencies by 0.02 to 0.05 %,
so the step stays at 2.5 ps.

Fix: only the bias settling and the detector and divider decks set `chgtol=1e-17`, and each span is sized
from the band's period: 0.1 ns to settle, then two periods with 5 % in hand (2 % where the band's own
period at 0.20 V is known), which holds an edge and one whole period. The whole bench then took 3.1
minutes at tt. With the final ring and filter it took 4.1, 3.9 and 3.9 minutes at tt, ss and ff
(sign-off tool runs of 2026-12-22 with six to eight other ngspice runs on the machine's eight cores), of
which the two ring runs took about three minutes.

Loading the divider tap with the phase buffers' copy of the divider's input instead of the divider ran
9 % faster and moved the frequencies by 0.03 %, but the copy must follow every change of the divider's
input, so the ring deck keeps the divider.
