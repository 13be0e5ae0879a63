# Rotator cell deck: the ring node sources' corners cut every step to 0.28 ps

The first version of the phases bench's cell deck for `rot_spacing` (a hand run at tt, 2026-12-24, on the
no-mismatch run of the clean-clone CI run of 296e933) fed its two phase buffers from PWL copies of ring
nodes n0 and n1, one point every 1.25 ps of the no-mismatch run, repeated each period. Nine periods took 18.4 s
and 8091 time points: 0.28 ps a step on average, against the 1.25 ps maximum. Cause: every corner of a PWL
source is a breakpoint, where ngspice cuts its step and starts again from a small one, and the two sources
had 400 corners a period between them. trtol 30 changed nothing (the same 8091 points), so the steps were not
held by the truncation error.

Fix: each source is a B source with the Fourier series of one period of its node (16 harmonics, `nskmeas
periodic-source`; the series stays within 1.7 mV of the node's waveform), so the deck has no corner to cut a
step at. The same nine periods took 5.5 s and 1827 points (1.23 ps a step), and the output's edges moved by
0.06 to 0.5 ps, the larger part from the first copy's period being 0.09 ps longer than the node's.
