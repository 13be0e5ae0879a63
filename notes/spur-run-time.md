# Spur bench over its two-minute budget

The first whole run of the spur bench (`signoff sim ... spur --corner tt`, 2026-12-22) took 3.25 min against
the bench's budget of 2 min a corner. It printed ref_spur_dbc = −87.7, a ripple fundamental of 6.2 µV.

Cause, from the run's own logs: the three ring runs took 90 s, of which the ten kit flip-flops on the
phase buffers took two thirds (the gain pair's 2.1 ns ran in 16 s with them and in 5 s with capacitors of
the same clock pin charge, hand runs of the same deck); the bias and pump settling ran 200 ns at a 20 ps
step (20 s) although the operating point, taken with vctrl and the filter held at the lock voltage,
starts it settled; and the closed loop ran 40 reference cycles at a 5 ps maximum step (95 s).

Fix: each phase buffer drives a capacitor of the sampler clock pin's charge, measured by the bench at the
corner as in the characterisation (the local gain moved from 3.2795 to 3.2793 GHz/V); the settling run
is 6 ns, enough to time the reference buffer; the loop runs at a 10 ps maximum step (see
*Spur: the twin's edges and the time step*) for 24 cycles to settle and 8 for the ripple. The bench then
took 1.40, 1.20 and 1.65 min at tt, ss and ff, and 1.62 min at tt with the wire loads doubled (`signoff
sim` runs of 2026-12-22, machine load 4 to 9), so its `minutes` is 2 with a fifth in hand. Of the ff
run's 99 s the loop took 56 s and the three ring runs 38 s.

Two later runs at the range crossings took 1.88 and 1.80 min (ss with the passives 15 % low, ff with them
15 % high; the loop 72 s of the 113 s at ss), over the 2 min with a fifth in hand. Fix: the loop settles
for 16 reference cycles instead of 24 (the rising-edge error is then within 0.15 ps of its end value at tt
and ff), and the band search measures the two bands around the estimate, adding a neighbour only while
their lock voltages miss the window's middle. The bench then took 1.13, 1.20 and 1.20 min at tt, ss and ff
and 1.15 min with the wire loads doubled (`signoff sim` runs of 2026-12-22).
