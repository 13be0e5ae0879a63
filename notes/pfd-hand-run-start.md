# pfd: a 1 ns lead of fb read as a 3 ns lag

Seen in a hand run of the pfd_pulse circuit at tt, 2026-12-21, fb 1 ns ahead of ref: the cycle average of
up minus dn came out +3000 ps instead of -1000 ps. Cause: with the reference's first edge at 1 ns, fb's
first edge fell at 0 ps, inside the 200 ps supply ramp, and was lost; the detector first saw ref, then fb
3 ns later, and a tri-state detector keeps that history, since equal frequencies with a 3 ns lag and a 1 ns
lead are both steady states within its ±2π range. The detector was right; the bench was not. Fix: both
first edges after the ramp (reference from 1.5 ns): -1000 ps, as expected. A loop deck that starts from a
set phase error must likewise put both first edges after its supply ramp.
