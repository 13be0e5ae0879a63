# phbuf: input inverters take most of the spacing mismatch budget

A 30-seed mismatch run of phbuf alone at ss (2026-12-21; ideal ring nodes with 15 ps edges at 4.0 GHz,
each phase loaded by 0.47 fF, the DFFHQNx1 clock pin charge at ss; delvtrand with 12 mV / sqrt(nfin) on every
FinFET) gave a spacing sigma of 0.40 ps rms over the ten spacings (largest 0.47 ps). The budget for ring,
latches and buffers together is 0.55 ps. Randomising only the phase buffers' input inverters gave 0.36 ps,
so the 2+2 fin input stage sets it: its threshold offset moves the crossing by the offset over the ring
node's slew, and no later stage can take that out. The output stage (4+4 fins) adds about 0.19 ps.
With 4+4 fin input inverters in the phase buffers (taps unchanged) the same run gave 0.25 ps rms (largest
0.29 ps), at about 1.5 times the ring node load.
Fix (2026-12-22, design review R14): the phase-buffer and tap inputs are 4+4 fins, and the ring is sized
for that load (its frequency plan was measured with this phbuf on every node). The spacing is to be judged
in the phases bench on the ring's own edges, with ring, latches and buffers together.
