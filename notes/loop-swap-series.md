# Transistor blocks swapped into the behavioural loop

After the loop had locked on the eight twins (note *Loop closed on the behavioural twins first*), the
transistor blocks were put in one at a time in the order refbuf, pfd, lpf, bias, cp, div16, phbuf, ring, each
step keeping the blocks before it, with the ring twin until the last step. Each run is the loop bench at tt
through the sign-off tool with `LOOP_BEH` naming the blocks still behavioural, at a 1 ps maximum step (the
twins' delays were fitted at that step), the reference stepped at 320 ns and the run ending at 480 ns
(2026-12-21).

| transistor blocks | locked | lock time | static phase error | simulation time |
|---|---|---|---|---|
| refbuf | not finished: stopped after 70 min | | | |
| refbuf, pfd | 1 | 82.6 ns | 2.75 ps | 19.2 min |
| refbuf, pfd, lpf | 1 | 82.6 ns | 2.75 ps | 19.3 min |
| up to bias, up to cp | not finished: stopped after 35 min to free the cores | | | |
| up to div16, up to phbuf | not run | | | |
| all eight (the loop bench itself) | 1 | 106.4 ns | 4.30 ps | 48.0 min |

The lpf twin is the same ideal network as the block, so that step changes nothing, as the run shows. The run
with only refbuf on transistors ran far slower than the one with refbuf and pfd: the detector twin's digital
bridges turned the transistor buffer's edges into many small steps. It was stopped, and nothing about the loop
was learnt from it. The steps from bias to phbuf were stopped or not run because each took 20 min or more of
one core at the twins' 1 ps step while the three whole-transistor corner runs needed the machine; the whole
loop at tt, ss and ff (loop bench, 2.5 ps step) locked at every corner, so no block was left unchecked in the
loop, but the blocks from bias to phbuf were not isolated one by one.
