# phbuf: spacing figure picked the previous cycle's edge

benches/phbuf_load.sp at ss (2026-12-21) printed spacing_sys_ps = 250 although every phase was 25 ps from its
neighbour. All ten edge measures started at one time, 5 ps before n0's edge, and at ss ph9's edge of the cycle
before (n9 plus 14 ps of buffer delay) falls just after that time. Fix: each phase's edge is looked for after
its own node's edge time (td = tref + k * 25 ps).
