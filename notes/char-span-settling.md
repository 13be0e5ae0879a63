# Characterisation: the first period after a step

Seen in the model bench through the sign-off tool at tt, 2026-12-22: in the run of all sixteen bands, the
frequency of a span moved by up to 0.11 % between a settling time of 0.05 ns and 0.12 ns after the span's
step (for example band 13 at 0.20 V, 2.6962 against 2.6937 GHz). The spans then began with the band code
and vctrl changing together, vctrl falling from vdd - 0.20 V to 0.20 V.

Cause: after a step of vctrl or of the band code the ring takes about one period to settle its waveform, so
a period that starts within about 0.1 ns of the step is up to 0.1 % off. A 0.1 % error at two points 37 mV
apart is a 3 to 7 % error in the local gain that the model reads.

Fix: the settling time is 0.1 ns, and the bands run up and down vctrl in turn, so that the band code
changes at a constant vctrl and every vctrl step is half the window or less (an eighth in the additional
points of the bands the loop uses).
