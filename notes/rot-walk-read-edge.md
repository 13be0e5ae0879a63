# rot bench: an output edge a whole ring cycle after its word change, read at ss as missing

Seen in the first ss run of the walk bench (`signoff sim signoff/namskewring.toml rot --corner ss`,
2026-12-24): nskmeas rotator stopped with "output 1 has no rising edge at update 51 (code 19)". Output 1's
edges at code 19 fell 0.0125 ps before one ring cycle after the word change and 0.005 ps after the next line
change. Cause: the line timing is laid out with the ring period of the short fdiv run (250.086 ps, sampler
loads alone), while the walk run's ring, loaded by the rotator as well, ran 0.06 ps a cycle slower (250.145 ps).
An update's read window, one ring cycle long from a whole cycle after the change, then held no edge of an
output whose edge sat on the window's start. Every output's edge crosses every phase of the cycle somewhere in
a walk, so some corner was bound to meet it.

Fix: the read edge is the first rising edge from 7/8 of a ring cycle after the word change (meas/rotator.cpp),
still the second cycle and 219 ps after a change whose lines settle in 36 ps; a unit test places every output
at every 2.5 ps of the cycle with a ring 0.06 ps a cycle slower than the line timing and reads all of them (with
the window from a whole cycle it read a step error of 1.56 ps there).
