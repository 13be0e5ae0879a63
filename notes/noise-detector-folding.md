# Loop noise: the detector's timing noise read without sampling

Seen in the loop noise bench run outside CI at tt, 2026-12-22: the first reading of the detector's timing noise
took each stage's `.noise` output at its switching point over the square of its edge's slope, frequency by
frequency. The white part of that sum was 1.8e-35 s²/Hz (1 GHz), while the stages' rms jitter, 0.365 ps,
spread over 0 to 125 MHz is about 1.0e-33 s²/Hz: the first reading was 57 times too small.

Cause: an edge samples its node's noise once a reference period. The node's noise reaches tens to hundreds
of GHz, and all of it above half the reference frequency folds into the band of the sampled sequence; the
frequency-by-frequency reading kept only the part below 125 MHz.

Fix: `nskmeas noise-loop` sums each stage's PSD over its images, Σ S_v(|f + k·f_ref|), and the stage
sweeps run to 100 THz, past every node's roll-off; the command fails where the part above the sweep is over
1 % of the sum. A closed-form test (a one-pole noise sampled at 250 MHz, corners at 10 GHz and 50 MHz) checks
the sum within 2 %.
