# pfd: a faster reset path cut the pulse at ss and bent the detector's gain

Seen in the pfd_pulse deck (hand runs of the same deck on copies of the detector, 2026-12-22) while narrowing
the reset pulse's spread over corners (design review R25). Swapping the reset delay's inverters and the
reset NAND4 and enable NAND to slvt cut the pulse to 52.9 ps at ss and 27.5 ps at ff (1.92:1, ff under the
30 ps the pump needs); an RC stage on slvt gates with those NANDs in slvt gave 53.9 ps at ss and 41.0 ps at
ff (1.31:1). In both, the gain copy (fb 50 ps late) read up minus dn 3.0 ps over the 50 ps at ss, against
0.4 ps with the old 90.8 ps pulse.

Cause: the error grows as the pulse at ss shortens (0.4 ps at 90.8 ps, 1.3 ps at 68.6 ps, 3.0 ps at 53 to
54 ps, in the runs above); the mechanism inside the latches was not isolated. A gain error there bends the
detector's characteristic away from zero offset; it does not move the zero, which is what the static phase
error row reads.

Fix: the reset NAND4 and enable NAND stay rvt, and only the delay is changed: an slvt inverter, 12 kohm
and the gate of a 4-fin, 100 nm slvt NMOS, then two slvt inverters. 65.5 ps at ss, 49.9 ps at tt and
41.4 ps at ff (1.58:1 against 2.21:1), with the gain copy's error 1.57 ps at ss, 0.74 ps at tt and 0.29 ps
at ff.
