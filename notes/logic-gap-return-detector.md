# logic: the detector ran on the divider's stale phase after a gap's return

Seen in the logic bench on scratch tables with the window at 220 ps (tt shape), 2026-12-23: after gaps of
0.5, 1 and 3 µs the ring's mean frequency over two reference periods moved 1.01 to 1.29 % from its locked
value between the return and the new lock (1.38 to 1.87 % with a 300 ps window), against 0.48 to 0.62 %
through the gap itself. Cause: the sequencer takes the gap three reference edges after the reference
returns (two synchroniser stages and its own edge), and until then it still reads locked, so the detector
and pump ran for about three cycles on a divider anywhere within its period: pulses led by dn ended at the
window by the cut, but each still kicked vctrl by Idn·W/C2, and pulses led by up ran on. Fix: pfd_en is also
held from the gap's detection in the fdiv domain until the first falling reference edge after the gap has
been taken and acknowledged. The divider has by then restarted from the re-arm's falling-edge release, so
the detector comes on between edges, as at start (R15). The same cases then moved 0.09 to 0.65 %, with a
worst of 1.01 % (ff shape, 1 µs at reg_clk 10 MHz) at the nominal windows and 1.20 % (ff shape) at 300 ps.
What is left is the loop pulling back the holdover's own offset.

Second step: as first built, the hold ended only once the acknowledge had come back through the fdiv domain,
which the re-arm's div_rst had stopped, so pfd_en came a few cycles after div_rst, not with it as R15 and
R20 ask. The re-arm's div_rst now clears the fdiv domain's gap flag as well (the sequencer raises it only
once it has taken the gap and left the locked state), so the hold ends on a falling edge inside the re-arm
and the sequencer's pfd_en is released with div_rst.
